v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* castor_buf.sch   Digital input buffer of the macro
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Twice the NMOS width
for a mid-rail threshold} 250 -180 0 0 0.2 0.2 {}
T {Small first stage keeps
the pin load light} 250 140 0 0 0.2 0.2 {}
T {Equal rise and fall
into about 0.2 pF} 550 -180 0 0 0.2 0.2 {}
T {Drives the twelve cells
of one code bit} 550 140 0 0 0.2 0.2 {}
N 0 -200 220 -200 {lab=VDD}
N 220 -200 230 -200 {lab=VDD}
N 230 -200 520 -200 {lab=VDD}
N 520 -200 530 -200 {lab=VDD}
N 0 200 220 200 {lab=VSS}
N 220 200 230 200 {lab=VSS}
N 230 200 520 200 {lab=VSS}
N 520 200 530 200 {lab=VSS}
N 0 0 140 0 {lab=A}
N 140 -80 140 0 {lab=A}
N 140 0 140 80 {lab=A}
N 140 -80 180 -80 {lab=A}
N 140 80 180 80 {lab=A}
N 220 -200 220 -110 {lab=VDD}
N 220 -80 230 -80 {lab=VDD}
N 230 -200 230 -80 {lab=VDD}
N 220 110 220 200 {lab=VSS}
N 220 80 230 80 {lab=VSS}
N 230 80 230 200 {lab=VSS}
N 220 -50 220 0 {lab=AB}
N 220 0 220 50 {lab=AB}
N 220 0 440 0 {lab=AB}
N 440 -80 440 0 {lab=AB}
N 440 0 440 80 {lab=AB}
N 440 -80 480 -80 {lab=AB}
N 440 80 480 80 {lab=AB}
N 520 -200 520 -110 {lab=VDD}
N 520 -80 530 -80 {lab=VDD}
N 530 -200 530 -80 {lab=VDD}
N 520 110 520 200 {lab=VSS}
N 520 80 530 80 {lab=VSS}
N 530 80 530 200 {lab=VSS}
N 520 -50 520 0 {lab=Y}
N 520 0 520 50 {lab=Y}
N 520 0 700 0 {lab=Y}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {opin.sym} 700 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 0 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} 0 200 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=MN2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=MP2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_wire.sym} 360 0 0 0 {name=l1 sig_type=std_logic lab=AB}
