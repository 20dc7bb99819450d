v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRISE compared below the threshold, TFALL above it; a schmitt trigger after the second stage switches the tap and the logic on one edge} -600 -480 0 0 0.3 0.3 {}
T {PGOOD is gated by READY, and the second stage reads below while READY is low, so PGOOD stays low until the reference is valid} -600 -450 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -380 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} -600 -350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -600 -290 0 0 {name=p4 lab=TRISE}
C {devices/ipin.sym} -600 -260 0 0 {name=p5 lab=TFALL}
C {devices/ipin.sym} -600 -230 0 0 {name=p6 lab=PBIAS}
C {devices/ipin.sym} -600 -200 0 0 {name=p7 lab=READY}
C {devices/opin.sym} -600 -170 0 0 {name=p8 lab=PGOOD}

T {tap select} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 0 0 0 {name=Mselrise
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -340 -30 0 1 {name=l1 lab=TRISE}
C {devices/lab_pin.sym} -380 0 0 0 {name=l2 lab=above_n}
C {devices/lab_pin.sym} -340 30 0 1 {name=l3 lab=tap}
C {devices/lab_pin.sym} -340 0 0 1 {name=l4 lab=VSS}
T {small: drives one gate from a 5 Mohm tap} -320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 120 0 0 {name=Mselfall
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -340 90 0 1 {name=l5 lab=TFALL}
C {devices/lab_pin.sym} -380 120 0 0 {name=l6 lab=above}
C {devices/lab_pin.sym} -340 150 0 1 {name=l7 lab=tap}
C {devices/lab_pin.sym} -340 120 0 1 {name=l8 lab=VSS}
T {same as Mselrise} -320 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 60 0 0 {name=Cwtap model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -200 30 0 1 {name=l9 lab=tap}
C {devices/lab_pin.sym} -200 90 0 1 {name=l10 lab=VSS}
T {tap routing} -180 50 0 0 0.2 0.2 {}

T {first stage} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=Mtail[2:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l11 lab=VSTORE}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l12 lab=PBIAS}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l14 lab=VSTORE}
T {three bias units, 60 nA} 160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -60 0 0 {name=Mpair1[3:0]
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -90 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l16 lab=tap}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l17 lab=mirror}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l18 lab=VSTORE}
T {four 2u/2u units a side, 16 um2 for offset} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=Mpair2[3:0]
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l20 lab=VREF}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l21 lab=first}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l22 lab=VSTORE}
T {matched to Mpair1} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 80 0 0 {name=Mmirror1[2:0]
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 40 50 0 1 {name=l23 lab=mirror}
C {devices/lab_pin.sym} 0 80 0 0 {name=l24 lab=mirror}
C {devices/lab_pin.sym} 40 110 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 40 80 0 1 {name=l26 lab=VSS}
T {three 1u/16u units, 48 um2 for offset, long for gain, 10 nA a unit} 60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=Mmirror2[2:0]
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 50 0 1 {name=l27 lab=first}
C {devices/lab_pin.sym} 180 80 0 0 {name=l28 lab=mirror}
C {devices/lab_pin.sym} 220 110 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 220 80 0 1 {name=l30 lab=VSS}
T {matched to Mmirror1} 240 70 0 0 0.2 0.2 {}

T {second stage} 400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=Mload
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l31 lab=VSTORE}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l32 lab=PBIAS}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l33 lab=below}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l34 lab=VSTORE}
T {one bias unit, 20 nA} 480 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=Mgain[1:0]
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 50 0 1 {name=l35 lab=below}
C {devices/lab_pin.sym} 400 80 0 0 {name=l36 lab=first}
C {devices/lab_pin.sym} 440 110 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 440 80 0 1 {name=l38 lab=VSS}
T {two mirror units at 20 nA, 10 nA a unit as in the mirror, so first sits at the mirror voltage at the trip} 480 70 0 0 0.2 0.2 {}

T {schmitt trigger on the second stage: one clean edge drives the tap switch and the logic together} 400 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 240 0 0 {name=Msp1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 270 0 1 {name=l100 lab=spx}
C {devices/lab_pin.sym} 400 240 0 0 {name=l101 lab=below}
C {devices/lab_pin.sym} 440 210 0 1 {name=l102 lab=VSTORE}
C {devices/lab_pin.sym} 440 240 0 1 {name=l103 lab=VSTORE}
T {minimum schmitt devices} 480 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 360 0 0 {name=Msp2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 390 0 1 {name=l104 lab=above}
C {devices/lab_pin.sym} 400 360 0 0 {name=l105 lab=below}
C {devices/lab_pin.sym} 440 330 0 1 {name=l106 lab=spx}
C {devices/lab_pin.sym} 440 360 0 1 {name=l107 lab=VSTORE}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 300 0 0 {name=Msp3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 640 330 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 600 300 0 0 {name=l109 lab=above}
C {devices/lab_pin.sym} 640 270 0 1 {name=l110 lab=spx}
C {devices/lab_pin.sym} 640 300 0 1 {name=l111 lab=VSTORE}
T {feedback sets the hysteresis} 680 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=Msn1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 570 0 1 {name=l112 lab=snx}
C {devices/lab_pin.sym} 400 600 0 0 {name=l113 lab=below}
C {devices/lab_pin.sym} 440 630 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 440 600 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=Msn2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 450 0 1 {name=l116 lab=above}
C {devices/lab_pin.sym} 400 480 0 0 {name=l117 lab=below}
C {devices/lab_pin.sym} 440 510 0 1 {name=l118 lab=snx}
C {devices/lab_pin.sym} 440 480 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 540 0 0 {name=Msn3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 640 510 0 1 {name=l120 lab=VSTORE}
C {devices/lab_pin.sym} 600 540 0 0 {name=l121 lab=above}
C {devices/lab_pin.sym} 640 570 0 1 {name=l122 lab=snx}
C {devices/lab_pin.sym} 640 540 0 1 {name=l123 lab=VSS}
T {feedback sets the hysteresis} 680 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 360 0 0 {name=Maip
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 390 0 1 {name=l124 lab=above_n}
C {devices/lab_pin.sym} 800 360 0 0 {name=l125 lab=above}
C {devices/lab_pin.sym} 840 330 0 1 {name=l126 lab=VSTORE}
C {devices/lab_pin.sym} 840 360 0 1 {name=l127 lab=VSTORE}
T {minimum inverter} 880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 480 0 0 {name=Main
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 450 0 1 {name=l128 lab=above_n}
C {devices/lab_pin.sym} 800 480 0 0 {name=l129 lab=above}
C {devices/lab_pin.sym} 840 510 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 840 480 0 1 {name=l131 lab=VSS}
T {minimum inverter} 880 470 0 0 0.2 0.2 {}
T {READY gating and output} 700 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=Mreadyp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l39 lab=VSTORE}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l40 lab=READY}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l41 lab=ready_n}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l42 lab=VSTORE}
T {minimum inverter} 760 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -80 0 0 {name=Mreadyn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l43 lab=ready_n}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l44 lab=READY}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l46 lab=VSS}
T {minimum inverter} 760 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Mnorp1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l47 lab=VSTORE}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l48 lab=ready_n}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l49 lab=nor}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l50 lab=VSTORE}
T {nor: high only when above and READY} 960 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=Mnorp2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l51 lab=nor}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l52 lab=above_n}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l53 lab=pgood_int}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l54 lab=VSTORE}
T {minimum nor} 960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=Mnorn1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 10 0 1 {name=l55 lab=pgood_int}
C {devices/lab_pin.sym} 880 40 0 0 {name=l56 lab=above_n}
C {devices/lab_pin.sym} 920 70 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 920 40 0 1 {name=l58 lab=VSS}
T {minimum nor} 960 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=Mnorn2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 130 0 1 {name=l59 lab=pgood_int}
C {devices/lab_pin.sym} 880 160 0 0 {name=l60 lab=ready_n}
C {devices/lab_pin.sym} 920 190 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 920 160 0 1 {name=l62 lab=VSS}
T {holds PGOOD low while READY is low} 960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=Minvp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l63 lab=VSTORE}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l64 lab=pgood_int}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l65 lab=pgood_n}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l66 lab=VSTORE}
T {minimum inverter} 1260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=Minvn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l67 lab=pgood_n}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l68 lab=pgood_int}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l70 lab=VSS}
T {minimum inverter} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=Mbufp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l71 lab=VSTORE}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l72 lab=pgood_n}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l73 lab=PGOOD}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l74 lab=VSTORE}
T {drives the pin and a 5 pF input in under 1 us} 1260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=Mbufn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l75 lab=PGOOD}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l76 lab=pgood_n}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l78 lab=VSS}
T {half the pmos width} 1260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 100 0 0 {name=Cwpgood model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l79 lab=PGOOD}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l80 lab=VSS}
T {output routing to the pad} 1420 90 0 0 0.2 0.2 {}
T {default state} 700 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 700 0 0 {name=Mbelowhold
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 670 0 1 {name=l301 lab=VSTORE}
C {devices/lab_pin.sym} 780 730 0 1 {name=l302 lab=below}
C {devices/lab_pin.sym} 740 700 0 0 {name=l303 lab=READY}
C {devices/lab_pin.sym} 780 700 0 1 {name=l304 lab=VSTORE}
T {reads below while READY is low, so the schmitt, the tap and PGOOD start low} 700 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=Cwabove model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l305 lab=above}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l306 lab=VSS}
T {schmitt output routing to the tap switch and logic} 1020 690 0 0 0.2 0.2 {}
