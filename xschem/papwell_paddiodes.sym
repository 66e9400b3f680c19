v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PAD dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {PAD} -55 -5 0 0 0.15 0.15 {}
T {VDD} 5 -37 0 0 0.15 0.15 {}
T {VSS} 5 25 0 0 0.15 0.15 {}
T {@symname} -55 -25 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
