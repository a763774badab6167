v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* castor_gate.sch   Code line gate, Y = A and not M
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Twice the NMOS width} 170 145 0 0 0.2 0.2 {}
T {Minimum size, one more
load on the CAL line} 200 320 0 0 0.2 0.2 {}
T {Series pair acts as 0.5 um,
so the NAND drives the
output stage as castor_buf's
first stage does} 440 100 0 0 0.2 0.2 {}
T {1 um, as castor_buf's
first-stage PMOS} 390 -230 0 0 0.2 0.2 {}
T {Output stage of castor_buf,
because it drives Gin's
code line} 810 -250 0 0 0.2 0.2 {}
T {Equal rise and fall} 810 210 0 0 0.2 0.2 {}
N 0 290 60 290 {lab=M}
N 60 230 60 290 {lab=M}
N 60 290 60 350 {lab=M}
N 60 230 80 230 {lab=M}
N 60 350 80 350 {lab=M}
N 120 260 120 290 {lab=MB}
N 120 290 120 320 {lab=MB}
N 120 290 180 290 {lab=MB}
N 120 180 120 200 {lab=VDD}
N 120 180 130 180 {lab=VDD}
N 130 180 130 230 {lab=VDD}
N 120 230 130 230 {lab=VDD}
N 120 380 120 400 {lab=VSS}
N 120 350 130 350 {lab=VSS}
N 130 350 130 400 {lab=VSS}
N 0 0 280 0 {lab=A}
N 280 -150 280 0 {lab=A}
N 280 0 280 60 {lab=A}
N 280 -150 320 -150 {lab=A}
N 280 60 320 60 {lab=A}
N 360 -120 360 -40 {lab=YB}
N 360 -40 360 30 {lab=YB}
N 360 -40 560 -40 {lab=YB}
N 560 -120 560 -40 {lab=YB}
N 560 -40 640 -40 {lab=YB}
N 640 -40 640 0 {lab=YB}
N 640 0 680 0 {lab=YB}
N 360 90 360 160 {lab=S1}
N 360 220 360 400 {lab=VSS}
N 360 60 370 60 {lab=VSS}
N 370 60 370 190 {lab=VSS}
N 370 190 370 400 {lab=VSS}
N 360 190 370 190 {lab=VSS}
N 360 -400 360 -180 {lab=VDD}
N 360 -150 370 -150 {lab=VDD}
N 370 -400 370 -150 {lab=VDD}
N 560 -400 560 -180 {lab=VDD}
N 560 -150 570 -150 {lab=VDD}
N 570 -400 570 -150 {lab=VDD}
N 680 -150 680 0 {lab=YB}
N 680 0 680 150 {lab=YB}
N 680 -150 740 -150 {lab=YB}
N 680 150 740 150 {lab=YB}
N 780 -120 780 0 {lab=Y}
N 780 0 780 120 {lab=Y}
N 780 0 940 0 {lab=Y}
N 780 -400 780 -180 {lab=VDD}
N 780 -150 790 -150 {lab=VDD}
N 790 -400 790 -150 {lab=VDD}
N 780 180 780 400 {lab=VSS}
N 780 150 790 150 {lab=VSS}
N 790 150 790 400 {lab=VSS}
N 0 -400 360 -400 {lab=VDD}
N 360 -400 370 -400 {lab=VDD}
N 370 -400 560 -400 {lab=VDD}
N 560 -400 570 -400 {lab=VDD}
N 570 -400 780 -400 {lab=VDD}
N 780 -400 790 -400 {lab=VDD}
N 0 400 120 400 {lab=VSS}
N 120 400 130 400 {lab=VSS}
N 130 400 360 400 {lab=VSS}
N 360 400 370 400 {lab=VSS}
N 370 400 780 400 {lab=VSS}
N 780 400 790 400 {lab=VSS}
C {ipin.sym} 0 290 0 0 {name=p1 lab=M}
C {lab_pin.sym} 180 290 2 0 {name=l1 sig_type=std_logic lab=MB}
C {lab_pin.sym} 120 180 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {ipin.sym} 0 0 0 0 {name=p2 lab=A}
C {lab_pin.sym} 320 190 0 0 {name=l3 sig_type=std_logic lab=MB}
C {lab_pin.sym} 520 -150 0 0 {name=l4 sig_type=std_logic lab=MB}
C {lab_wire.sym} 460 -40 0 0 {name=l5 sig_type=std_logic lab=YB}
C {lab_wire.sym} 360 120 0 1 {name=l6 sig_type=std_logic lab=S1}
C {opin.sym} 940 0 0 0 {name=p3 lab=Y}
C {iopin.sym} 0 -400 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 400 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 230 0 0 {name=MMP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=MMN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -150 0 0 {name=MPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=MNA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 190 0 0 {name=MNB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -150 0 0 {name=MPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -150 0 0 {name=MP2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 150 0 0 {name=MN2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
