v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Symbol of ex_single with its pins in the wrong order, for the port order test.} -60 -60 0 0 0.2 0.2 {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=A dir=inout}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
T {B} -35 -5 0 0 0.2 0.2 {}
T {A} 35 -5 0 1 0.2 0.2 {}
