v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TCLAMP on the mirror diode side, so the gate rises with VSTORE} -400 -390 0 0 0.3 0.3 {}
T {half of each mirror side sits under a level-shift diode, so both pair drains and both mirror halves see equal drain voltages in regulation} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -320 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} -400 -290 0 0 {name=p2 lab=VSHUNT}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -230 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -400 -200 0 0 {name=p5 lab=TCLAMP}
C {devices/ipin.sym} -400 -170 0 0 {name=p6 lab=PBIAS}
C {devices/ipin.sym} -400 -140 0 0 {name=p7 lab=READY}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=Mtail[2:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -280 0 1 {name=p8 lab=VSTORE}
C {devices/lab_pin.sym} 20 -220 0 1 {name=p9 lab=tail}
C {devices/lab_pin.sym} -20 -250 0 0 {name=p10 lab=PBIAS}
N 20 -250 50 -250 {lab=VSTORE}
C {devices/lab_pin.sym} 50 -250 0 1 {name=p11 lab=VSTORE}
T {three bias units, 60 na} -60 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=Mpair1[1:0]
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -130 0 1 {name=p12 lab=tail}
C {devices/lab_pin.sym} -80 -70 0 1 {name=p13 lab=top}
C {devices/lab_pin.sym} -120 -100 0 0 {name=p14 lab=TCLAMP}
N -80 -100 -50 -100 {lab=VSTORE}
C {devices/lab_pin.sym} -50 -100 0 1 {name=p15 lab=VSTORE}
T {two 2u/2u units a side, 8 um2 for offset} -160 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=Mpair2[1:0]
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -130 0 1 {name=p16 lab=tail}
C {devices/lab_pin.sym} 120 -70 0 1 {name=p17 lab=gate}
C {devices/lab_pin.sym} 80 -100 0 0 {name=p18 lab=VREF}
N 120 -100 150 -100 {lab=VSTORE}
C {devices/lab_pin.sym} 150 -100 0 1 {name=p19 lab=VSTORE}
T {matched to Mpair1} 40 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 50 0 0 {name=Mshift1
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 20 0 1 {name=p100 lab=top}
C {devices/lab_pin.sym} -280 80 0 1 {name=p101 lab=mirror}
C {devices/lab_pin.sym} -320 50 0 0 {name=p102 lab=top}
N -280 50 -250 50 {lab=VSS}
C {devices/lab_pin.sym} -250 50 0 1 {name=p103 lab=VSS}
T {level shift: lifts top to the gate voltage at 10 uA} -360 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 50 0 0 {name=Mdirect1
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 20 0 1 {name=p20 lab=top}
C {devices/lab_pin.sym} -80 80 0 1 {name=p21 lab=VSS}
C {devices/lab_pin.sym} -120 50 0 0 {name=p22 lab=mirror}
N -80 50 -50 50 {lab=VSS}
C {devices/lab_pin.sym} -50 50 0 1 {name=p23 lab=VSS}
T {half the mirror side, drain on top; 1u/16u units, 32 um2 a side for offset} -160 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=Mdiode
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 170 0 1 {name=p104 lab=mirror}
C {devices/lab_pin.sym} -80 230 0 1 {name=p105 lab=VSS}
C {devices/lab_pin.sym} -120 200 0 0 {name=p106 lab=mirror}
N -80 200 -50 200 {lab=VSS}
C {devices/lab_pin.sym} -50 200 0 1 {name=p107 lab=VSS}
T {other half, diode under the shift} -160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=Mdirect2
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 20 0 1 {name=p24 lab=gate}
C {devices/lab_pin.sym} 120 80 0 1 {name=p25 lab=VSS}
C {devices/lab_pin.sym} 80 50 0 0 {name=p26 lab=mirror}
N 120 50 150 50 {lab=VSS}
C {devices/lab_pin.sym} 150 50 0 1 {name=p27 lab=VSS}
T {matched to Mdirect1; pulls the gate to VSS below the setpoint} 40 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=Mcopy
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 170 0 1 {name=p108 lab=foot}
C {devices/lab_pin.sym} 120 230 0 1 {name=p109 lab=VSS}
C {devices/lab_pin.sym} 80 200 0 0 {name=p110 lab=mirror}
N 120 200 150 200 {lab=VSS}
C {devices/lab_pin.sym} 150 200 0 1 {name=p111 lab=VSS}
T {matched to Mdiode} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=Mshift2
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 170 0 1 {name=p112 lab=gate}
C {devices/lab_pin.sym} -280 230 0 1 {name=p113 lab=foot}
C {devices/lab_pin.sym} -320 200 0 0 {name=p114 lab=gate}
N -280 200 -250 200 {lab=VSS}
C {devices/lab_pin.sym} -250 200 0 1 {name=p115 lab=VSS}
T {matched to Mshift1: foot follows mirror} -360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 50 0 0 {name=Mshunt
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 370 20 0 1 {name=p28 lab=VSHUNT}
C {devices/lab_pin.sym} 370 80 0 1 {name=p29 lab=VSS}
C {devices/lab_pin.sym} 330 50 0 0 {name=p30 lab=gate}
N 370 50 400 50 {lab=VSS}
C {devices/lab_pin.sym} 400 50 0 1 {name=p31 lab=VSS}
T {0.88 ma at 1.32 v slow cold; min l for gate cap and leakage} 290 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=Mpulldown
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 170 0 1 {name=p32 lab=gate}
C {devices/lab_pin.sym} 270 230 0 1 {name=p33 lab=VSS}
C {devices/lab_pin.sym} 230 200 0 0 {name=p34 lab=ready_n}
N 270 200 300 200 {lab=VSS}
C {devices/lab_pin.sym} 300 200 0 1 {name=p35 lab=VSS}
T {holds the shunt off until READY} 190 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=Minvp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -280 0 1 {name=p36 lab=VSTORE}
C {devices/lab_pin.sym} 520 -220 0 1 {name=p37 lab=ready_n}
C {devices/lab_pin.sym} 480 -250 0 0 {name=p38 lab=READY}
N 520 -250 550 -250 {lab=VSTORE}
C {devices/lab_pin.sym} 550 -250 0 1 {name=p39 lab=VSTORE}
T {minimum inverter, no static current} 440 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=Minvn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -130 0 1 {name=p40 lab=ready_n}
C {devices/lab_pin.sym} 520 -70 0 1 {name=p41 lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 0 {name=p42 lab=READY}
N 520 -100 550 -100 {lab=VSS}
C {devices/lab_pin.sym} 550 -100 0 1 {name=p43 lab=VSS}
T {minimum inverter} 440 -55 0 0 0.2 0.2 {}
