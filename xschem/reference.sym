v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -110 70 -110 {}
L 4 70 -110 70 110 {}
L 4 70 110 -70 110 {}
L 4 -70 110 -70 -110 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 0 -70 0 {}
L 4 -90 40 -70 40 {}
L 4 -90 80 -70 80 {}
L 4 70 -40 90 -40 {}
L 4 70 0 90 0 {}
L 4 70 40 90 40 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=VSTORE dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VSS dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=TRIM2 dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=TRIM1 dir=in}
B 5 -92.5 77.5 -87.5 82.5 {name=TRIM0 dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=VREF dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=PBIAS dir=out}
B 5 87.5 37.5 92.5 42.5 {name=READY dir=out}
T {VSTORE} -65 -86 0 0 0.2 0.2 {}
T {VSS} -65 -46 0 0 0.2 0.2 {}
T {TRIM2} -65 -6 0 0 0.2 0.2 {}
T {TRIM1} -65 34 0 0 0.2 0.2 {}
T {TRIM0} -65 74 0 0 0.2 0.2 {}
T {VREF} 65 -46 0 1 0.2 0.2 {}
T {PBIAS} 65 -6 0 1 0.2 0.2 {}
T {READY} 65 34 0 1 0.2 0.2 {}
T {@symname} -30 -130 0 0 0.25 0.25 {}
T {@name} -30 115 0 0 0.2 0.2 {}
