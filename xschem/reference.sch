v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {self-biased mos reference: vref is the gate-source voltage of a long nmos chain biased near its flat-temperature point} -1200 -560 0 0 0.3 0.3 {}
T {trim: a low trim1 or trim0 shortens the chain, a high trim2 adds current, so vref rises with the code} -1200 -530 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1200 -460 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} -1200 -430 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1200 -400 0 0 {name=p3 lab=TRIM2}
C {devices/ipin.sym} -1200 -370 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} -1200 -340 0 0 {name=p5 lab=TRIM0}
C {devices/opin.sym} -1000 -310 0 0 {name=p6 lab=VREF}
C {devices/opin.sym} -1000 -280 0 0 {name=p7 lab=PBIAS}
C {devices/opin.sym} -1000 -250 0 0 {name=p8 lab=READY}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -300 0 0 {name=MP1[15:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 -270 0 1 {name=l1 lab=p1[11:0],core,core,core,core}
C {devices/lab_pin.sym} -1080 -330 0 1 {name=l2 lab=VSTORE,VSTORE,VSTORE,VSTORE,p1[11:0]}
C {devices/lab_pin.sym} -1120 -300 0 0 {name=l3 lab=PBIAS}
C {devices/lab_pin.sym} -1080 -300 0 1 {name=l4 lab=VSTORE}
T {4 series x 4 parallel units: same gate drive as one pbias unit, 4x its area for matching} -1160 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -300 0 0 {name=MP2[15:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -270 0 1 {name=l5 lab=p2[11:0],PBIAS,PBIAS,PBIAS,PBIAS}
C {devices/lab_pin.sym} -780 -330 0 1 {name=l6 lab=VSTORE,VSTORE,VSTORE,VSTORE,p2[11:0]}
C {devices/lab_pin.sym} -820 -300 0 0 {name=l7 lab=PBIAS}
C {devices/lab_pin.sym} -780 -300 0 1 {name=l8 lab=VSTORE}
T {diode of the core mirror: a 1u/4u unit on pbias carries its current} -860 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=MP3[7:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -270 0 1 {name=l9 lab=p3[5:0],vr,vr}
C {devices/lab_pin.sym} -480 -330 0 1 {name=l10 lab=VSTORE,VSTORE,p3[5:0]}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l11 lab=PBIAS}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l12 lab=VSTORE}
T {4 series x 2 parallel: half the core current into mn3} -560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MO[31:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l13 lab=o[27:0],VREF,VREF,VREF,VREF}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l14 lab=VSTORE,VSTORE,VSTORE,VSTORE,o[27:0]}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l15 lab=PBIAS}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l16 lab=VSTORE}
T {8 series x 4 parallel: vref branch at half the core current} -260 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MSW2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l17 lab=sw2}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l18 lab=VSTORE}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l19 lab=t2b}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l20 lab=VSTORE}
T {trim2 switch, on when trim2 is high} 40 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MOS[23:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l21 lab=os[20:0],VREF,VREF,VREF}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l22 lab=sw2,sw2,sw2,os[20:0]}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l23 lab=PBIAS}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l24 lab=VSTORE}
T {3 more chains: x1.75 vref current for the upper four codes} 340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -80 0 0 {name=MN1
l=20u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 -110 0 1 {name=l25 lab=core}
C {devices/lab_pin.sym} -1080 -50 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -1120 -80 0 0 {name=l27 lab=core}
C {devices/lab_pin.sym} -1080 -80 0 1 {name=l28 lab=VSS}
T {weak inversion diode, 80 um2 for a small delta vgs offset} -1160 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -80 0 0 {name=MN2[7:0]
l=20u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -110 0 1 {name=l29 lab=y}
C {devices/lab_pin.sym} -780 -50 0 1 {name=l30 lab=x}
C {devices/lab_pin.sym} -820 -80 0 0 {name=l31 lab=core}
C {devices/lab_pin.sym} -780 -80 0 1 {name=l32 lab=VSS}
T {8 units of mn1: x = vt ln 8, about 59 mV} -860 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -80 0 0 {name=MNC
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -110 0 1 {name=l33 lab=PBIAS}
C {devices/lab_pin.sym} -480 -50 0 1 {name=l34 lab=y}
C {devices/lab_pin.sym} -520 -80 0 0 {name=l35 lab=vr}
C {devices/lab_pin.sym} -480 -80 0 1 {name=l36 lab=VSS}
T {cascode: keeps mn2 drain fixed, long nmos drain sensitivity} -560 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 0 {name=MR[6:0]
l=15u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l37 lab=x,r[5:0]}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l38 lab=r[5:0],VSS}
C {devices/lab_pin.sym} -220 -80 0 0 {name=l39 lab=vr}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l40 lab=VSS}
T {triode chain turning x into the core current, same unit as mn3} -260 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=MN3[29:0]
l=15u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l41 lab=vr,n3[28:0]}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l42 lab=n3[28:0],VSS}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l43 lab=vr}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l44 lab=VSS}
T {moderate inversion diode: sets the current near ispec, tc about t^0.3} 40 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=MREF[24:0]
l=15u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l45 lab=VREF,f[14:0],s1,g[4:0],s0,h[1:0]}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l46 lab=f[14:0],s1,g[4:0],s0,h[1:0],VSS}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l47 lab=VREF}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l48 lab=VSS}
T {16 + 6 + 3 units: vgs flat over temperature near 0.40 V at this density} 340 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -80 0 0 {name=MS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l49 lab=s1}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l50 lab=s0}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l51 lab=t1b}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l52 lab=VSS}
T {shorts 6 units when trim1 is low} 640 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -80 0 0 {name=MS0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l53 lab=s0}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l55 lab=t0b}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l56 lab=VSS}
T {shorts 3 units when trim0 is low} 940 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 140 0 0 {name=MIP[2:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 170 0 1 {name=l57 lab=t2b,t1b,t0b}
C {devices/lab_pin.sym} -1080 110 0 1 {name=l58 lab=VSTORE}
C {devices/lab_pin.sym} -1120 140 0 0 {name=l59 lab=TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} -1080 140 0 1 {name=l60 lab=VSTORE}
T {trim inverters, pins strapped so no static current} -1160 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 260 0 0 {name=MIN[2:0]
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 230 0 1 {name=l61 lab=t2b,t1b,t0b}
C {devices/lab_pin.sym} -1080 290 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} -1120 260 0 0 {name=l63 lab=TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} -1080 260 0 1 {name=l64 lab=VSS}
T {minimum size} -1160 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 140 0 0 {name=MKUP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 170 0 1 {name=l65 lab=kick}
C {devices/lab_pin.sym} -780 110 0 1 {name=l66 lab=VSTORE}
C {devices/lab_pin.sym} -820 140 0 0 {name=l67 lab=VSTORE}
C {devices/lab_pin.sym} -780 140 0 1 {name=l68 lab=VSTORE}
T {off-state leakage pulls kick up while the core is off} -860 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 260 0 0 {name=MKDN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 230 0 1 {name=l69 lab=kick}
C {devices/lab_pin.sym} -780 290 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} -820 260 0 0 {name=l71 lab=vr}
C {devices/lab_pin.sym} -780 260 0 1 {name=l72 lab=VSS}
T {short channel, high vth: pulls kick down once vr is up} -860 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 140 0 0 {name=MRUNP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 170 0 1 {name=l73 lab=run}
C {devices/lab_pin.sym} -480 110 0 1 {name=l74 lab=VSTORE}
C {devices/lab_pin.sym} -520 140 0 0 {name=l75 lab=kick}
C {devices/lab_pin.sym} -480 140 0 1 {name=l76 lab=VSTORE}
T {run = not kick} -560 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 260 0 0 {name=MRUNN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 230 0 1 {name=l77 lab=run}
C {devices/lab_pin.sym} -480 290 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -520 260 0 0 {name=l79 lab=kick}
C {devices/lab_pin.sym} -480 260 0 1 {name=l80 lab=VSS}
T {minimum size} -560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 140 0 0 {name=MHOLD
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 170 0 1 {name=l81 lab=PBIAS}
C {devices/lab_pin.sym} -180 110 0 1 {name=l82 lab=VSTORE}
C {devices/lab_pin.sym} -220 140 0 0 {name=l83 lab=run}
C {devices/lab_pin.sym} -180 140 0 1 {name=l84 lab=VSTORE}
T {holds pbias high until the start-up fires, weaker than mstart} -260 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=Mstart[1:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 230 0 1 {name=l85 lab=PBIAS,st}
C {devices/lab_pin.sym} 120 290 0 1 {name=l86 lab=st,VSS}
C {devices/lab_pin.sym} 80 260 0 0 {name=l87 lab=kick}
C {devices/lab_pin.sym} 120 260 0 1 {name=l88 lab=VSS}
T {start-up: pulls pbias down while kick is high, two in series to cut leakage at ff 70 C} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 420 0 0 {name=MRP[3:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 450 0 1 {name=l89 lab=rp[2:0],nr}
C {devices/lab_pin.sym} -1080 390 0 1 {name=l90 lab=VSTORE,rp[2:0]}
C {devices/lab_pin.sym} -1120 420 0 0 {name=l91 lab=PBIAS}
C {devices/lab_pin.sym} -1080 420 0 1 {name=l92 lab=VSTORE}
T {copy of a quarter of the core current} -1160 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 420 0 0 {name=MRL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 450 0 1 {name=l93 lab=nr}
C {devices/lab_pin.sym} -780 390 0 1 {name=l94 lab=VSTORE}
C {devices/lab_pin.sym} -820 420 0 0 {name=l95 lab=VSTORE}
C {devices/lab_pin.sym} -780 420 0 1 {name=l96 lab=VSTORE}
T {leakage keeps nr high while the core is off} -860 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 420 0 0 {name=MRN[3:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 390 0 1 {name=l97 lab=nr,rn[2:0]}
C {devices/lab_pin.sym} -480 450 0 1 {name=l98 lab=rn[2:0],VSS}
C {devices/lab_pin.sym} -520 420 0 0 {name=l99 lab=vr}
C {devices/lab_pin.sym} -480 420 0 1 {name=l100 lab=VSS}
T {short channel on vr, 0.6u: holds READY high at ss 0 C over mismatch} -560 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 420 0 0 {name=MI1P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 450 0 1 {name=l101 lab=r1}
C {devices/lab_pin.sym} -180 390 0 1 {name=l102 lab=VSTORE}
C {devices/lab_pin.sym} -220 420 0 0 {name=l103 lab=nr}
C {devices/lab_pin.sym} -180 420 0 1 {name=l104 lab=VSTORE}
T {inverter} -260 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 540 0 0 {name=MI1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 510 0 1 {name=l105 lab=r1}
C {devices/lab_pin.sym} -180 570 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} -220 540 0 0 {name=l107 lab=nr}
C {devices/lab_pin.sym} -180 540 0 1 {name=l108 lab=VSS}
T {inverter} -260 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=MI2P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 450 0 1 {name=l109 lab=r2}
C {devices/lab_pin.sym} 120 390 0 1 {name=l110 lab=VSTORE}
C {devices/lab_pin.sym} 80 420 0 0 {name=l111 lab=r1}
C {devices/lab_pin.sym} 120 420 0 1 {name=l112 lab=VSTORE}
T {inverter} 40 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MI2N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 510 0 1 {name=l113 lab=r2}
C {devices/lab_pin.sym} 120 570 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 80 540 0 0 {name=l115 lab=r1}
C {devices/lab_pin.sym} 120 540 0 1 {name=l116 lab=VSS}
T {inverter} 40 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 0 0 {name=MI3P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 450 0 1 {name=l117 lab=READY}
C {devices/lab_pin.sym} 420 390 0 1 {name=l118 lab=VSTORE}
C {devices/lab_pin.sym} 380 420 0 0 {name=l119 lab=r2}
C {devices/lab_pin.sym} 420 420 0 1 {name=l120 lab=VSTORE}
T {output driver} 340 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=MI3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 510 0 1 {name=l121 lab=READY}
C {devices/lab_pin.sym} 420 570 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 380 540 0 0 {name=l123 lab=r2}
C {devices/lab_pin.sym} 420 540 0 1 {name=l124 lab=VSS}
T {output driver} 340 585 0 0 0.2 0.2 {}
