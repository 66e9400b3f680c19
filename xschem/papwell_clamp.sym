v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 0 -25 0 25 {}
L 4 -15 5 15 5 {}
L 4 -15 5 0 -15 {}
L 4 15 5 0 -15 {}
L 4 -15 -15 15 -15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VDD} 5 -37 0 0 0.15 0.15 {}
T {VSS} 5 25 0 0 0.15 0.15 {}
T {@symname} -35 -55 0 0 0.2 0.2 {}
T {@name} 45 -5 0 0 0.2 0.2 {}
