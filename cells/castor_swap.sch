v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* castor_swap.sch   GD mode input swap, crossed while S is high
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Twice the NMOS width} 200 196 0 0 0.2 0.2 {}
T {Minimum size, SB drives
four switch gates} 200 320 0 0 0.2 0.2 {}
T {6 um NMOS and 12 um PMOS at 0.13 um,
about 150 ohm. With GD's mode input
of 0.3 pF that is 46 ps, a small lag
on the damping path, whose real part
sets Q} 360 280 0 0 0.2 0.2 {}
T {Same sizes as the
AP switch} 860 280 0 0 0.2 0.2 {}
T {Crossed pair, same sizes,
on while S is high} 1340 280 0 0 0.2 0.2 {}
T {Crossed pair, same sizes,
on while S is high} 1820 280 0 0 0.2 0.2 {}
N 0 290 60 290 {lab=S}
N 60 230 60 290 {lab=S}
N 60 290 60 350 {lab=S}
N 60 230 80 230 {lab=S}
N 60 350 80 350 {lab=S}
N 120 260 120 290 {lab=SB}
N 120 290 120 320 {lab=SB}
N 120 290 180 290 {lab=SB}
N 0 170 120 170 {lab=VDD}
N 120 170 120 200 {lab=VDD}
N 120 170 130 170 {lab=VDD}
N 130 170 130 230 {lab=VDD}
N 120 230 130 230 {lab=VDD}
N 0 400 120 400 {lab=VSS}
N 120 400 130 400 {lab=VSS}
N 120 380 120 400 {lab=VSS}
N 120 350 130 350 {lab=VSS}
N 130 350 130 400 {lab=VSS}
N 340 -60 340 -30 {lab=AP}
N 340 -60 460 -60 {lab=AP}
N 460 -60 580 -60 {lab=AP}
N 580 -60 580 -30 {lab=AP}
N 460 -240 460 -60 {lab=AP}
N 340 30 340 60 {lab=BP}
N 340 60 460 60 {lab=BP}
N 460 60 580 60 {lab=BP}
N 580 30 580 60 {lab=BP}
N 460 60 460 160 {lab=BP}
N 280 0 340 0 {lab=VSS}
N 580 0 640 0 {lab=VDD}
N 820 -60 820 -30 {lab=AN}
N 820 -60 940 -60 {lab=AN}
N 940 -60 1060 -60 {lab=AN}
N 1060 -60 1060 -30 {lab=AN}
N 940 -160 940 -60 {lab=AN}
N 820 30 820 60 {lab=BN}
N 820 60 940 60 {lab=BN}
N 940 60 1060 60 {lab=BN}
N 1060 30 1060 60 {lab=BN}
N 940 60 940 240 {lab=BN}
N 760 0 820 0 {lab=VSS}
N 1060 0 1120 0 {lab=VDD}
N 1300 -60 1300 -30 {lab=AN}
N 1300 -60 1420 -60 {lab=AN}
N 1420 -60 1540 -60 {lab=AN}
N 1540 -60 1540 -30 {lab=AN}
N 1420 -160 1420 -60 {lab=AN}
N 1300 30 1300 60 {lab=BP}
N 1300 60 1420 60 {lab=BP}
N 1420 60 1540 60 {lab=BP}
N 1540 30 1540 60 {lab=BP}
N 1420 60 1420 160 {lab=BP}
N 1240 0 1300 0 {lab=VSS}
N 1540 0 1600 0 {lab=VDD}
N 1780 -60 1780 -30 {lab=AP}
N 1780 -60 1900 -60 {lab=AP}
N 1900 -60 2020 -60 {lab=AP}
N 2020 -60 2020 -30 {lab=AP}
N 1900 -240 1900 -60 {lab=AP}
N 1780 30 1780 60 {lab=BN}
N 1780 60 1900 60 {lab=BN}
N 1900 60 2020 60 {lab=BN}
N 2020 30 2020 60 {lab=BN}
N 1900 60 1900 240 {lab=BN}
N 1720 0 1780 0 {lab=VSS}
N 2020 0 2080 0 {lab=VDD}
N 0 -240 460 -240 {lab=AP}
N 460 -240 1900 -240 {lab=AP}
N 0 -160 940 -160 {lab=AN}
N 940 -160 1420 -160 {lab=AN}
N 460 160 1420 160 {lab=BP}
N 1420 160 2160 160 {lab=BP}
N 940 240 1900 240 {lab=BN}
N 1900 240 2160 240 {lab=BN}
C {ipin.sym} 0 290 0 0 {name=p1 lab=S}
C {lab_pin.sym} 180 290 2 0 {name=l1 sig_type=std_logic lab=SB}
C {iopin.sym} 0 170 0 1 {name=p2 lab=VDD}
C {iopin.sym} 0 400 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l2 sig_type=std_logic lab=SB}
C {lab_pin.sym} 540 0 0 0 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 280 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l6 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1020 0 0 0 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 760 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l10 sig_type=std_logic lab=S}
C {lab_pin.sym} 1500 0 0 0 {name=l11 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l14 sig_type=std_logic lab=S}
C {lab_pin.sym} 1980 0 0 0 {name=l15 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {iopin.sym} 0 -240 0 1 {name=p4 lab=AP}
C {iopin.sym} 0 -160 0 1 {name=p5 lab=AN}
C {iopin.sym} 2160 160 0 0 {name=p6 lab=BP}
C {iopin.sym} 2160 240 0 0 {name=p7 lab=BN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 230 0 0 {name=MSP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=MSN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 1 {name=MPN
l=0.13u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 2 1 {name=MPP
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 1 {name=MNN
l=0.13u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 2 1 {name=MNP
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 1 {name=MXPN
l=0.13u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 2 1 {name=MXPP
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 1 {name=MXNN
l=0.13u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 2 1 {name=MXNP
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
