v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* castor_squarer.sym   Symbol of the calibration clock squarer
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
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
T {INP} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
T {INN} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=EN dir=in}
T {EN} -75 74 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {OUT} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
T {VDD} 75 34 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
T {VSS} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 105 0 0 0.25 0.25 {hcenter=true}
