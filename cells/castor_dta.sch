v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN w="'nf*ws*wn'" l=lu ng=nf m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit fingers, g0 each; lu and wn from the corner bench} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP w="'nf*ws*wp'" l=lu ng=nf m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=GP}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {wp/wn 3.5 puts the trip point near VDD/2} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MTNN w="'nf*ws*wt'" l=0.13u ng=nf m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=GN}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {0.9 um per finger: Ron mismatch spreads the code steps; 0.3 um gave 434 uV} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MTNP w="'nf*ws*wt'" l=0.13u ng=nf m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {PMOS half keeps Ron flat at mid-rail} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MTPN w="'nf*ws*wt'" l=0.13u ng=nf m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same gate as the NMOS side} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MTPP w="'nf*ws*wt'" l=0.13u ng=nf m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 sig_type=std_logic lab=GP}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 230 0 0 {name=l23 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {same gate as the NMOS side} 380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MKN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l25 sig_type=std_logic lab=GN}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {holds the NMOS gate at VSS when off, no DC load} 780 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MKP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 230 0 0 {name=l31 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {holds the PMOS gate at VDD when off} 1180 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MDN w="'nf*ws*wdn'" l=lu ng=nf m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=EN}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {wdn, wdp match the cell input C on and off, tt to ff} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MDP w="'nf*ws*wdp'" l=lu ng=nf m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 430 0 0 {name=l39 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {inverted when ENB high, depleted when low} 380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MEN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 780 400 0 0 {name=l42 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {drives the PMOS switch gates only} 780 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MEP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 430 0 0 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 1180 450 0 0 0.2 0.2 {}
