v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four ccdd stages in series, rail k between stage k and stage k+1} -600 -560 0 0 0.2 0.2 {}
T {switch gates ac-coupled from the other node and offset by the rf swing} -600 -530 0 0 0.2 0.2 {}
T {gna/gnb ride on c/d, copies of the pins restored at the lower rail} -600 -500 0 0 0.2 0.2 {}
T {gpa/gpb ride on e/f, copies of the pins restored at the upper rail} -600 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=RFP}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=RFN}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=VSTORE}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCA[4:1]
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=a4,a3,a2,a1}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=RFP,RFP,RFP,RFP}
T {0.5 pf: node swing near the pin swing} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CCB[4:1]
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l3 lab=b4,b3,b2,b1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l4 lab=RFN,RFN,RFN,RFN}
T {bottom plate on the pin side} 580 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPA[4:1]
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=a4,a3,a2,a1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 lab=VSTORE,rail3,rail2,rail1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=gpa4,gpa3,gpa2,gpa1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSTORE,rail3,rail2,rail1}
T {8u ng 4: upper switch, own well on the rail} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPB[4:1]
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 230 0 1 {name=l9 lab=b4,b3,b2,b1}
C {devices/lab_pin.sym} 540 170 0 1 {name=l10 lab=VSTORE,rail3,rail2,rail1}
C {devices/lab_pin.sym} 500 200 0 0 {name=l11 lab=gpb4,gpb3,gpb2,gpb1}
C {devices/lab_pin.sym} 540 200 0 1 {name=l12 lab=VSTORE,rail3,rail2,rail1}
T {same as mpa} 580 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l13 lab=a1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l15 lab=gna1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16 lab=VSS}
T {2u ng 1: no body effect here, widths balance the stage voltages} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MNB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 370 0 1 {name=l17 lab=b1}
C {devices/lab_pin.sym} 540 430 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 500 400 0 0 {name=l19 lab=gnb1}
C {devices/lab_pin.sym} 540 400 0 1 {name=l20 lab=VSS}
T {same as mna1} 580 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CGNA1
model=cap_cmim
w=4.4u
l=4.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l21 lab=gna1}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l22 lab=b1}
T {30f: about 6x the gate of mna1} 1100 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 400 0 0 {name=CGNB1
model=cap_cmim
w=4.4u
l=4.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 370 0 1 {name=l23 lab=gnb1}
C {devices/lab_pin.sym} 1560 430 0 1 {name=l24 lab=a1}
T {same as cgna1} 1620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l25 lab=a2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l26 lab=rail1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l27 lab=gna2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 lab=VSS}
T {4u ng 2: body effect of 0.2 v, widths balance the stage voltages} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNB2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 570 0 1 {name=l29 lab=b2}
C {devices/lab_pin.sym} 540 630 0 1 {name=l30 lab=rail1}
C {devices/lab_pin.sym} 500 600 0 0 {name=l31 lab=gnb2}
C {devices/lab_pin.sym} 540 600 0 1 {name=l32 lab=VSS}
T {same as mna2} 580 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=CGNA2
model=cap_cmim
w=5.7u
l=5.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l33 lab=gna2}
C {devices/lab_pin.sym} 1040 630 0 1 {name=l34 lab=b2}
T {50f: about 6x the gate of mna2} 1100 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 600 0 0 {name=CGNB2
model=cap_cmim
w=5.7u
l=5.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l35 lab=gnb2}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l36 lab=a2}
T {same as cgna2} 1620 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNA3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l37 lab=a3}
C {devices/lab_pin.sym} 20 830 0 1 {name=l38 lab=rail2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l39 lab=gna3}
C {devices/lab_pin.sym} 20 800 0 1 {name=l40 lab=VSS}
T {8u ng 4: body effect of 0.45 v, widths balance the stage voltages} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MNB3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 770 0 1 {name=l41 lab=b3}
C {devices/lab_pin.sym} 540 830 0 1 {name=l42 lab=rail2}
C {devices/lab_pin.sym} 500 800 0 0 {name=l43 lab=gnb3}
C {devices/lab_pin.sym} 540 800 0 1 {name=l44 lab=VSS}
T {same as mna3} 580 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=CGNA3
model=cap_cmim
w=7.7u
l=7.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 770 0 1 {name=l45 lab=gna3}
C {devices/lab_pin.sym} 1040 830 0 1 {name=l46 lab=b3}
T {90f: about 6x the gate of mna3} 1100 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=CGNB3
model=cap_cmim
w=7.7u
l=7.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 770 0 1 {name=l47 lab=gnb3}
C {devices/lab_pin.sym} 1560 830 0 1 {name=l48 lab=a3}
T {same as cgna3} 1620 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNA4
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l49 lab=a4}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l50 lab=rail3}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l51 lab=gna4}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l52 lab=VSS}
T {16u ng 8: body effect of 0.7 v, widths balance the stage voltages} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MNB4
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 970 0 1 {name=l53 lab=b4}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l54 lab=rail3}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l55 lab=gnb4}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l56 lab=VSS}
T {same as mna4} 580 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=CGNA4
model=cap_cmim
w=10.6u
l=10.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l57 lab=gna4}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l58 lab=b4}
T {170f: about 6x the gate of mna4} 1100 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1000 0 0 {name=CGNB4
model=cap_cmim
w=10.6u
l=10.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 970 0 1 {name=l59 lab=gnb4}
C {devices/lab_pin.sym} 1560 1030 0 1 {name=l60 lab=a4}
T {same as cgna4} 1620 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CGPA[4:1]
model=cap_cmim
w=7.25u
l=7.25u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l61 lab=gpa4,gpa3,gpa2,gpa1}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l62 lab=b4,b3,b2,b1}
T {80f: 4x the gate of mpa} 1100 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 200 0 0 {name=CGPB[4:1]
model=cap_cmim
w=7.25u
l=7.25u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 170 0 1 {name=l63 lab=gpb4,gpb3,gpb2,gpb1}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l64 lab=a4,a3,a2,a1}
T {same as cgpa} 1620 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CMC[4:1]
model=cap_cmim
w=5.1u
l=5.1u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -30 0 1 {name=l65 lab=c4,c3,c2,c1}
C {devices/lab_pin.sym} 2080 30 0 1 {name=l66 lab=RFP,RFP,RFP,RFP}
T {40f: swing copy, light load} 2140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CMD[4:1]
model=cap_cmim
w=5.1u
l=5.1u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l67 lab=d4,d3,d2,d1}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l68 lab=RFN,RFN,RFN,RFN}
T {same as cmc} 2660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 0 0 0 {name=CME[4:1]
model=cap_cmim
w=5.1u
l=5.1u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l69 lab=e4,e3,e2,e1}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l70 lab=RFP,RFP,RFP,RFP}
T {same as cmc} 3180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3640 0 0 0 {name=CMF[4:1]
model=cap_cmim
w=5.1u
l=5.1u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3640 -30 0 1 {name=l71 lab=f4,f3,f2,f1}
C {devices/lab_pin.sym} 3640 30 0 1 {name=l72 lab=RFN,RFN,RFN,RFN}
T {same as cmc} 3700 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=MRC[4:1]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l73 lab=c4,c3,c2,c1}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l74 lab=rail3,rail2,rail1,VSS}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l75 lab=d4,d3,d2,d1}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l76 lab=VSS,VSS,VSS,VSS}
T {restores the trough of c at the lower rail} 2140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MRD[4:1]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l77 lab=d4,d3,d2,d1}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l78 lab=rail3,rail2,rail1,VSS}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l79 lab=c4,c3,c2,c1}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l80 lab=VSS,VSS,VSS,VSS}
T {same as mrc} 2660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 200 0 0 {name=MRE[4:1]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 230 0 1 {name=l81 lab=e4,e3,e2,e1}
C {devices/lab_pin.sym} 3140 170 0 1 {name=l82 lab=VSTORE,rail3,rail2,rail1}
C {devices/lab_pin.sym} 3100 200 0 0 {name=l83 lab=f4,f3,f2,f1}
C {devices/lab_pin.sym} 3140 200 0 1 {name=l84 lab=VSTORE,rail3,rail2,rail1}
T {restores the peak of e at the upper rail} 3180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 200 0 0 {name=MRF[4:1]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 230 0 1 {name=l85 lab=f4,f3,f2,f1}
C {devices/lab_pin.sym} 3660 170 0 1 {name=l86 lab=VSTORE,rail3,rail2,rail1}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l87 lab=e4,e3,e2,e1}
C {devices/lab_pin.sym} 3660 200 0 1 {name=l88 lab=VSTORE,rail3,rail2,rail1}
T {same as mre} 3700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MDA[4:1]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l89 lab=c4,c3,c2,c1}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l90 lab=gna4,gna3,gna2,gna1}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l91 lab=c4,c3,c2,c1}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l92 lab=VSS,VSS,VSS,VSS}
T {lifts gna at the peak of c} 2140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MDB[4:1]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l93 lab=d4,d3,d2,d1}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l94 lab=gnb4,gnb3,gnb2,gnb1}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l95 lab=d4,d3,d2,d1}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l96 lab=VSS,VSS,VSS,VSS}
T {same as mda} 2660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 400 0 0 {name=MDC[4:1]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 430 0 1 {name=l97 lab=e4,e3,e2,e1}
C {devices/lab_pin.sym} 3140 370 0 1 {name=l98 lab=gpa4,gpa3,gpa2,gpa1}
C {devices/lab_pin.sym} 3100 400 0 0 {name=l99 lab=e4,e3,e2,e1}
C {devices/lab_pin.sym} 3140 400 0 1 {name=l100 lab=VSTORE,rail3,rail2,rail1}
T {lowers gpa at the trough of e} 3180 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 400 0 0 {name=MDD[4:1]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 430 0 1 {name=l101 lab=f4,f3,f2,f1}
C {devices/lab_pin.sym} 3660 370 0 1 {name=l102 lab=gpb4,gpb3,gpb2,gpb1}
C {devices/lab_pin.sym} 3620 400 0 0 {name=l103 lab=f4,f3,f2,f1}
C {devices/lab_pin.sym} 3660 400 0 1 {name=l104 lab=VSTORE,rail3,rail2,rail1}
T {same as mdc} 3700 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MBA[4:1]
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l105 lab=gna4,gna3,gna2,gna1}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l106 lab=rail3,rail2,rail1,VSS}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l107 lab=rail3,rail2,rail1,VSS}
C {devices/lab_pin.sym} 2100 600 0 1 {name=l108 lab=VSS,VSS,VSS,VSS}
T {off device: bleeds gna to the rail at rest} 2140 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MBB[4:1]
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l109 lab=gnb4,gnb3,gnb2,gnb1}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l110 lab=rail3,rail2,rail1,VSS}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l111 lab=rail3,rail2,rail1,VSS}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l112 lab=VSS,VSS,VSS,VSS}
T {same as mba} 2660 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 600 0 0 {name=MBC[4:1]
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 630 0 1 {name=l113 lab=gpa4,gpa3,gpa2,gpa1}
C {devices/lab_pin.sym} 3140 570 0 1 {name=l114 lab=VSTORE,rail3,rail2,rail1}
C {devices/lab_pin.sym} 3100 600 0 0 {name=l115 lab=VSTORE,rail3,rail2,rail1}
C {devices/lab_pin.sym} 3140 600 0 1 {name=l116 lab=VSTORE,rail3,rail2,rail1}
T {off device: bleeds gpa to the rail at rest} 3180 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 600 0 0 {name=MBD[4:1]
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 630 0 1 {name=l117 lab=gpb4,gpb3,gpb2,gpb1}
C {devices/lab_pin.sym} 3660 570 0 1 {name=l118 lab=VSTORE,rail3,rail2,rail1}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l119 lab=VSTORE,rail3,rail2,rail1}
C {devices/lab_pin.sym} 3660 600 0 1 {name=l120 lab=VSTORE,rail3,rail2,rail1}
T {same as mbc} 3700 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1000 0 0 {name=CR[3:1]
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 970 0 1 {name=l121 lab=rail3,rail2,rail1}
C {devices/lab_pin.sym} 2080 1030 0 1 {name=l122 lab=VSS,VSS,VSS}
T {2 pf: rail ripple under 10 mv at 20 ua} 2140 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1000 0 0 {name=CST[7:0]
model=cap_cmim
w=40.8u
l=40.8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 970 0 1 {name=l123 lab=VSTORE,VSTORE,VSTORE,VSTORE,VSTORE,VSTORE,VSTORE,VSTORE}
C {devices/lab_pin.sym} 2600 1030 0 1 {name=l124 lab=VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS}
T {8 x 2.5 pf = 20 pf on the storage node} 2660 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3120 1000 0 0 {name=CWP model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 3120 970 0 1 {name=l125 lab=RFP}
C {devices/lab_pin.sym} 3120 1030 0 1 {name=l126 lab=VSS}
T {pin feed to eight caps} 3180 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3640 1000 0 0 {name=CWN model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 3640 970 0 1 {name=l127 lab=RFN}
C {devices/lab_pin.sym} 3640 1030 0 1 {name=l128 lab=VSS}
T {same as cwp} 3700 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3120 1200 0 0 {name=CWA[4:1] model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3120 1170 0 1 {name=l129 lab=a4,a3,a2,a1}
C {devices/lab_pin.sym} 3120 1230 0 1 {name=l130 lab=VSS}
T {switch node routing} 3180 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3640 1200 0 0 {name=CWB[4:1] model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3640 1170 0 1 {name=l131 lab=b4,b3,b2,b1}
C {devices/lab_pin.sym} 3640 1230 0 1 {name=l132 lab=VSS}
T {same as cwa} 3700 1190 0 0 0.2 0.2 {}
