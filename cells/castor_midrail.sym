v {xschem version=3.4.6 file_version=1.2
* ============================================================================
* castor_midrail.sym   Symbol of the mid-rail generator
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
P 4 5 -80 -20 80 -20 80 280 -80 280 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=MID_EN dir=in}
T {MID_EN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PRE dir=in}
T {PRE} -75 34 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCM dir=inout}
T {VCM} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=XP dir=inout}
T {XP} 75 34 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=XN dir=inout}
T {XN} 75 74 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=YP dir=inout}
T {YP} 75 114 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=YN dir=inout}
T {YN} 75 154 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=VDD dir=inout}
T {VDD} 75 194 0 1 0.2 0.2 {}
L 4 80 240 100 240 {}
B 5 97.5 237.5 102.5 242.5 {name=VSS dir=inout}
T {VSS} 75 234 0 1 0.2 0.2 {}
T {@symname} 0 285 0 0 0.25 0.25 {hcenter=true}
