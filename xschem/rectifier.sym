v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=RFP dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=RFN dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=VSTORE dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {RFP} -55 -46 0 0 0.2 0.2 {}
T {RFN} -55 -6 0 0 0.2 0.2 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
T {VSTORE} 55 -46 0 1 0.2 0.2 {}
T {@symname} -30 -80 0 0 0.25 0.25 {}
T {@name} -30 65 0 0 0.2 0.2 {}
