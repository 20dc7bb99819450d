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
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSTORE dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=TFALL dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=TRISE dir=out}
B 5 77.5 37.5 82.5 42.5 {name=TCLAMP dir=out}
T {VSTORE} -55 -46 0 0 0.2 0.2 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
T {TFALL} 55 -46 0 1 0.2 0.2 {}
T {TRISE} 55 -6 0 1 0.2 0.2 {}
T {TCLAMP} 55 34 0 1 0.2 0.2 {}
T {@symname} -30 -80 0 0 0.25 0.25 {}
T {@name} -30 65 0 0 0.2 0.2 {}
