v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -100 70 -100 {}
L 4 70 -100 70 100 {}
L 4 70 100 -70 100 {}
L 4 -70 100 -70 -100 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 80 -70 80 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 70 0 90 0 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=VSTORE dir=inout}
B 5 -92.5 77.5 -87.5 82.5 {name=VSS dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VREF dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=TRISE dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=TFALL dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=PBIAS dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=READY dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=PGOOD dir=out}
T {VSTORE} -65 -86 0 0 0.2 0.2 {}
T {VSS} -65 74 0 0 0.2 0.2 {}
T {VREF} -65 -46 0 0 0.2 0.2 {}
T {TRISE} -65 -26 0 0 0.2 0.2 {}
T {TFALL} -65 -6 0 0 0.2 0.2 {}
T {PBIAS} -65 14 0 0 0.2 0.2 {}
T {READY} -65 34 0 0 0.2 0.2 {}
T {PGOOD} 65 -6 0 1 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.2 0.2 {}
