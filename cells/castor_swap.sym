v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* castor_swap.sym   Symbol of the GD input swap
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
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=AP dir=inout}
T {AP} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=AN dir=inout}
T {AN} -75 34 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=BP dir=inout}
T {BP} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=BN dir=inout}
T {BN} 75 34 0 1 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=S dir=in}
T {S} -75 74 0 0 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VDD dir=inout}
T {VDD} 75 74 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout}
T {VSS} 75 114 0 1 0.2 0.2 {}
T {@symname} 0 145 0 0 0.25 0.25 {hcenter=true}
