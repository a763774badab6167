v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* castor_squarer.sch   Calibration clock from the filter output
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Enable inverter, twice
the NMOS width} 150 -300 0 0 0.2 0.2 {}
T {Twice the W/L of the two
PMOS it feeds, so little drop} 375 -645 0 0 0.2 0.2 {}
T {Over three times the W/L
of the two NMOS it feeds} 375 -205 0 0 0.2 0.2 {}
T {0.74 um and 0.21 um a finger
at 0.39 um, 2 fingers: the DTA
ratio and length, so the
threshold sits at VCM} 590 -720 0 0 0.2 0.2 {}
T {Holds A low while
EN is low} 600 -110 0 0 0.2 0.2 {}
T {Two restoring stages,
twice the NMOS width} 900 -720 0 0 0.2 0.2 {}
T {NAND latch, set by A3 and
reset by B3, squares OUTP
against OUTN} 1350 -720 0 0 0.2 0.2 {}
T {Drives the pin,
twice the NMOS width} 1740 -720 0 0 0.2 0.2 {}
T {Same sizes as the INP side} 590 80 0 0 0.2 0.2 {}
T {Holds B low while EN is low} 600 690 0 0 0.2 0.2 {}
T {Same sizes as the set half} 1350 80 0 0 0.2 0.2 {}
N 0 -400 480 -400 {lab=INP}
N 480 -550 480 -400 {lab=INP}
N 480 -400 480 -250 {lab=INP}
N 480 -550 520 -550 {lab=INP}
N 480 -250 520 -250 {lab=INP}
N 560 -520 560 -400 {lab=A}
N 560 -400 560 -280 {lab=A}
N 560 -550 570 -550 {lab=VDD}
N 570 -760 570 -550 {lab=VDD}
N 560 -250 570 -250 {lab=VSS}
N 570 -250 570 -40 {lab=VSS}
N 560 -660 560 -580 {lab=HEAD}
N 360 -660 560 -660 {lab=HEAD}
N 560 -220 560 -140 {lab=FOOT}
N 360 -140 560 -140 {lab=FOOT}
N 560 -400 700 -400 {lab=A}
N 700 -400 700 -280 {lab=A}
N 700 -220 700 -40 {lab=VSS}
N 700 -250 710 -250 {lab=VSS}
N 710 -250 710 -40 {lab=VSS}
N 700 -400 800 -400 {lab=A}
N 800 -550 800 -400 {lab=A}
N 800 -400 800 -250 {lab=A}
N 800 -550 840 -550 {lab=A}
N 800 -250 840 -250 {lab=A}
N 880 -520 880 -400 {lab=A2}
N 880 -400 880 -280 {lab=A2}
N 880 -760 880 -580 {lab=VDD}
N 880 -550 890 -550 {lab=VDD}
N 890 -760 890 -550 {lab=VDD}
N 880 -220 880 -40 {lab=VSS}
N 880 -250 890 -250 {lab=VSS}
N 890 -250 890 -40 {lab=VSS}
N 880 -400 1020 -400 {lab=A2}
N 1020 -550 1020 -400 {lab=A2}
N 1020 -400 1020 -250 {lab=A2}
N 1020 -550 1060 -550 {lab=A2}
N 1020 -250 1060 -250 {lab=A2}
N 1100 -520 1100 -400 {lab=A3}
N 1100 -400 1100 -280 {lab=A3}
N 1100 -760 1100 -580 {lab=VDD}
N 1100 -550 1110 -550 {lab=VDD}
N 1110 -760 1110 -550 {lab=VDD}
N 1100 -220 1100 -40 {lab=VSS}
N 1100 -250 1110 -250 {lab=VSS}
N 1110 -250 1110 -40 {lab=VSS}
N 1100 -400 1240 -400 {lab=A3}
N 1240 -550 1240 -400 {lab=A3}
N 1240 -400 1240 -290 {lab=A3}
N 1240 -550 1280 -550 {lab=A3}
N 1240 -290 1280 -290 {lab=A3}
N 1320 -520 1320 -400 {lab=Q}
N 1320 -400 1320 -320 {lab=Q}
N 1320 -400 1520 -400 {lab=Q}
N 1520 -520 1520 -400 {lab=Q}
N 1320 -260 1320 -180 {lab=SQ}
N 1320 -760 1320 -580 {lab=VDD}
N 1320 -550 1330 -550 {lab=VDD}
N 1330 -760 1330 -550 {lab=VDD}
N 1520 -760 1520 -580 {lab=VDD}
N 1520 -550 1530 -550 {lab=VDD}
N 1530 -760 1530 -550 {lab=VDD}
N 1320 -120 1320 -40 {lab=VSS}
N 1320 -290 1330 -290 {lab=VSS}
N 1330 -290 1330 -150 {lab=VSS}
N 1330 -150 1330 -40 {lab=VSS}
N 1320 -150 1330 -150 {lab=VSS}
N 0 -140 60 -140 {lab=EN}
N 60 -190 60 -140 {lab=EN}
N 60 -140 60 -90 {lab=EN}
N 60 -190 80 -190 {lab=EN}
N 60 -90 80 -90 {lab=EN}
N 120 -160 120 -140 {lab=ENB}
N 120 -140 120 -120 {lab=ENB}
N 120 -140 180 -140 {lab=ENB}
N 120 -240 120 -220 {lab=VDD}
N 120 -240 130 -240 {lab=VDD}
N 130 -240 130 -190 {lab=VDD}
N 120 -190 130 -190 {lab=VDD}
N 120 -60 120 -40 {lab=VSS}
N 120 -90 130 -90 {lab=VSS}
N 130 -90 130 -40 {lab=VSS}
N 360 -760 360 -740 {lab=VDD}
N 360 -710 370 -710 {lab=VDD}
N 370 -760 370 -710 {lab=VDD}
N 360 -680 360 -660 {lab=HEAD}
N 360 -140 360 -120 {lab=FOOT}
N 360 -60 360 -40 {lab=VSS}
N 360 -90 370 -90 {lab=VSS}
N 370 -90 370 -40 {lab=VSS}
N 1520 -400 1640 -400 {lab=Q}
N 1640 -550 1640 -400 {lab=Q}
N 1640 -400 1640 -250 {lab=Q}
N 1640 -550 1680 -550 {lab=Q}
N 1640 -250 1680 -250 {lab=Q}
N 1720 -520 1720 -400 {lab=OUT}
N 1720 -400 1720 -280 {lab=OUT}
N 1720 -760 1720 -580 {lab=VDD}
N 1720 -550 1730 -550 {lab=VDD}
N 1730 -760 1730 -550 {lab=VDD}
N 1720 -220 1720 -40 {lab=VSS}
N 1720 -250 1730 -250 {lab=VSS}
N 1730 -250 1730 -40 {lab=VSS}
N 1720 -400 1860 -400 {lab=OUT}
N 0 -760 360 -760 {lab=VDD}
N 360 -760 370 -760 {lab=VDD}
N 370 -760 570 -760 {lab=VDD}
N 570 -760 880 -760 {lab=VDD}
N 880 -760 890 -760 {lab=VDD}
N 890 -760 1100 -760 {lab=VDD}
N 1100 -760 1110 -760 {lab=VDD}
N 1110 -760 1320 -760 {lab=VDD}
N 1320 -760 1330 -760 {lab=VDD}
N 1330 -760 1520 -760 {lab=VDD}
N 1520 -760 1530 -760 {lab=VDD}
N 1530 -760 1720 -760 {lab=VDD}
N 1720 -760 1730 -760 {lab=VDD}
N 0 -40 120 -40 {lab=VSS}
N 120 -40 130 -40 {lab=VSS}
N 130 -40 360 -40 {lab=VSS}
N 360 -40 370 -40 {lab=VSS}
N 370 -40 570 -40 {lab=VSS}
N 570 -40 700 -40 {lab=VSS}
N 700 -40 710 -40 {lab=VSS}
N 710 -40 880 -40 {lab=VSS}
N 880 -40 890 -40 {lab=VSS}
N 890 -40 1100 -40 {lab=VSS}
N 1100 -40 1110 -40 {lab=VSS}
N 1110 -40 1320 -40 {lab=VSS}
N 1320 -40 1330 -40 {lab=VSS}
N 1330 -40 1720 -40 {lab=VSS}
N 1720 -40 1730 -40 {lab=VSS}
N 0 400 480 400 {lab=INN}
N 480 250 480 400 {lab=INN}
N 480 400 480 550 {lab=INN}
N 480 250 520 250 {lab=INN}
N 480 550 520 550 {lab=INN}
N 560 280 560 400 {lab=B}
N 560 400 560 520 {lab=B}
N 560 250 570 250 {lab=VDD}
N 570 40 570 250 {lab=VDD}
N 560 550 570 550 {lab=VSS}
N 570 550 570 760 {lab=VSS}
N 560 140 560 220 {lab=HEAD}
N 560 580 560 660 {lab=FOOT}
N 560 400 700 400 {lab=B}
N 700 400 700 520 {lab=B}
N 700 580 700 760 {lab=VSS}
N 700 550 710 550 {lab=VSS}
N 710 550 710 760 {lab=VSS}
N 700 400 800 400 {lab=B}
N 800 250 800 400 {lab=B}
N 800 400 800 550 {lab=B}
N 800 250 840 250 {lab=B}
N 800 550 840 550 {lab=B}
N 880 280 880 400 {lab=B2}
N 880 400 880 520 {lab=B2}
N 880 40 880 220 {lab=VDD}
N 880 250 890 250 {lab=VDD}
N 890 40 890 250 {lab=VDD}
N 880 580 880 760 {lab=VSS}
N 880 550 890 550 {lab=VSS}
N 890 550 890 760 {lab=VSS}
N 880 400 1020 400 {lab=B2}
N 1020 250 1020 400 {lab=B2}
N 1020 400 1020 550 {lab=B2}
N 1020 250 1060 250 {lab=B2}
N 1020 550 1060 550 {lab=B2}
N 1100 280 1100 400 {lab=B3}
N 1100 400 1100 520 {lab=B3}
N 1100 40 1100 220 {lab=VDD}
N 1100 250 1110 250 {lab=VDD}
N 1110 40 1110 250 {lab=VDD}
N 1100 580 1100 760 {lab=VSS}
N 1100 550 1110 550 {lab=VSS}
N 1110 550 1110 760 {lab=VSS}
N 1100 400 1240 400 {lab=B3}
N 1240 250 1240 400 {lab=B3}
N 1240 400 1240 510 {lab=B3}
N 1240 250 1280 250 {lab=B3}
N 1240 510 1280 510 {lab=B3}
N 1320 280 1320 400 {lab=QB}
N 1320 400 1320 480 {lab=QB}
N 1320 400 1520 400 {lab=QB}
N 1520 280 1520 400 {lab=QB}
N 1320 540 1320 620 {lab=SR}
N 1320 40 1320 220 {lab=VDD}
N 1320 250 1330 250 {lab=VDD}
N 1330 40 1330 250 {lab=VDD}
N 1520 40 1520 220 {lab=VDD}
N 1520 250 1530 250 {lab=VDD}
N 1530 40 1530 250 {lab=VDD}
N 1320 680 1320 760 {lab=VSS}
N 1320 510 1330 510 {lab=VSS}
N 1330 510 1330 650 {lab=VSS}
N 1330 650 1330 760 {lab=VSS}
N 1320 650 1330 650 {lab=VSS}
N 0 40 570 40 {lab=VDD}
N 570 40 880 40 {lab=VDD}
N 880 40 890 40 {lab=VDD}
N 890 40 1100 40 {lab=VDD}
N 1100 40 1110 40 {lab=VDD}
N 1110 40 1320 40 {lab=VDD}
N 1320 40 1330 40 {lab=VDD}
N 1330 40 1520 40 {lab=VDD}
N 1520 40 1530 40 {lab=VDD}
N 0 760 570 760 {lab=VSS}
N 570 760 700 760 {lab=VSS}
N 700 760 710 760 {lab=VSS}
N 710 760 880 760 {lab=VSS}
N 880 760 890 760 {lab=VSS}
N 890 760 1100 760 {lab=VSS}
N 1100 760 1110 760 {lab=VSS}
N 1110 760 1320 760 {lab=VSS}
N 1320 760 1330 760 {lab=VSS}
N 1330 760 1530 760 {lab=VSS}
C {lab_wire.sym} 460 -660 0 0 {name=l1 sig_type=std_logic lab=HEAD}
C {lab_wire.sym} 460 -140 0 0 {name=l2 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 660 -250 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 630 -400 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_wire.sym} 950 -400 0 0 {name=l5 sig_type=std_logic lab=A2}
C {lab_wire.sym} 1170 -400 0 0 {name=l6 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1480 -550 0 0 {name=l7 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1280 -150 0 0 {name=l8 sig_type=std_logic lab=QB}
C {lab_wire.sym} 1420 -400 0 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_wire.sym} 1320 -230 0 1 {name=l10 sig_type=std_logic lab=SQ}
C {ipin.sym} 0 -140 0 0 {name=p1 lab=EN}
C {lab_pin.sym} 180 -140 2 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 120 -240 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -710 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 -90 0 0 {name=l14 sig_type=std_logic lab=EN}
C {opin.sym} 1860 -400 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 -760 0 1 {name=p3 lab=VDD}
C {iopin.sym} 0 -40 0 1 {name=p4 lab=VSS}
C {ipin.sym} 0 -400 0 0 {name=p5 lab=INP}
C {lab_pin.sym} 560 140 0 0 {name=l15 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 560 660 0 0 {name=l16 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 660 550 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 630 400 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_wire.sym} 950 400 0 0 {name=l19 sig_type=std_logic lab=B2}
C {lab_wire.sym} 1170 400 0 0 {name=l20 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1480 250 0 0 {name=l21 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1280 650 0 0 {name=l22 sig_type=std_logic lab=Q}
C {lab_wire.sym} 1420 400 0 0 {name=l23 sig_type=std_logic lab=QB}
C {lab_wire.sym} 1320 570 0 1 {name=l24 sig_type=std_logic lab=SR}
C {ipin.sym} 0 400 0 0 {name=p6 lab=INN}
C {lab_pin.sym} 0 40 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 760 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -550 0 0 {name=MAP
l=0.39u
w=1.48u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -250 0 0 {name=MAN
l=0.39u
w=0.42u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -250 0 0 {name=MAK
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -550 0 0 {name=MA2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -250 0 0 {name=MA2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -550 0 0 {name=MA3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -250 0 0 {name=MA3N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -550 0 0 {name=MQPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -550 0 0 {name=MQPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -290 0 0 {name=MQNA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=MQNB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -190 0 0 {name=MEP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -90 0 0 {name=MEN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -710 0 0 {name=MHP
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -90 0 0 {name=MFN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -550 0 0 {name=MOP
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -250 0 0 {name=MON
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 250 0 0 {name=MBP
l=0.39u
w=1.48u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 550 0 0 {name=MBN
l=0.39u
w=0.42u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 550 0 0 {name=MBK
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 250 0 0 {name=MB2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 550 0 0 {name=MB2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 250 0 0 {name=MB3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 550 0 0 {name=MB3N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 250 0 0 {name=MRPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=MRPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 510 0 0 {name=MRNA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 650 0 0 {name=MRNB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
