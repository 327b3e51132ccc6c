v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {if_load: PMOS pair with an rppd centre tap} -160 -300 0 0 0.4 0.4 {}
T {Differentially R per side in parallel with the PMOS ro; for common mode a diode, so the output CM is VDD - Vsg with no loop.} -160 -260 0 0 0.2 0.2 {}
T {The rppd bodies are VDD because they are drawn over the load's n-well.} -160 -245 0 0 0.2 0.2 {}
C {iopin.sym} -140 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -140 -180 0 0 {name=p2 lab=IFP}
C {iopin.sym} -140 -160 0 0 {name=p3 lab=IFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MLP l=0.5u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CT}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {200/0.5: 0.28 mA near weak inversion, so Vsg is only 0.54 V at ss_cold;} 60 -20 0 0 0.2 0.2 {}
T {L of 0.5 um keeps ro well above the 1 kOhm} 60 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MLN l=0.5u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=CT}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {equal to MLP} 320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RP w=1e-6 l=4.7e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=CT}
T {1.3 kOhm: sets the gain; with 4 pF a side from the next stage the IF pole is near 35 MHz} 540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RN w=1e-6 l=4.7e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l11 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 780 30 0 1 {name=l12 sig_type=std_logic lab=CT}
T {equal to RP} 800 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 300 0 0 {name=CIFP model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l17 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 520 330 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {0.86 pF to VDD: shorts the 2xLO common mode, 9.2 kOhm at 20 MHz;} 540 290 0 0 0.2 0.2 {}
T {VDD, not VSS, since the IF common mode follows VDD} 540 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 300 0 0 {name=CIFN model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 270 0 1 {name=l19 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 780 330 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {equal to CIFP} 800 290 0 0 0.2 0.2 {}
