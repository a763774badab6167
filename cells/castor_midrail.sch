v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=MID_EN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PRE}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 120 0 0 {name=p4 lab=XP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=XN}
C {iopin.sym} -400 200 0 0 {name=p6 lab=YP}
C {iopin.sym} -400 240 0 0 {name=p7 lab=YN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN w=16.8u l=0.5u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {80 DTA units, 0.4 mA and 5 mS at tt; 50 took 21 ns at ss_cold} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP w=59.2u l=0.5u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {same unit ratio, so VCM tracks the cells' trip point} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MHP w=40u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=MID_ENB}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {under 10 mV drop at 0.4 mA} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MFN w=14u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=MID_EN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {under 10 mV drop at 0.4 mA} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=MID_ENB}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=MID_EN}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {enable inverter} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=MID_EN}
C {lab_pin.sym} 420 230 0 0 {name=l23 sig_type=std_logic lab=MID_ENB}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {enable inverter} 380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MXPN w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 820 230 0 0 {name=l27 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Ron about 1 kohm at ss_hot, 1 ns on 0.9 pF} 780 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MXPP w=6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1220 230 0 0 {name=l31 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {PMOS half of the gate} 1180 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MXNN w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {as XP} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MXNP w=6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 420 430 0 0 {name=l39 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {as XP} 380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MYPN w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 sig_type=std_logic lab=YP}
C {lab_pin.sym} 780 400 0 0 {name=l42 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 820 430 0 0 {name=l43 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as XP} 780 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MYPP w=6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l45 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1220 430 0 0 {name=l47 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1220 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {as XP} 1180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MYNN w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=YN}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as XP} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MYNP w=6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 420 630 0 0 {name=l55 sig_type=std_logic lab=YN}
C {lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {as XP} 380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MPN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 820 630 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {precharge inverter} 780 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1220 630 0 0 {name=l63 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1220 600 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {precharge inverter} 1180 650 0 0 0.2 0.2 {}
