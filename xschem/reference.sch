v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {self-biased mos reference: vref = vgs(mn1) + vsg(mpl) - vsg(mpx), process moves of the three cancel} -1200 -560 0 0 0.3 0.3 {}
T {mr is gated by vref, so the core current adds a ptat term that flattens vref over temperature} -1200 -530 0 0 0.3 0.3 {}
T {trim: each high pin adds b current through its units, so vref rises with the code} -1200 -500 0 0 0.3 0.3 {}
T {ready: start-up released, vstore above a replica of the vref branch's headroom, vref above its share of the core current, then a delay of about 1 pF charged by a quarter of the core current} -1200 -470 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 710 0 0 {name=MKUP[29:0]
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 680 0 1 {name=l201 lab=ku[28:0],VSTORE}
C {devices/lab_pin.sym} -1080 740 0 1 {name=l202 lab=kick,ku[28:0]}
C {devices/lab_pin.sym} -1120 710 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} -1080 710 0 1 {name=l204 lab=VSTORE}
T {300u of gate-grounded channel: a real pull-up from 0.5 V at ss 0 C, 20 nA at 1.2 V} -1160 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 710 0 0 {name=MKCAP
l=6u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 680 0 1 {name=l205 lab=VSTORE}
C {devices/lab_pin.sym} -780 740 0 1 {name=l206 lab=VSTORE}
C {devices/lab_pin.sym} -820 710 0 0 {name=l207 lab=kick}
C {devices/lab_pin.sym} -780 710 0 1 {name=l208 lab=VSTORE}
T {couples kick to VSTORE, so a fast ramp keeps the start-up on} -860 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 710 0 0 {name=MKDN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 680 0 1 {name=l209 lab=kick}
C {devices/lab_pin.sym} -480 740 0 1 {name=l210 lab=kc}
C {devices/lab_pin.sym} -520 710 0 0 {name=l211 lab=VREF}
C {devices/lab_pin.sym} -480 710 0 1 {name=l212 lab=VSS}
T {release needs vref up} -560 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 710 0 0 {name=MKC
l=3.75u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 680 0 1 {name=l213 lab=kc}
C {devices/lab_pin.sym} -180 740 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} -220 710 0 0 {name=l215 lab=core}
C {devices/lab_pin.sym} -180 710 0 1 {name=l216 lab=VSS}
T {and about 4x mn1's current, above mkup's at every level} -260 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 710 0 0 {name=MRUNP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 680 0 1 {name=l217 lab=VSTORE}
C {devices/lab_pin.sym} 120 740 0 1 {name=l218 lab=run}
C {devices/lab_pin.sym} 80 710 0 0 {name=l219 lab=kick}
C {devices/lab_pin.sym} 120 710 0 1 {name=l220 lab=VSTORE}
T {run = not kick} 40 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 710 0 0 {name=MRUNN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 680 0 1 {name=l221 lab=run}
C {devices/lab_pin.sym} 420 740 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 380 710 0 0 {name=l223 lab=kick}
C {devices/lab_pin.sym} 420 710 0 1 {name=l224 lab=VSS}
T {minimum size} 340 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 860 0 0 {name=MHOLD
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 830 0 1 {name=l225 lab=VSTORE}
C {devices/lab_pin.sym} -1080 890 0 1 {name=l226 lab=PBIAS}
C {devices/lab_pin.sym} -1120 860 0 0 {name=l227 lab=run}
C {devices/lab_pin.sym} -1080 860 0 1 {name=l228 lab=VSTORE}
T {holds pbias high until the start-up fires, weaker than mstart} -1160 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 860 0 0 {name=Mstart[1:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 830 0 1 {name=l229 lab=PBIAS,st}
C {devices/lab_pin.sym} -780 890 0 1 {name=l230 lab=st,VSS}
C {devices/lab_pin.sym} -820 860 0 0 {name=l231 lab=kick}
C {devices/lab_pin.sym} -780 860 0 1 {name=l232 lab=VSS}
T {start-up: pulls pbias down while kick is high, two in series against leakage at ff 70 C} -860 905 0 0 0.2 0.2 {}
T {headroom replica of the vref branch} -1200 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 1010 0 0 {name=MQL[1:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 980 0 1 {name=l233 lab=ql,VSTORE}
C {devices/lab_pin.sym} -1080 1040 0 1 {name=l234 lab=q1,ql}
C {devices/lab_pin.sym} -1120 1010 0 0 {name=l235 lab=PBIAS}
C {devices/lab_pin.sym} -1080 1010 0 1 {name=l236 lab=VSTORE}
T {half the core current, a current source like mp3} -1160 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1010 0 0 {name=MQP[4:0]
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 980 0 1 {name=l237 lab=qp[3:0],q1}
C {devices/lab_pin.sym} -780 1040 0 1 {name=l238 lab=q2,qp[3:0]}
C {devices/lab_pin.sym} -820 1010 0 0 {name=l239 lab=q2}
C {devices/lab_pin.sym} -780 1010 0 1 {name=l240 lab=VSTORE}
T {mpl's type at several times its current density} -860 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1010 0 0 {name=MQN[2:0]
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 980 0 1 {name=l241 lab=q2,qn[1:0]}
C {devices/lab_pin.sym} -480 1040 0 1 {name=l242 lab=qn[1:0],VSS}
C {devices/lab_pin.sym} -520 1010 0 0 {name=l243 lab=q2}
C {devices/lab_pin.sym} -480 1010 0 1 {name=l244 lab=VSS}
T {mn1's type, likewise denser: the stack needs more than the vref branch} -560 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1010 0 0 {name=MQM[2:0]
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 980 0 1 {name=l245 lab=rb,qm[1:0]}
C {devices/lab_pin.sym} -180 1040 0 1 {name=l246 lab=qm[1:0],VSS}
C {devices/lab_pin.sym} -220 1010 0 0 {name=l247 lab=q2}
C {devices/lab_pin.sym} -180 1010 0 1 {name=l248 lab=VSS}
T {copies the stack current into the ready chain} -260 1055 0 0 0.2 0.2 {}
T {ready} -1200 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 1160 0 0 {name=MRP[1:0]
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 1130 0 1 {name=l249 lab=rp[0],VSTORE}
C {devices/lab_pin.sym} -1080 1190 0 1 {name=l250 lab=nr,rp[0]}
C {devices/lab_pin.sym} -1120 1160 0 0 {name=l251 lab=PBIAS}
C {devices/lab_pin.sym} -1080 1160 0 1 {name=l252 lab=VSTORE}
T {a fifth of the core current} -1160 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1160 0 0 {name=MRUA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 1130 0 1 {name=l253 lab=VSTORE}
C {devices/lab_pin.sym} -780 1190 0 1 {name=l254 lab=nr}
C {devices/lab_pin.sym} -820 1160 0 0 {name=l255 lab=run}
C {devices/lab_pin.sym} -780 1160 0 1 {name=l256 lab=VSTORE}
T {holds nr high until the start-up releases} -860 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1160 0 0 {name=MRN[1:0]
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 1130 0 1 {name=l257 lab=nr,rn[0]}
C {devices/lab_pin.sym} -480 1190 0 1 {name=l258 lab=rn[0],ra}
C {devices/lab_pin.sym} -520 1160 0 0 {name=l259 lab=VREF}
C {devices/lab_pin.sym} -480 1160 0 1 {name=l260 lab=VSS}
T {short channel on vref, two in series: wide, so it passes vref well under its level at ss 0 C} -560 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1160 0 0 {name=MRA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 1130 0 1 {name=l261 lab=ra}
C {devices/lab_pin.sym} -180 1190 0 1 {name=l262 lab=rb}
C {devices/lab_pin.sym} -220 1160 0 0 {name=l263 lab=run}
C {devices/lab_pin.sym} -180 1160 0 1 {name=l264 lab=VSS}
T {start-up released} -260 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 1310 0 0 {name=MDS
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 1280 0 1 {name=l265 lab=VSTORE}
C {devices/lab_pin.sym} -1080 1340 0 1 {name=l266 lab=dcs}
C {devices/lab_pin.sym} -1120 1310 0 0 {name=l267 lab=nr}
C {devices/lab_pin.sym} -1080 1310 0 1 {name=l268 lab=VSTORE}
T {charges cdly only while nr is low} -1160 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1310 0 0 {name=MDC[2:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 1280 0 1 {name=l269 lab=dc[1:0],dcs}
C {devices/lab_pin.sym} -780 1340 0 1 {name=l270 lab=dly,dc[1:0]}
C {devices/lab_pin.sym} -820 1310 0 0 {name=l271 lab=PBIAS}
C {devices/lab_pin.sym} -780 1310 0 1 {name=l272 lab=VSTORE}
T {a quarter of the core current, so a weak core takes longer} -860 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1310 0 0 {name=MDD
l=8u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 1280 0 1 {name=l273 lab=dly}
C {devices/lab_pin.sym} -480 1340 0 1 {name=l274 lab=VSS}
C {devices/lab_pin.sym} -520 1310 0 0 {name=l275 lab=nr}
C {devices/lab_pin.sym} -480 1310 0 1 {name=l276 lab=VSS}
T {empties cdly within a few microseconds when a condition drops; long, because nr rests 40 mV above VSS at ff 70 C and a short device would drain the charging current} -560 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 1310 0 0 {name=CDLY
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 1280 0 1 {name=l901 lab=dly}
C {devices/lab_pin.sym} -200 1340 0 1 {name=l902 lab=VSS}
T {cdly, about 1 pF of mim: a gate capacitor's tunnelling current would hold dly off the rail at ff 70 C} -260 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1310 0 0 {name=MDIP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l281 lab=VSTORE}
C {devices/lab_pin.sym} 120 1340 0 1 {name=l282 lab=dlyb}
C {devices/lab_pin.sym} 80 1310 0 0 {name=l283 lab=dly}
C {devices/lab_pin.sym} 120 1310 0 1 {name=l284 lab=VSTORE}
T {minimum inverter} 40 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1310 0 0 {name=MDIN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l285 lab=dlyb}
C {devices/lab_pin.sym} 420 1340 0 1 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 380 1310 0 0 {name=l287 lab=dly}
C {devices/lab_pin.sym} 420 1310 0 1 {name=l288 lab=VSS}
T {minimum inverter} 340 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 1460 0 0 {name=MRDP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 1430 0 1 {name=l289 lab=VSTORE}
C {devices/lab_pin.sym} -1080 1490 0 1 {name=l290 lab=READY}
C {devices/lab_pin.sym} -1120 1460 0 0 {name=l291 lab=dlyb}
C {devices/lab_pin.sym} -1080 1460 0 1 {name=l292 lab=VSTORE}
T {output driver} -1160 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1460 0 0 {name=MRDN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 1430 0 1 {name=l293 lab=READY}
C {devices/lab_pin.sym} -780 1490 0 1 {name=l294 lab=VSS}
C {devices/lab_pin.sym} -820 1460 0 0 {name=l295 lab=dlyb}
C {devices/lab_pin.sym} -780 1460 0 1 {name=l296 lab=VSS}
T {output driver} -860 1505 0 0 0.2 0.2 {}
