v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {self-biased mos reference: vref = vgs(mn1) + vsg(mpl) - vsg(mpx), process moves of the three cancel} -1200 -560 0 0 0.3 0.3 {}
T {mr is gated by vref, so the core current adds a ptat term that flattens vref over temperature} -1200 -530 0 0 0.3 0.3 {}
T {trim: each high pin adds b current through its units, so vref rises with the code} -1200 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1200 -430 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} -1200 -400 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1200 -370 0 0 {name=p3 lab=TRIM2}
C {devices/ipin.sym} -1200 -340 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} -1200 -310 0 0 {name=p5 lab=TRIM0}
C {devices/opin.sym} -1000 -280 0 0 {name=p6 lab=VREF}
C {devices/opin.sym} -1000 -250 0 0 {name=p7 lab=PBIAS}
C {devices/opin.sym} -1000 -220 0 0 {name=p8 lab=READY}
T {core} -1200 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -70 0 0 {name=MP1
l=8u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 -100 0 1 {name=l1 lab=VSTORE}
C {devices/lab_pin.sym} -1080 -40 0 1 {name=l2 lab=core}
C {devices/lab_pin.sym} -1120 -70 0 0 {name=l3 lab=PBIAS}
C {devices/lab_pin.sym} -1080 -70 0 1 {name=l4 lab=VSTORE}
T {core branch, 1u fingers like the tail units} -1160 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -70 0 0 {name=MP2
l=8u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -100 0 1 {name=l5 lab=VSTORE}
C {devices/lab_pin.sym} -780 -40 0 1 {name=l6 lab=PBIAS}
C {devices/lab_pin.sym} -820 -70 0 0 {name=l7 lab=PBIAS}
C {devices/lab_pin.sym} -780 -70 0 1 {name=l8 lab=VSTORE}
T {pbias diode: w/l of one 1u/4u tail unit, 4x its area} -860 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -70 0 0 {name=MN1[2:0]
l=10u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l9 lab=core,n1[1:0]}
C {devices/lab_pin.sym} -480 -40 0 1 {name=l10 lab=n1[1:0],VSS}
C {devices/lab_pin.sym} -520 -70 0 0 {name=l11 lab=core}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l12 lab=VSS}
T {core diode, 3 in series: 2u fingers for a small process spread} -560 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -70 0 0 {name=MN2[2:0]
l=10u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l13 lab=y,n2[1:0]}
C {devices/lab_pin.sym} -180 -40 0 1 {name=l14 lab=n2[1:0],x}
C {devices/lab_pin.sym} -220 -70 0 0 {name=l15 lab=core}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l16 lab=VSS}
T {3x mn1: x = n vt ln 3 across mr} -260 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -70 0 0 {name=MNC
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l17 lab=PBIAS}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l18 lab=y}
C {devices/lab_pin.sym} 80 -70 0 0 {name=l19 lab=VREF}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l20 lab=VSS}
T {cascode: long nmos drain sensitivity} 40 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -70 0 0 {name=MR[2:0]
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l21 lab=x,r[1:0]}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l22 lab=r[1:0],VSS}
C {devices/lab_pin.sym} 380 -70 0 0 {name=l23 lab=VREF}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l24 lab=VSS}
T {triode on vref: current falls at ss, rises at ff} 340 -25 0 0 0.2 0.2 {}
T {vref} -1200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 190 0 0 {name=MP3
l=10u
w=3u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 160 0 1 {name=l25 lab=VSTORE}
C {devices/lab_pin.sym} -1080 220 0 1 {name=l26 lab=b}
C {devices/lab_pin.sym} -1120 190 0 0 {name=l27 lab=PBIAS}
C {devices/lab_pin.sym} -1080 190 0 1 {name=l28 lab=VSTORE}
T {feeds b: mpl plus mpx} -1160 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 190 0 0 {name=MPL[2:0]
l=5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 160 0 1 {name=l29 lab=pl[1:0],b}
C {devices/lab_pin.sym} -780 220 0 1 {name=l30 lab=VSS,pl[1:0]}
C {devices/lab_pin.sym} -820 190 0 0 {name=l31 lab=core}
C {devices/lab_pin.sym} -780 190 0 1 {name=l32 lab=b}
T {follower: b = core + vsg} -860 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 190 0 0 {name=MPX
l=0.5u
w=8u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 160 0 1 {name=l33 lab=b}
C {devices/lab_pin.sym} -480 220 0 1 {name=l34 lab=VREF}
C {devices/lab_pin.sym} -520 190 0 0 {name=l35 lab=VREF}
C {devices/lab_pin.sym} -480 190 0 1 {name=l36 lab=b}
T {vref = b - vsg; short 0.5u fingers cancel the process spread} -560 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 190 0 0 {name=MSK[2:0]
l=10u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 160 0 1 {name=l37 lab=VREF,sk[1:0]}
C {devices/lab_pin.sym} -180 220 0 1 {name=l38 lab=sk[1:0],VSS}
C {devices/lab_pin.sym} -220 190 0 0 {name=l39 lab=core}
C {devices/lab_pin.sym} -180 190 0 1 {name=l40 lab=VSS}
T {one mn1 finger: a quarter of the core current through mpx} -260 235 0 0 0.2 0.2 {}
T {trim} -1200 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 450 0 0 {name=MIP[2:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 420 0 1 {name=l41 lab=VSTORE}
C {devices/lab_pin.sym} -1080 480 0 1 {name=l42 lab=t2b,t1b,t0b}
C {devices/lab_pin.sym} -1120 450 0 0 {name=l43 lab=TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} -1080 450 0 1 {name=l44 lab=VSTORE}
T {trim inverters, pins strapped} -1160 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 450 0 0 {name=MIN[2:0]
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 420 0 1 {name=l45 lab=t2b,t1b,t0b}
C {devices/lab_pin.sym} -780 480 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} -820 450 0 0 {name=l47 lab=TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} -780 450 0 1 {name=l48 lab=VSS}
T {minimum size} -860 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 450 0 0 {name=MSW[2:0]
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 420 0 1 {name=l49 lab=d2,d1,d0}
C {devices/lab_pin.sym} -480 480 0 1 {name=l50 lab=b}
C {devices/lab_pin.sym} -520 450 0 0 {name=l51 lab=t2b,t1b,t0b}
C {devices/lab_pin.sym} -480 450 0 1 {name=l52 lab=d2,d1,d0}
T {on when the trim pin is high; on the drain side, so an idle unit rests at zero current} -560 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 450 0 0 {name=MT0[2:0]
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 420 0 1 {name=l53 lab=u0[1:0],VSTORE}
C {devices/lab_pin.sym} -180 480 0 1 {name=l54 lab=d0,u0[1:0]}
C {devices/lab_pin.sym} -220 450 0 0 {name=l55 lab=PBIAS}
C {devices/lab_pin.sym} -180 450 0 1 {name=l56 lab=VSTORE}
T {unit: one 1u/30u, more b current raises vref} -260 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 450 0 0 {name=MT1[2:0]
l=10u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 420 0 1 {name=l57 lab=u1[1:0],VSTORE}
C {devices/lab_pin.sym} 120 480 0 1 {name=l58 lab=d1,u1[1:0]}
C {devices/lab_pin.sym} 80 450 0 0 {name=l59 lab=PBIAS}
C {devices/lab_pin.sym} 120 450 0 1 {name=l60 lab=VSTORE}
T {two units} 40 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MT2[2:0]
l=10u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 420 0 1 {name=l61 lab=u2[1:0],VSTORE}
C {devices/lab_pin.sym} 420 480 0 1 {name=l62 lab=d2,u2[1:0]}
C {devices/lab_pin.sym} 380 450 0 0 {name=l63 lab=PBIAS}
C {devices/lab_pin.sym} 420 450 0 1 {name=l64 lab=VSTORE}
T {four units} 340 495 0 0 0.2 0.2 {}
T {start-up} -1200 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 710 0 0 {name=MKUP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 680 0 1 {name=l65 lab=VSTORE}
C {devices/lab_pin.sym} -1080 740 0 1 {name=l66 lab=kick}
C {devices/lab_pin.sym} -1120 710 0 0 {name=l67 lab=VSTORE}
C {devices/lab_pin.sym} -1080 710 0 1 {name=l68 lab=VSTORE}
T {off-state leakage pulls kick up while vref is low} -1160 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 710 0 0 {name=MKDN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 680 0 1 {name=l69 lab=kick}
C {devices/lab_pin.sym} -780 740 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} -820 710 0 0 {name=l71 lab=VREF}
C {devices/lab_pin.sym} -780 710 0 1 {name=l72 lab=VSS}
T {short channel, high vth: pulls kick down once vref is up} -860 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 710 0 0 {name=MRUNP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 680 0 1 {name=l73 lab=VSTORE}
C {devices/lab_pin.sym} -480 740 0 1 {name=l74 lab=run}
C {devices/lab_pin.sym} -520 710 0 0 {name=l75 lab=kick}
C {devices/lab_pin.sym} -480 710 0 1 {name=l76 lab=VSTORE}
T {run = not kick} -560 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 710 0 0 {name=MRUNN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 680 0 1 {name=l77 lab=run}
C {devices/lab_pin.sym} -180 740 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -220 710 0 0 {name=l79 lab=kick}
C {devices/lab_pin.sym} -180 710 0 1 {name=l80 lab=VSS}
T {minimum size} -260 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 710 0 0 {name=MHOLD
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 680 0 1 {name=l81 lab=VSTORE}
C {devices/lab_pin.sym} 120 740 0 1 {name=l82 lab=PBIAS}
C {devices/lab_pin.sym} 80 710 0 0 {name=l83 lab=run}
C {devices/lab_pin.sym} 120 710 0 1 {name=l84 lab=VSTORE}
T {holds pbias high until the start-up fires, weaker than mstart} 40 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 710 0 0 {name=Mstart[1:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 680 0 1 {name=l85 lab=PBIAS,st}
C {devices/lab_pin.sym} 420 740 0 1 {name=l86 lab=st,VSS}
C {devices/lab_pin.sym} 380 710 0 0 {name=l87 lab=kick}
C {devices/lab_pin.sym} 420 710 0 1 {name=l88 lab=VSS}
T {start-up: pulls pbias down while kick is high, two in series against leakage at ff 70 C} 340 755 0 0 0.2 0.2 {}
T {ready} -1200 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 970 0 0 {name=MRP[1:0]
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 940 0 1 {name=l89 lab=rp[0],VSTORE}
C {devices/lab_pin.sym} -1080 1000 0 1 {name=l90 lab=nr,rp[0]}
C {devices/lab_pin.sym} -1120 970 0 0 {name=l91 lab=PBIAS}
C {devices/lab_pin.sym} -1080 970 0 1 {name=l92 lab=VSTORE}
T {a fifth of the core current} -1160 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 970 0 0 {name=MRL
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 940 0 1 {name=l93 lab=VSTORE}
C {devices/lab_pin.sym} -780 1000 0 1 {name=l94 lab=nr}
C {devices/lab_pin.sym} -820 970 0 0 {name=l95 lab=VSTORE}
C {devices/lab_pin.sym} -780 970 0 1 {name=l96 lab=VSTORE}
T {leakage keeps nr high while the core is off} -860 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 970 0 0 {name=MRN[1:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 940 0 1 {name=l97 lab=nr,rn[0]}
C {devices/lab_pin.sym} -480 1000 0 1 {name=l98 lab=rn[0],VSS}
C {devices/lab_pin.sym} -520 970 0 0 {name=l99 lab=VREF}
C {devices/lab_pin.sym} -480 970 0 1 {name=l100 lab=VSS}
T {short channel on vref, two in series for a steep turn-on: beats mrp once vref is near its level} -560 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 970 0 0 {name=MRDP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 940 0 1 {name=l101 lab=VSTORE}
C {devices/lab_pin.sym} -180 1000 0 1 {name=l102 lab=READY}
C {devices/lab_pin.sym} -220 970 0 0 {name=l103 lab=nr}
C {devices/lab_pin.sym} -180 970 0 1 {name=l104 lab=VSTORE}
T {output driver, weak pull-up so ready needs nr well low} -260 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 970 0 0 {name=MRDN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 940 0 1 {name=l105 lab=READY}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 80 970 0 0 {name=l107 lab=nr}
C {devices/lab_pin.sym} 120 970 0 1 {name=l108 lab=VSS}
T {output driver} 40 1015 0 0 0.2 0.2 {}
