v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* castor_gate.sym   Symbol of the code line gate
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname "
template="name=x1 "
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 100 -80 100 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
T {A} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=M dir=in}
T {M} -75 34 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out}
T {Y} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
T {VDD} 75 34 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
T {VSS} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 105 0 0 0.25 0.25 {hcenter=true}
