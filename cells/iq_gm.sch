v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iq_gm: one RF termination and the transconductors of both cores} -160 -380 0 0 0.4 0.4 {}
T {All four gates sit on RFP and RFN, so one 100 ohm termination serves the pair.} -160 -340 0 0 0.2 0.2 {}
T {Each pair is rf_gm's, with its bleed sources, so each core keeps the single mixer's bias.} -160 -325 0 0 0.2 0.2 {}
C {ipin.sym} -140 -280 0 0 {name=p1 lab=RFP}
C {ipin.sym} -140 -260 0 0 {name=p2 lab=RFN}
C {iopin.sym} -140 -240 0 0 {name=p3 lab=DIP}
C {iopin.sym} -140 -220 0 0 {name=p4 lab=DIN}
C {iopin.sym} -140 -200 0 0 {name=p5 lab=DQP}
C {iopin.sym} -140 -180 0 0 {name=p6 lab=DQN}
C {ipin.sym} -140 -160 0 0 {name=p7 lab=VBRF}
C {iopin.sym} -140 -140 0 0 {name=p8 lab=VSS}
C {iopin.sym} -140 -120 0 0 {name=p9 lab=VDD}
C {ipin.sym} -140 -100 0 0 {name=p10 lab=VBLD}
T {termination and bias tee} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 40 0 0 {name=RTP w=2e-6 l=13.07e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 10 0 1 {name=l1 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 0 70 0 1 {name=l2 sig_type=std_logic lab=VBRF}
T {50 ohm, as rf_gm's RTP; the only termination of the pair} 20 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 260 40 0 0 {name=RTN w=2e-6 l=13.07e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 10 0 1 {name=l3 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 260 70 0 1 {name=l4 sig_type=std_logic lab=VBRF}
T {mirror of RTP} 280 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 40 0 0 {name=CB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l5 sig_type=std_logic lab=VBRF}
C {lab_pin.sym} 520 70 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {1.35 pF: holds the tee's centre at RF common mode} 540 30 0 0 0.2 0.2 {}
T {I transconductor} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MPI l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=DIP}
C {lab_pin.sym} -20 220 0 0 {name=l8 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 20 250 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {80/0.13, as rf_gm's MP: gm about 9 mS at 0.74 mA} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MNI l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l11 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 240 220 0 0 {name=l12 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 280 250 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 220 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {mirror of MPI} 320 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MBLEEDPI l=0.5u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 220 0 0 {name=l16 sig_type=std_logic lab=VBLD}
C {lab_pin.sym} 540 250 0 1 {name=l17 sig_type=std_logic lab=DIP}
C {lab_pin.sym} 540 220 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {24/0.5, as rf_gm's bleed: 0.46 mA bypasses the quad and the load} 580 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MBLEEDNI l=0.5u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 220 0 0 {name=l20 sig_type=std_logic lab=VBLD}
C {lab_pin.sym} 800 250 0 1 {name=l21 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 800 220 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {equal to MBLEEDPI} 840 200 0 0 0.2 0.2 {}
T {Q transconductor: a copy of I's} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MPQ l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=DQP}
C {lab_pin.sym} -20 400 0 0 {name=l24 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MNQ l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l27 sig_type=std_logic lab=DQN}
C {lab_pin.sym} 240 400 0 0 {name=l28 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 280 430 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MBLEEDPQ l=0.5u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 400 0 0 {name=l32 sig_type=std_logic lab=VBLD}
C {lab_pin.sym} 540 430 0 1 {name=l33 sig_type=std_logic lab=DQP}
C {lab_pin.sym} 540 400 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MBLEEDNQ l=0.5u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 400 0 0 {name=l36 sig_type=std_logic lab=VBLD}
C {lab_pin.sym} 800 430 0 1 {name=l37 sig_type=std_logic lab=DQN}
C {lab_pin.sym} 800 400 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {wire loads} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 580 0 0 {name=CWP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 550 0 1 {name=l39 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 0 610 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {RF route from the pad to both gm pairs, kept short} 20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 580 0 0 {name=CWN model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 260 550 0 1 {name=l41 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 260 610 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {equal to CWP} 280 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 580 0 0 {name=CWDIP model=cparasitic C=26f spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l43 sig_type=std_logic lab=DIP}
C {lab_pin.sym} 520 610 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {drain to the quad: 26 fF, the drawn core's DP} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 580 0 0 {name=CWDIN model=cparasitic C=26f spiceprefix=X}
C {lab_pin.sym} 780 550 0 1 {name=l45 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 780 610 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 580 0 0 {name=CWDQP model=cparasitic C=26f spiceprefix=X}
C {lab_pin.sym} 1040 550 0 1 {name=l47 sig_type=std_logic lab=DQP}
C {lab_pin.sym} 1040 610 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 580 0 0 {name=CWDQN model=cparasitic C=26f spiceprefix=X}
C {lab_pin.sym} 1300 550 0 1 {name=l49 sig_type=std_logic lab=DQN}
C {lab_pin.sym} 1300 610 0 1 {name=l50 sig_type=std_logic lab=VSS}
