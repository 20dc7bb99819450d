v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {45 matched rhigh units of 533 kohm, 24 Mohm in all} -400 -300 0 0 0.3 0.3 {}
T {TCLAMP 15/45, TRISE 18/45, TFALL 19/45 of VSTORE} -400 -270 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -300 -200 0 0 {name=p3 lab=TFALL}
C {devices/opin.sym} -300 -170 0 0 {name=p4 lab=TRISE}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=TCLAMP}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rtop[25:0]
w=0.5e-6
l=180e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=p6 lab=VSTORE,top[24:0]}
C {devices/lab_pin.sym} 0 30 0 1 {name=p7 lab=top[24:0],TFALL}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=Rhys
w=0.5e-6
l=180e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -30 0 1 {name=p8 lab=TFALL}
C {devices/lab_pin.sym} 200 30 0 1 {name=p9 lab=TRISE}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=Rmid[2:0]
w=0.5e-6
l=180e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -30 0 1 {name=p10 lab=TRISE,mid[1:0]}
C {devices/lab_pin.sym} 400 30 0 1 {name=p11 lab=mid[1:0],TCLAMP}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=Rbot[14:0]
w=0.5e-6
l=180e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -30 0 1 {name=p12 lab=TCLAMP,bot[13:0]}
C {devices/lab_pin.sym} 600 30 0 1 {name=p13 lab=bot[13:0],VSS}
