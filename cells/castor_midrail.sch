v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* castor_midrail.sch   Mid-rail generator and precharge switches
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Twice the NMOS width} 175 -292 0 0 0.2 0.2 {}
T {Enable inverter} 175 -190 0 0 0.2 0.2 {}
T {Twice the NMOS width} 175 168 0 0 0.2 0.2 {}
T {Precharge inverter,
drives four PMOS
switches and MHC} 175 285 0 0 0.2 0.2 {}
T {Under 10 mV drop
at 0.4 mA} 435 -292 0 0 0.2 0.2 {}
T {Same unit ratio, so
VCM tracks the trip
point of the cells} 435 -132 0 0 0.2 0.2 {}
T {80 DTA units, 0.4 mA
and 5 mS at tt. 50
units took 21 ns to
settle at ss_cold} 435 85 0 0 0.2 0.2 {}
T {Under 10 mV drop
at 0.4 mA} 435 262 0 0 0.2 0.2 {}
T {Ron about 1 kohm at
ss_hot, 0.9 pF settles
in 1 ns. PMOS half
of equal width} 975 -312 0 0 0.2 0.2 {}
T {Same sizes as the
XP switch} 975 -112 0 0 0.2 0.2 {}
T {Same sizes as the
XP switch} 975 88 0 0 0.2 0.2 {}
T {Same sizes as the
XP switch} 975 288 0 0 0.2 0.2 {}
T {Half of MHP. Gate
PREB, so the boost
runs only while PRE
is high} 1180 -300 0 0 0.2 0.2 {}
T {Half of MP, same
ratio as MN, so
VCM holds} 1180 -140 0 0 0.2 0.2 {}
T {Half of MN. 40 more
units while X and Y
precharge, for the
load added on Y} 1180 80 0 0 0.2 0.2 {}
T {Half of MFN, gate PRE} 1180 262 0 0 0.2 0.2 {}
N 0 -440 160 -440 {lab=VDD}
N 160 -440 170 -440 {lab=VDD}
N 170 -440 420 -440 {lab=VDD}
N 420 -440 430 -440 {lab=VDD}
N 0 440 160 440 {lab=VSS}
N 160 440 170 440 {lab=VSS}
N 170 440 420 440 {lab=VSS}
N 420 440 430 440 {lab=VSS}
N 0 -230 100 -230 {lab=MID_EN}
N 100 -330 100 -230 {lab=MID_EN}
N 100 -230 100 -130 {lab=MID_EN}
N 100 -330 120 -330 {lab=MID_EN}
N 100 -130 120 -130 {lab=MID_EN}
N 160 -440 160 -360 {lab=VDD}
N 160 -330 170 -330 {lab=VDD}
N 170 -440 170 -330 {lab=VDD}
N 160 -100 160 -80 {lab=VSS}
N 160 -130 170 -130 {lab=VSS}
N 170 -130 170 -80 {lab=VSS}
N 160 -80 170 -80 {lab=VSS}
N 160 -300 160 -230 {lab=MID_ENB}
N 160 -230 160 -160 {lab=MID_ENB}
N 160 -230 300 -230 {lab=MID_ENB}
N 300 -330 300 -230 {lab=MID_ENB}
N 300 -330 380 -330 {lab=MID_ENB}
N 0 250 100 250 {lab=PRE}
N 100 130 100 250 {lab=PRE}
N 100 250 100 370 {lab=PRE}
N 100 130 120 130 {lab=PRE}
N 100 370 120 370 {lab=PRE}
N 160 80 160 100 {lab=VDD}
N 160 130 170 130 {lab=VDD}
N 170 80 170 130 {lab=VDD}
N 160 80 170 80 {lab=VDD}
N 160 400 160 440 {lab=VSS}
N 160 370 170 370 {lab=VSS}
N 170 370 170 440 {lab=VSS}
N 160 160 160 250 {lab=PREB}
N 160 250 160 340 {lab=PREB}
N 160 250 220 250 {lab=PREB}
N 420 -440 420 -360 {lab=VDD}
N 420 -330 430 -330 {lab=VDD}
N 430 -440 430 -330 {lab=VDD}
N 420 -170 430 -170 {lab=VDD}
N 430 -230 430 -170 {lab=VDD}
N 430 -230 450 -230 {lab=VDD}
N 420 -300 420 -200 {lab=HEAD}
N 420 -140 420 -100 {lab=VCM}
N 420 -100 420 0 {lab=VCM}
N 420 0 420 100 {lab=VCM}
N 420 100 420 140 {lab=VCM}
N 360 -170 380 -170 {lab=VCM}
N 360 -170 360 -100 {lab=VCM}
N 360 -100 420 -100 {lab=VCM}
N 360 170 380 170 {lab=VCM}
N 360 100 360 170 {lab=VCM}
N 360 100 420 100 {lab=VCM}
N 420 200 420 300 {lab=FOOT}
N 420 170 430 170 {lab=VSS}
N 430 170 430 230 {lab=VSS}
N 430 230 450 230 {lab=VSS}
N 420 330 430 330 {lab=VSS}
N 430 330 430 440 {lab=VSS}
N 420 360 420 440 {lab=VSS}
N 420 0 560 0 {lab=VCM}
N 560 0 1100 0 {lab=VCM}
N 560 -250 560 -50 {lab=VCM}
N 560 -50 560 0 {lab=VCM}
N 560 0 560 150 {lab=VCM}
N 560 150 560 350 {lab=VCM}
N 680 -350 680 -330 {lab=XP}
N 880 -350 880 -330 {lab=XP}
N 680 -350 880 -350 {lab=XP}
N 880 -350 1100 -350 {lab=XP}
N 680 -270 680 -250 {lab=VCM}
N 880 -270 880 -250 {lab=VCM}
N 680 -250 880 -250 {lab=VCM}
N 560 -250 680 -250 {lab=VCM}
N 670 -300 680 -300 {lab=VSS}
N 670 -370 670 -300 {lab=VSS}
N 650 -370 670 -370 {lab=VSS}
N 880 -300 890 -300 {lab=VDD}
N 890 -300 890 -230 {lab=VDD}
N 890 -230 910 -230 {lab=VDD}
N 680 -150 680 -130 {lab=XN}
N 880 -150 880 -130 {lab=XN}
N 680 -150 880 -150 {lab=XN}
N 880 -150 1100 -150 {lab=XN}
N 680 -70 680 -50 {lab=VCM}
N 880 -70 880 -50 {lab=VCM}
N 680 -50 880 -50 {lab=VCM}
N 560 -50 680 -50 {lab=VCM}
N 670 -100 680 -100 {lab=VSS}
N 670 -170 670 -100 {lab=VSS}
N 650 -170 670 -170 {lab=VSS}
N 880 -100 890 -100 {lab=VDD}
N 890 -100 890 -30 {lab=VDD}
N 890 -30 910 -30 {lab=VDD}
N 680 50 680 70 {lab=YP}
N 880 50 880 70 {lab=YP}
N 680 50 880 50 {lab=YP}
N 880 50 1100 50 {lab=YP}
N 680 130 680 150 {lab=VCM}
N 880 130 880 150 {lab=VCM}
N 680 150 880 150 {lab=VCM}
N 560 150 680 150 {lab=VCM}
N 670 100 680 100 {lab=VSS}
N 670 30 670 100 {lab=VSS}
N 650 30 670 30 {lab=VSS}
N 880 100 890 100 {lab=VDD}
N 890 100 890 170 {lab=VDD}
N 890 170 910 170 {lab=VDD}
N 680 250 680 270 {lab=YN}
N 880 250 880 270 {lab=YN}
N 680 250 880 250 {lab=YN}
N 880 250 1100 250 {lab=YN}
N 680 330 680 350 {lab=VCM}
N 880 330 880 350 {lab=VCM}
N 680 350 880 350 {lab=VCM}
N 560 350 680 350 {lab=VCM}
N 670 300 680 300 {lab=VSS}
N 670 230 670 300 {lab=VSS}
N 650 230 670 230 {lab=VSS}
N 880 300 890 300 {lab=VDD}
N 890 300 890 370 {lab=VDD}
N 890 370 910 370 {lab=VDD}
N 1420 -440 1420 -360 {lab=VDD}
N 1420 -330 1430 -330 {lab=VDD}
N 1430 -440 1430 -330 {lab=VDD}
N 1420 -440 1430 -440 {lab=VDD}
N 1420 -300 1420 -200 {lab=HEAD2}
N 1420 -170 1430 -170 {lab=VDD}
N 1430 -230 1430 -170 {lab=VDD}
N 1430 -230 1450 -230 {lab=VDD}
N 1420 -140 1420 -100 {lab=VCM}
N 1420 -100 1420 0 {lab=VCM}
N 1420 0 1420 100 {lab=VCM}
N 1420 100 1420 140 {lab=VCM}
N 1360 -170 1380 -170 {lab=VCM}
N 1360 -170 1360 -100 {lab=VCM}
N 1360 -100 1420 -100 {lab=VCM}
N 1360 170 1380 170 {lab=VCM}
N 1360 100 1360 170 {lab=VCM}
N 1360 100 1420 100 {lab=VCM}
N 1300 0 1420 0 {lab=VCM}
N 1420 200 1420 300 {lab=FOOT2}
N 1420 170 1430 170 {lab=VSS}
N 1430 170 1430 230 {lab=VSS}
N 1430 230 1450 230 {lab=VSS}
N 1420 330 1430 330 {lab=VSS}
N 1430 330 1430 440 {lab=VSS}
N 1420 360 1420 440 {lab=VSS}
N 1420 440 1430 440 {lab=VSS}
C {ipin.sym} 0 -230 0 0 {name=p1 lab=MID_EN}
C {ipin.sym} 0 250 0 0 {name=p2 lab=PRE}
C {iopin.sym} 1100 0 0 0 {name=p3 lab=VCM}
C {iopin.sym} 1100 -350 0 0 {name=p4 lab=XP}
C {iopin.sym} 1100 -150 0 0 {name=p5 lab=XN}
C {iopin.sym} 1100 50 0 0 {name=p6 lab=YP}
C {iopin.sym} 1100 250 0 0 {name=p7 lab=YN}
C {iopin.sym} 0 -440 0 1 {name=p8 lab=VDD}
C {iopin.sym} 0 440 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 170 0 0 {name=MN
l=0.5u
w=16.8u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -170 0 0 {name=MP
l=0.5u
w=59.2u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -330 0 0 {name=MHP
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 330 0 0 {name=MFN
l=0.13u
w=14u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -170 0 0 {name=MPC
l=0.5u
w=29.6u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 170 0 0 {name=MNC
l=0.5u
w=8.4u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -330 0 0 {name=MHC
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 330 0 0 {name=MFC
l=0.13u
w=7u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -130 0 0 {name=MIN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -330 0 0 {name=MIP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 1 {name=MXPN
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -300 2 1 {name=MXPP
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 1 {name=MXNN
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -100 2 1 {name=MXNP
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 1 {name=MYPN
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 100 2 1 {name=MYPP
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 1 {name=MYNN
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 300 2 1 {name=MYNP
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 370 0 0 {name=MPN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 130 0 0 {name=MPP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 160 -80 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 80 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 250 2 0 {name=l3 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 380 330 0 0 {name=l4 sig_type=std_logic lab=MID_EN}
C {lab_wire.sym} 260 -230 0 0 {name=l5 sig_type=std_logic lab=MID_ENB}
C {lab_wire.sym} 420 -250 0 0 {name=l6 sig_type=std_logic lab=HEAD}
C {lab_wire.sym} 420 250 0 0 {name=l7 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 450 -230 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 230 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 -370 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 -230 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -300 0 1 {name=l10 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 840 -300 0 0 {name=l11 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 650 -170 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 -30 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -100 0 1 {name=l14 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 840 -100 0 0 {name=l15 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 650 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 170 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 100 0 1 {name=l18 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 840 100 0 0 {name=l19 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 650 230 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 370 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 300 0 1 {name=l22 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 840 300 0 0 {name=l23 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1420 -440 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -330 0 0 {name=l27 sig_type=std_logic lab=PREB}
C {lab_wire.sym} 1420 -250 0 0 {name=l28 sig_type=std_logic lab=HEAD2}
C {lab_pin.sym} 1450 -230 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l30 sig_type=std_logic lab=VCM}
C {lab_wire.sym} 1420 250 0 0 {name=l31 sig_type=std_logic lab=FOOT2}
C {lab_pin.sym} 1450 230 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 330 0 0 {name=l33 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1420 440 0 0 {name=l34 sig_type=std_logic lab=VSS}
