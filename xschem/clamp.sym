v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 60 -80 80 -80 {}
L 4 -80 80 -60 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 20 -60 20 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VSTORE dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=VSHUNT dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VREF dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=TCLAMP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=PBIAS dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=READY dir=in}
T {VSTORE} -55 -86 0 0 0.2 0.2 {}
T {VSHUNT} 55 -86 0 1 0.2 0.2 {}
T {VSS} -55 74 0 0 0.2 0.2 {}
T {VREF} -55 -46 0 0 0.2 0.2 {}
T {TCLAMP} -55 -16 0 0 0.2 0.2 {}
T {PBIAS} -55 14 0 0 0.2 0.2 {}
T {READY} -55 44 0 0 0.2 0.2 {}
T {@symname} -30 -120 0 0 0.25 0.25 {}
T {@name} -30 105 0 0 0.2 0.2 {}
