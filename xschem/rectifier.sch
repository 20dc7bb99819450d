v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four ccdd stages in series, rail k between stage k and stage k+1} -600 -560 0 0 0.2 0.2 {}
T {switch gates ac-coupled from the other node, dc offset taken from the rf peaks of the switch nodes} -600 -530 0 0 0.2 0.2 {}
T {gna/gnb charged from the peak of a/b, gpa/gpb from the trough, each bled to its own rail by a two-diode stack} -600 -500 0 0 0.2 0.2 {}
T {the offset settles where charge and bleed balance, restoring in both directions with a time constant near 110 ns at tt; the drive devices are three times the first cut's so that it stays short at slow_cold} -600 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=RFP}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=RFN}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=VSTORE}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCA[8:1]
model=cap_cmim
w=12.87u
l=12.87u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=a4,a4,a3,a3,a2,a2,a1,a1}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=RFP,RFP,RFP,RFP,RFP,RFP,RFP,RFP}
T {0.5 pf: node swing near the pin swing, two units a stage for the a b / b a array} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CCB[8:1]
model=cap_cmim
w=12.87u
l=12.87u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l3 lab=b4,b4,b3,b3,b2,b2,b1,b1}
C {devices/lab_pin.sym} 700 30 0 1 {name=l4 lab=RFN,RFN,RFN,RFN,RFN,RFN,RFN,RFN}
T {bottom plate on the pin side} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPA4
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=a4}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 lab=VSTORE}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=gpa4}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSTORE}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 200 0 0 {name=MPA3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 230 0 1 {name=l9 lab=a3}
C {devices/lab_pin.sym} 130 170 0 1 {name=l10 lab=rail3}
C {devices/lab_pin.sym} 90 200 0 0 {name=l11 lab=gpa3}
C {devices/lab_pin.sym} 130 200 0 1 {name=l12 lab=rail3}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=MPA2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 230 0 1 {name=l13 lab=a2}
C {devices/lab_pin.sym} 240 170 0 1 {name=l14 lab=rail2}
C {devices/lab_pin.sym} 200 200 0 0 {name=l15 lab=gpa2}
C {devices/lab_pin.sym} 240 200 0 1 {name=l16 lab=rail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 200 0 0 {name=MPA1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 350 230 0 1 {name=l17 lab=a1}
C {devices/lab_pin.sym} 350 170 0 1 {name=l18 lab=rail1}
C {devices/lab_pin.sym} 310 200 0 0 {name=l19 lab=gpa1}
C {devices/lab_pin.sym} 350 200 0 1 {name=l20 lab=rail1}
T {8u ng 4: upper switch, own well on the rail} 390 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPB4
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 230 0 1 {name=l21 lab=b4}
C {devices/lab_pin.sym} 720 170 0 1 {name=l22 lab=VSTORE}
C {devices/lab_pin.sym} 680 200 0 0 {name=l23 lab=gpb4}
C {devices/lab_pin.sym} 720 200 0 1 {name=l24 lab=VSTORE}
C {sg13g2_pr/sg13_lv_pmos.sym} 810 200 0 0 {name=MPB3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 830 230 0 1 {name=l25 lab=b3}
C {devices/lab_pin.sym} 830 170 0 1 {name=l26 lab=rail3}
C {devices/lab_pin.sym} 790 200 0 0 {name=l27 lab=gpb3}
C {devices/lab_pin.sym} 830 200 0 1 {name=l28 lab=rail3}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 200 0 0 {name=MPB2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 230 0 1 {name=l29 lab=b2}
C {devices/lab_pin.sym} 940 170 0 1 {name=l30 lab=rail2}
C {devices/lab_pin.sym} 900 200 0 0 {name=l31 lab=gpb2}
C {devices/lab_pin.sym} 940 200 0 1 {name=l32 lab=rail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 200 0 0 {name=MPB1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 230 0 1 {name=l33 lab=b1}
C {devices/lab_pin.sym} 1050 170 0 1 {name=l34 lab=rail1}
C {devices/lab_pin.sym} 1010 200 0 0 {name=l35 lab=gpb1}
C {devices/lab_pin.sym} 1050 200 0 1 {name=l36 lab=rail1}
T {same as mpa} 1090 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l37 lab=a1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l39 lab=gna1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l40 lab=VSS}
T {2u ng 1: no body effect here, widths balance the stage voltages} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MNB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 370 0 1 {name=l41 lab=b1}
C {devices/lab_pin.sym} 720 430 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 680 400 0 0 {name=l43 lab=gnb1}
C {devices/lab_pin.sym} 720 400 0 1 {name=l44 lab=VSS}
T {same as mna1} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CGNA1
model=cap_cmim
w=4.4u
l=4.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l45 lab=b1}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l46 lab=gna1}
T {30f: about 6x the gate of mna1; top plate on the switch node, bottom plate on the gate} 1460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CGNB1
model=cap_cmim
w=4.4u
l=4.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l47 lab=a1}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l48 lab=gnb1}
T {same as cgna1} 2160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=a2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l50 lab=rail1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=gna2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {4u ng 2: body effect of 0.2 v, widths balance the stage voltages} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MNB2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 570 0 1 {name=l53 lab=b2}
C {devices/lab_pin.sym} 720 630 0 1 {name=l54 lab=rail1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l55 lab=gnb2}
C {devices/lab_pin.sym} 720 600 0 1 {name=l56 lab=VSS}
T {same as mna2} 760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CGNA2
model=cap_cmim
w=5.7u
l=5.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l57 lab=b2}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l58 lab=gna2}
T {50f: about 6x the gate of mna2} 1460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CGNB2
model=cap_cmim
w=5.7u
l=5.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l59 lab=a2}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l60 lab=gnb2}
T {same as cgna2} 2160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNA3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l61 lab=a3}
C {devices/lab_pin.sym} 20 830 0 1 {name=l62 lab=rail2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l63 lab=gna3}
C {devices/lab_pin.sym} 20 800 0 1 {name=l64 lab=VSS}
T {8u ng 4: body effect of 0.45 v, widths balance the stage voltages} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MNB3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 770 0 1 {name=l65 lab=b3}
C {devices/lab_pin.sym} 720 830 0 1 {name=l66 lab=rail2}
C {devices/lab_pin.sym} 680 800 0 0 {name=l67 lab=gnb3}
C {devices/lab_pin.sym} 720 800 0 1 {name=l68 lab=VSS}
T {same as mna3} 760 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CGNA3
model=cap_cmim
w=7.7u
l=7.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l69 lab=b3}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l70 lab=gna3}
T {90f: about 6x the gate of mna3} 1460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CGNB3
model=cap_cmim
w=7.7u
l=7.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l71 lab=a3}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l72 lab=gnb3}
T {same as cgna3} 2160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNA4
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l73 lab=a4}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l74 lab=rail3}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l75 lab=gna4}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l76 lab=VSS}
T {16u ng 8: body effect of 0.7 v, widths balance the stage voltages} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MNB4
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 970 0 1 {name=l77 lab=b4}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l78 lab=rail3}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l79 lab=gnb4}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l80 lab=VSS}
T {same as mna4} 760 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=CGNA4
model=cap_cmim
w=10.6u
l=10.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l81 lab=b4}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l82 lab=gna4}
T {170f: about 6x the gate of mna4} 1460 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=CGNB4
model=cap_cmim
w=10.6u
l=10.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 970 0 1 {name=l83 lab=a4}
C {devices/lab_pin.sym} 2100 1030 0 1 {name=l84 lab=gnb4}
T {same as cgna4} 2160 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CGPA[4:1]
model=cap_cmim
w=7.25u
l=7.25u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l85 lab=b4,b3,b2,b1}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l86 lab=gpa4,gpa3,gpa2,gpa1}
T {80f: 4x the gate of mpa; top plate on the switch node} 1460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CGPB[4:1]
model=cap_cmim
w=7.25u
l=7.25u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l87 lab=a4,a3,a2,a1}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l88 lab=gpb4,gpb3,gpb2,gpb1}
T {same as cgpa} 2160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MDA1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l89 lab=gna1}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l90 lab=a1}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l91 lab=b1}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l92 lab=rail1}
T {lifts gna1 to the peak of a1 while b1 is low; 1.5u so the offset settles within the hold at slow_cold} 2860 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2910 1800 0 0 {name=MDB1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2930 1830 0 1 {name=l93 lab=gnb1}
C {devices/lab_pin.sym} 2930 1770 0 1 {name=l94 lab=b1}
C {devices/lab_pin.sym} 2890 1800 0 0 {name=l95 lab=a1}
C {devices/lab_pin.sym} 2930 1800 0 1 {name=l96 lab=rail1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1800 0 0 {name=MDC1
l=0.5u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 1770 0 1 {name=l97 lab=gpa1}
C {devices/lab_pin.sym} 4220 1830 0 1 {name=l98 lab=a1}
C {devices/lab_pin.sym} 4180 1800 0 0 {name=l99 lab=b1}
C {devices/lab_pin.sym} 4220 1800 0 1 {name=l100 lab=VSS}
T {pulls gpa1 to the trough of a1 while b1 is high, l 0.5u for its lower threshold, 0.9u wide for settling at slow_cold} 4260 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4310 1800 0 0 {name=MDD1
l=0.5u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 1770 0 1 {name=l101 lab=gpb1}
C {devices/lab_pin.sym} 4330 1830 0 1 {name=l102 lab=b1}
C {devices/lab_pin.sym} 4290 1800 0 0 {name=l103 lab=a1}
C {devices/lab_pin.sym} 4330 1800 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2000 0 0 {name=MBA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1970 0 1 {name=l105 lab=gna1}
C {devices/lab_pin.sym} 2820 2030 0 1 {name=l106 lab=hna1}
C {devices/lab_pin.sym} 2780 2000 0 0 {name=l107 lab=gna1}
C {devices/lab_pin.sym} 2820 2000 0 1 {name=l108 lab=VSS}
T {two-diode bleed sets the offset near 0.38 v, l 0.13u tracks the switch threshold} 2860 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2910 2000 0 0 {name=MSA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2930 1970 0 1 {name=l109 lab=hna1}
C {devices/lab_pin.sym} 2930 2030 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 2890 2000 0 0 {name=l111 lab=hna1}
C {devices/lab_pin.sym} 2930 2000 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 2000 0 0 {name=MBB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3040 1970 0 1 {name=l113 lab=gnb1}
C {devices/lab_pin.sym} 3040 2030 0 1 {name=l114 lab=hnb1}
C {devices/lab_pin.sym} 3000 2000 0 0 {name=l115 lab=gnb1}
C {devices/lab_pin.sym} 3040 2000 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3130 2000 0 0 {name=MSB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3150 1970 0 1 {name=l117 lab=hnb1}
C {devices/lab_pin.sym} 3150 2030 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 3110 2000 0 0 {name=l119 lab=hnb1}
C {devices/lab_pin.sym} 3150 2000 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2000 0 0 {name=MBC1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 2030 0 1 {name=l121 lab=gpa1}
C {devices/lab_pin.sym} 4220 1970 0 1 {name=l122 lab=hpa1}
C {devices/lab_pin.sym} 4180 2000 0 0 {name=l123 lab=gpa1}
C {devices/lab_pin.sym} 4220 2000 0 1 {name=l124 lab=hpa1}
T {two-diode bleed of gpa1, own wells} 4260 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4310 2000 0 0 {name=MSC1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 2030 0 1 {name=l125 lab=hpa1}
C {devices/lab_pin.sym} 4330 1970 0 1 {name=l126 lab=rail1}
C {devices/lab_pin.sym} 4290 2000 0 0 {name=l127 lab=hpa1}
C {devices/lab_pin.sym} 4330 2000 0 1 {name=l128 lab=rail1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 2000 0 0 {name=MBD1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4440 2030 0 1 {name=l129 lab=gpb1}
C {devices/lab_pin.sym} 4440 1970 0 1 {name=l130 lab=hpb1}
C {devices/lab_pin.sym} 4400 2000 0 0 {name=l131 lab=gpb1}
C {devices/lab_pin.sym} 4440 2000 0 1 {name=l132 lab=hpb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4530 2000 0 0 {name=MSD1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4550 2030 0 1 {name=l133 lab=hpb1}
C {devices/lab_pin.sym} 4550 1970 0 1 {name=l134 lab=rail1}
C {devices/lab_pin.sym} 4510 2000 0 0 {name=l135 lab=hpb1}
C {devices/lab_pin.sym} 4550 2000 0 1 {name=l136 lab=rail1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2200 0 0 {name=MDA2
l=0.13u
w=2.55u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 2230 0 1 {name=l137 lab=gna2}
C {devices/lab_pin.sym} 2820 2170 0 1 {name=l138 lab=a2}
C {devices/lab_pin.sym} 2780 2200 0 0 {name=l139 lab=b2}
C {devices/lab_pin.sym} 2820 2200 0 1 {name=l140 lab=rail2}
T {as mda1, 1.7x for the larger gate node} 2860 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2910 2200 0 0 {name=MDB2
l=0.13u
w=2.55u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2930 2230 0 1 {name=l141 lab=gnb2}
C {devices/lab_pin.sym} 2930 2170 0 1 {name=l142 lab=b2}
C {devices/lab_pin.sym} 2890 2200 0 0 {name=l143 lab=a2}
C {devices/lab_pin.sym} 2930 2200 0 1 {name=l144 lab=rail2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2200 0 0 {name=MDC2
l=0.5u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 2170 0 1 {name=l145 lab=gpa2}
C {devices/lab_pin.sym} 4220 2230 0 1 {name=l146 lab=a2}
C {devices/lab_pin.sym} 4180 2200 0 0 {name=l147 lab=b2}
C {devices/lab_pin.sym} 4220 2200 0 1 {name=l148 lab=VSS}
T {same as mdc1} 4260 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4310 2200 0 0 {name=MDD2
l=0.5u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 2170 0 1 {name=l149 lab=gpb2}
C {devices/lab_pin.sym} 4330 2230 0 1 {name=l150 lab=b2}
C {devices/lab_pin.sym} 4290 2200 0 0 {name=l151 lab=a2}
C {devices/lab_pin.sym} 4330 2200 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=MBA2
l=0.13u
w=0.51u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l153 lab=gna2}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=l154 lab=hna2}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l155 lab=gna2}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=l156 lab=VSS}
T {as mba1, 1.7x} 2860 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2910 2400 0 0 {name=MSA2
l=0.13u
w=0.51u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2930 2370 0 1 {name=l157 lab=hna2}
C {devices/lab_pin.sym} 2930 2430 0 1 {name=l158 lab=rail1}
C {devices/lab_pin.sym} 2890 2400 0 0 {name=l159 lab=hna2}
C {devices/lab_pin.sym} 2930 2400 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 2400 0 0 {name=MBB2
l=0.13u
w=0.51u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3040 2370 0 1 {name=l161 lab=gnb2}
C {devices/lab_pin.sym} 3040 2430 0 1 {name=l162 lab=hnb2}
C {devices/lab_pin.sym} 3000 2400 0 0 {name=l163 lab=gnb2}
C {devices/lab_pin.sym} 3040 2400 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3130 2400 0 0 {name=MSB2
l=0.13u
w=0.51u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3150 2370 0 1 {name=l165 lab=hnb2}
C {devices/lab_pin.sym} 3150 2430 0 1 {name=l166 lab=rail1}
C {devices/lab_pin.sym} 3110 2400 0 0 {name=l167 lab=hnb2}
C {devices/lab_pin.sym} 3150 2400 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2400 0 0 {name=MBC2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 2430 0 1 {name=l169 lab=gpa2}
C {devices/lab_pin.sym} 4220 2370 0 1 {name=l170 lab=hpa2}
C {devices/lab_pin.sym} 4180 2400 0 0 {name=l171 lab=gpa2}
C {devices/lab_pin.sym} 4220 2400 0 1 {name=l172 lab=hpa2}
T {same as mbc1} 4260 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4310 2400 0 0 {name=MSC2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 2430 0 1 {name=l173 lab=hpa2}
C {devices/lab_pin.sym} 4330 2370 0 1 {name=l174 lab=rail2}
C {devices/lab_pin.sym} 4290 2400 0 0 {name=l175 lab=hpa2}
C {devices/lab_pin.sym} 4330 2400 0 1 {name=l176 lab=rail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 2400 0 0 {name=MBD2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4440 2430 0 1 {name=l177 lab=gpb2}
C {devices/lab_pin.sym} 4440 2370 0 1 {name=l178 lab=hpb2}
C {devices/lab_pin.sym} 4400 2400 0 0 {name=l179 lab=gpb2}
C {devices/lab_pin.sym} 4440 2400 0 1 {name=l180 lab=hpb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4530 2400 0 0 {name=MSD2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4550 2430 0 1 {name=l181 lab=hpb2}
C {devices/lab_pin.sym} 4550 2370 0 1 {name=l182 lab=rail2}
C {devices/lab_pin.sym} 4510 2400 0 0 {name=l183 lab=hpb2}
C {devices/lab_pin.sym} 4550 2400 0 1 {name=l184 lab=rail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2600 0 0 {name=MDA3
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 2630 0 1 {name=l185 lab=gna3}
C {devices/lab_pin.sym} 2820 2570 0 1 {name=l186 lab=a3}
C {devices/lab_pin.sym} 2780 2600 0 0 {name=l187 lab=b3}
C {devices/lab_pin.sym} 2820 2600 0 1 {name=l188 lab=rail3}
T {as mda1, 3x for the larger gate node} 2860 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2910 2600 0 0 {name=MDB3
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2930 2630 0 1 {name=l189 lab=gnb3}
C {devices/lab_pin.sym} 2930 2570 0 1 {name=l190 lab=b3}
C {devices/lab_pin.sym} 2890 2600 0 0 {name=l191 lab=a3}
C {devices/lab_pin.sym} 2930 2600 0 1 {name=l192 lab=rail3}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2600 0 0 {name=MDC3
l=0.5u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 2570 0 1 {name=l193 lab=gpa3}
C {devices/lab_pin.sym} 4220 2630 0 1 {name=l194 lab=a3}
C {devices/lab_pin.sym} 4180 2600 0 0 {name=l195 lab=b3}
C {devices/lab_pin.sym} 4220 2600 0 1 {name=l196 lab=VSS}
T {same as mdc1} 4260 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4310 2600 0 0 {name=MDD3
l=0.5u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 2570 0 1 {name=l197 lab=gpb3}
C {devices/lab_pin.sym} 4330 2630 0 1 {name=l198 lab=b3}
C {devices/lab_pin.sym} 4290 2600 0 0 {name=l199 lab=a3}
C {devices/lab_pin.sym} 4330 2600 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2800 0 0 {name=MBA3
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 2770 0 1 {name=l201 lab=gna3}
C {devices/lab_pin.sym} 2820 2830 0 1 {name=l202 lab=hna3}
C {devices/lab_pin.sym} 2780 2800 0 0 {name=l203 lab=gna3}
C {devices/lab_pin.sym} 2820 2800 0 1 {name=l204 lab=VSS}
T {as mba1, 3x} 2860 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2910 2800 0 0 {name=MSA3
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2930 2770 0 1 {name=l205 lab=hna3}
C {devices/lab_pin.sym} 2930 2830 0 1 {name=l206 lab=rail2}
C {devices/lab_pin.sym} 2890 2800 0 0 {name=l207 lab=hna3}
C {devices/lab_pin.sym} 2930 2800 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 2800 0 0 {name=MBB3
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3040 2770 0 1 {name=l209 lab=gnb3}
C {devices/lab_pin.sym} 3040 2830 0 1 {name=l210 lab=hnb3}
C {devices/lab_pin.sym} 3000 2800 0 0 {name=l211 lab=gnb3}
C {devices/lab_pin.sym} 3040 2800 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3130 2800 0 0 {name=MSB3
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3150 2770 0 1 {name=l213 lab=hnb3}
C {devices/lab_pin.sym} 3150 2830 0 1 {name=l214 lab=rail2}
C {devices/lab_pin.sym} 3110 2800 0 0 {name=l215 lab=hnb3}
C {devices/lab_pin.sym} 3150 2800 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2800 0 0 {name=MBC3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 2830 0 1 {name=l217 lab=gpa3}
C {devices/lab_pin.sym} 4220 2770 0 1 {name=l218 lab=hpa3}
C {devices/lab_pin.sym} 4180 2800 0 0 {name=l219 lab=gpa3}
C {devices/lab_pin.sym} 4220 2800 0 1 {name=l220 lab=hpa3}
T {same as mbc1} 4260 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4310 2800 0 0 {name=MSC3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 2830 0 1 {name=l221 lab=hpa3}
C {devices/lab_pin.sym} 4330 2770 0 1 {name=l222 lab=rail3}
C {devices/lab_pin.sym} 4290 2800 0 0 {name=l223 lab=hpa3}
C {devices/lab_pin.sym} 4330 2800 0 1 {name=l224 lab=rail3}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 2800 0 0 {name=MBD3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4440 2830 0 1 {name=l225 lab=gpb3}
C {devices/lab_pin.sym} 4440 2770 0 1 {name=l226 lab=hpb3}
C {devices/lab_pin.sym} 4400 2800 0 0 {name=l227 lab=gpb3}
C {devices/lab_pin.sym} 4440 2800 0 1 {name=l228 lab=hpb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 4530 2800 0 0 {name=MSD3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4550 2830 0 1 {name=l229 lab=hpb3}
C {devices/lab_pin.sym} 4550 2770 0 1 {name=l230 lab=rail3}
C {devices/lab_pin.sym} 4510 2800 0 0 {name=l231 lab=hpb3}
C {devices/lab_pin.sym} 4550 2800 0 1 {name=l232 lab=rail3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MDA4
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 3030 0 1 {name=l233 lab=gna4}
C {devices/lab_pin.sym} 2820 2970 0 1 {name=l234 lab=a4}
C {devices/lab_pin.sym} 2780 3000 0 0 {name=l235 lab=b4}
C {devices/lab_pin.sym} 2820 3000 0 1 {name=l236 lab=VSTORE}
T {as mda1, 3x: wider fingers break the row's n-well taps} 2860 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2910 3000 0 0 {name=MDB4
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2930 3030 0 1 {name=l237 lab=gnb4}
C {devices/lab_pin.sym} 2930 2970 0 1 {name=l238 lab=b4}
C {devices/lab_pin.sym} 2890 3000 0 0 {name=l239 lab=a4}
C {devices/lab_pin.sym} 2930 3000 0 1 {name=l240 lab=VSTORE}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 3000 0 0 {name=MDC4
l=0.5u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 2970 0 1 {name=l241 lab=gpa4}
C {devices/lab_pin.sym} 4220 3030 0 1 {name=l242 lab=a4}
C {devices/lab_pin.sym} 4180 3000 0 0 {name=l243 lab=b4}
C {devices/lab_pin.sym} 4220 3000 0 1 {name=l244 lab=VSS}
T {same as mdc1} 4260 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4310 3000 0 0 {name=MDD4
l=0.5u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 2970 0 1 {name=l245 lab=gpb4}
C {devices/lab_pin.sym} 4330 3030 0 1 {name=l246 lab=b4}
C {devices/lab_pin.sym} 4290 3000 0 0 {name=l247 lab=a4}
C {devices/lab_pin.sym} 4330 3000 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3200 0 0 {name=MBA4
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 3170 0 1 {name=l249 lab=gna4}
C {devices/lab_pin.sym} 2820 3230 0 1 {name=l250 lab=hna4}
C {devices/lab_pin.sym} 2780 3200 0 0 {name=l251 lab=gna4}
C {devices/lab_pin.sym} 2820 3200 0 1 {name=l252 lab=VSS}
T {as mba1, 6x} 2860 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2910 3200 0 0 {name=MSA4
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2930 3170 0 1 {name=l253 lab=hna4}
C {devices/lab_pin.sym} 2930 3230 0 1 {name=l254 lab=rail3}
C {devices/lab_pin.sym} 2890 3200 0 0 {name=l255 lab=hna4}
C {devices/lab_pin.sym} 2930 3200 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 3200 0 0 {name=MBB4
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3040 3170 0 1 {name=l257 lab=gnb4}
C {devices/lab_pin.sym} 3040 3230 0 1 {name=l258 lab=hnb4}
C {devices/lab_pin.sym} 3000 3200 0 0 {name=l259 lab=gnb4}
C {devices/lab_pin.sym} 3040 3200 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3130 3200 0 0 {name=MSB4
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3150 3170 0 1 {name=l261 lab=hnb4}
C {devices/lab_pin.sym} 3150 3230 0 1 {name=l262 lab=rail3}
C {devices/lab_pin.sym} 3110 3200 0 0 {name=l263 lab=hnb4}
C {devices/lab_pin.sym} 3150 3200 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 3200 0 0 {name=MBC4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 3230 0 1 {name=l265 lab=gpa4}
C {devices/lab_pin.sym} 4220 3170 0 1 {name=l266 lab=hpa4}
C {devices/lab_pin.sym} 4180 3200 0 0 {name=l267 lab=gpa4}
C {devices/lab_pin.sym} 4220 3200 0 1 {name=l268 lab=hpa4}
T {same as mbc1} 4260 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4310 3200 0 0 {name=MSC4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 3230 0 1 {name=l269 lab=hpa4}
C {devices/lab_pin.sym} 4330 3170 0 1 {name=l270 lab=VSTORE}
C {devices/lab_pin.sym} 4290 3200 0 0 {name=l271 lab=hpa4}
C {devices/lab_pin.sym} 4330 3200 0 1 {name=l272 lab=VSTORE}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 3200 0 0 {name=MBD4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4440 3230 0 1 {name=l273 lab=gpb4}
C {devices/lab_pin.sym} 4440 3170 0 1 {name=l274 lab=hpb4}
C {devices/lab_pin.sym} 4400 3200 0 0 {name=l275 lab=gpb4}
C {devices/lab_pin.sym} 4440 3200 0 1 {name=l276 lab=hpb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4530 3200 0 0 {name=MSD4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4550 3230 0 1 {name=l277 lab=hpb4}
C {devices/lab_pin.sym} 4550 3170 0 1 {name=l278 lab=VSTORE}
C {devices/lab_pin.sym} 4510 3200 0 0 {name=l279 lab=hpb4}
C {devices/lab_pin.sym} 4550 3200 0 1 {name=l280 lab=VSTORE}
C {sg13g2_pr/cap_cmim.sym} 2800 1200 0 0 {name=CR[3:1]
model=cap_cmim
w=58.4u
l=22.81u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 1170 0 1 {name=l281 lab=rail3,rail2,rail1}
C {devices/lab_pin.sym} 2800 1230 0 1 {name=l282 lab=VSS,VSS,VSS}
T {2 pf: about 10 mv rail ripple at 20 ua, 915 mhz; three side by side span the cell} 2860 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 1200 0 0 {name=CST[7:0]
model=cap_cmim
w=44.25u
l=37.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3500 1170 0 1 {name=l283 lab=VSTORE,VSTORE,VSTORE,VSTORE,VSTORE,VSTORE,VSTORE,VSTORE}
C {devices/lab_pin.sym} 3500 1230 0 1 {name=l284 lab=VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS}
T {8 x 2.5 pf = 20 pf on the storage node; 44 x 38 um so that four span the cell} 3560 1190 0 0 0.2 0.2 {}
T {8 x 2.5 pf = 20 pf on the storage node; four side by side span the cell} 3560 1190 0 0 0.2 0.2 {}
