v {xschem version=3.4.6 file_version=1.2
* ============================================================================
* castor_dta.sym   Symbol of the quantum-transconductance DTA cell
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname nf=@nf ws=@ws lu=@lu wn=@wn wp=@wp wt=@wt wdn=@wdn wdp=@wdp"
template="name=x1 nf=1 ws=1 lu=0.39u wn=0.21u wp=0.74u wt=0.9u wdn=0.95u wdp=0.95u"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
T {IN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
T {EN} -75 34 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {OUT} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
T {VDD} 75 34 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
T {VSS} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {hcenter=true}
