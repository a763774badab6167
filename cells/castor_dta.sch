v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* castor_dta.sch   Quantum-transconductance DTA cell
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Twice the NMOS width
for equal edges} 210 205 0 0 0.2 0.2 {}
T {Light load, ENB drives only
switch gates and a dummy} 210 326 0 0 0.2 0.2 {}
T {Inverted while ENB is high,
depleted while it is low} 375 -92 0 0 0.2 0.2 {}
T {wdn and wdp keep the input C
equal on and off, tt to ff.
Each cell sets its own} 375 62 0 0 0.2 0.2 {}
T {Same sizes as the
switch to GN} 545 -215 0 1 0.2 0.2 {}
T {wt 0.9 um a finger. Narrower
gates spread the code steps,
and 0.3 um gave 434 uVrms
of noise at ss_cold} 545 190 0 1 0.2 0.2 {}
T {Same sizes as the
switch to GN} 760 -112 0 0 0.2 0.2 {}
T {PMOS half keeps Ron
flat at mid-rail} 760 85 0 0 0.2 0.2 {}
T {Minimum size, holds
GP at VDD while off} 895 -252 0 0 0.2 0.2 {}
T {Minimum size, holds GN at
VSS while off, no DC load} 895 225 0 0 0.2 0.2 {}
T {wp = 3.5 wn puts
the trip point
near VDD/2} 1095 -162 0 0 0.2 0.2 {}
T {nf unit fingers, g0
each. wn from the integ
bench, lu 0.39 um from
the drawn core's
cutoff window} 1095 112 0 0 0.2 0.2 {}
N 0 -400 370 -400 {lab=VDD}
N 370 -400 550 -400 {lab=VDD}
N 550 -400 880 -400 {lab=VDD}
N 880 -400 890 -400 {lab=VDD}
N 890 -400 1080 -400 {lab=VDD}
N 1080 -400 1090 -400 {lab=VDD}
N 0 400 120 400 {lab=VSS}
N 120 400 130 400 {lab=VSS}
N 130 400 370 400 {lab=VSS}
N 370 400 550 400 {lab=VSS}
N 550 400 880 400 {lab=VSS}
N 880 400 890 400 {lab=VSS}
N 890 400 1080 400 {lab=VSS}
N 1080 400 1090 400 {lab=VSS}
N 0 0 280 0 {lab=IN}
N 280 0 560 0 {lab=IN}
N 280 -130 280 0 {lab=IN}
N 280 0 280 130 {lab=IN}
N 280 -130 320 -130 {lab=IN}
N 280 130 320 130 {lab=IN}
N 560 -100 560 0 {lab=IN}
N 560 0 560 100 {lab=IN}
N 560 -120 560 -100 {lab=IN}
N 740 -120 740 -100 {lab=IN}
N 560 -100 740 -100 {lab=IN}
N 560 100 560 120 {lab=IN}
N 740 100 740 120 {lab=IN}
N 560 100 740 100 {lab=IN}
N 0 290 60 290 {lab=EN}
N 60 230 60 290 {lab=EN}
N 60 290 60 350 {lab=EN}
N 60 230 80 230 {lab=EN}
N 60 350 80 350 {lab=EN}
N 120 260 120 290 {lab=ENB}
N 120 290 120 320 {lab=ENB}
N 120 290 180 290 {lab=ENB}
N 120 180 120 200 {lab=VDD}
N 120 180 130 180 {lab=VDD}
N 120 230 130 230 {lab=VDD}
N 130 180 130 230 {lab=VDD}
N 120 380 120 400 {lab=VSS}
N 120 350 130 350 {lab=VSS}
N 130 350 130 400 {lab=VSS}
N 360 -180 360 -160 {lab=ENB}
N 360 -100 360 -80 {lab=ENB}
N 360 -130 370 -130 {lab=VDD}
N 370 -400 370 -130 {lab=VDD}
N 360 80 360 100 {lab=EN}
N 360 160 360 180 {lab=EN}
N 360 130 370 130 {lab=VSS}
N 370 130 370 400 {lab=VSS}
N 560 -200 560 -180 {lab=GP}
N 740 -200 740 -180 {lab=GP}
N 560 -200 740 -200 {lab=GP}
N 740 -200 880 -200 {lab=GP}
N 880 -200 1040 -200 {lab=GP}
N 550 -150 560 -150 {lab=VDD}
N 550 -400 550 -150 {lab=VDD}
N 740 -150 750 -150 {lab=VSS}
N 750 -150 750 -60 {lab=VSS}
N 750 -60 780 -60 {lab=VSS}
N 560 180 560 200 {lab=GN}
N 740 180 740 200 {lab=GN}
N 560 200 740 200 {lab=GN}
N 740 200 880 200 {lab=GN}
N 880 200 1040 200 {lab=GN}
N 550 150 560 150 {lab=VSS}
N 550 150 550 400 {lab=VSS}
N 740 150 750 150 {lab=VDD}
N 750 60 750 150 {lab=VDD}
N 750 60 780 60 {lab=VDD}
N 880 -400 880 -320 {lab=VDD}
N 880 -260 880 -200 {lab=GP}
N 880 -290 890 -290 {lab=VDD}
N 890 -400 890 -290 {lab=VDD}
N 880 200 880 260 {lab=GN}
N 880 320 880 400 {lab=VSS}
N 880 290 890 290 {lab=VSS}
N 890 290 890 400 {lab=VSS}
N 1080 -400 1080 -230 {lab=VDD}
N 1080 -200 1090 -200 {lab=VDD}
N 1090 -400 1090 -200 {lab=VDD}
N 1080 230 1080 400 {lab=VSS}
N 1080 200 1090 200 {lab=VSS}
N 1090 200 1090 400 {lab=VSS}
N 1080 -170 1080 0 {lab=OUT}
N 1080 0 1080 170 {lab=OUT}
N 1080 0 1180 0 {lab=OUT}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {ipin.sym} 0 290 0 0 {name=p2 lab=EN}
C {opin.sym} 1180 0 0 0 {name=p3 lab=OUT}
C {iopin.sym} 0 -400 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 400 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=MN
l=lu
w="'nf*ws*wn'"
ng=nf
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -200 0 0 {name=MP
l=lu
w="'nf*ws*wp'"
ng=nf
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 150 0 1 {name=MTNN
l=0.13u
w="'nf*ws*wt'"
ng=nf
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 150 2 1 {name=MTNP
l=0.13u
w="'nf*ws*wt'"
ng=nf
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -150 2 1 {name=MTPN
l=0.13u
w="'nf*ws*wt'"
ng=nf
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -150 0 1 {name=MTPP
l=0.13u
w="'nf*ws*wt'"
ng=nf
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 290 0 0 {name=MKN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -290 0 0 {name=MKP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 130 0 0 {name=MDN
l=lu
w="'nf*ws*wdn'"
ng=nf
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -130 0 0 {name=MDP
l=lu
w="'nf*ws*wdp'"
ng=nf
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=MEN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 230 0 0 {name=MEP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 180 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 290 2 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 360 -180 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 360 -80 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 360 80 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 360 180 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 600 -150 0 1 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 700 -150 0 0 {name=l8 sig_type=std_logic lab=EN}
C {lab_pin.sym} 600 150 0 1 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 700 150 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 780 -60 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 60 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -290 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 840 290 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 820 -200 0 0 {name=l15 sig_type=std_logic lab=GP}
C {lab_wire.sym} 820 200 0 0 {name=l16 sig_type=std_logic lab=GN}
