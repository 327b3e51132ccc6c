v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duty: one quad branch in replica, so that each core's VREF follows its gate drive} -160 -560 0 0 0.4 0.4 {}
T {The replica's steering device is diode-connected and fed I_S = 0.45 I_T: VREF settles where the steering devices carry 45 % of the branch current} -160 -520 0 0 0.2 0.2 {}
T {averaged over the LO period, so the push-push pair conducts 55 % of it whatever the gate amplitude (the switching function's DC term 2d - 1 about 0.1).} -160 -505 0 0 0.2 0.2 {}
T {The pair's gates see the core's driver outputs through an eighth of the quad's coupling cap and eight times its bias resistor: the same 17 ns high-pass,} -160 -490 0 0 0.2 0.2 {}
T {so the gates' 30 MHz common mode reaches the replica as it reaches the quad, and VREF follows it. One node and a diode: nothing to stabilise.} -160 -475 0 0 0.2 0.2 {}
T {The pair's drains sit on a PMOS diode near the IF pins' DC, so DIBL leaves the duty as in the quad.} -160 -460 0 0 0.2 0.2 {}
C {iopin.sym} -140 -325 0 0 {name=p1 lab=VDD}
C {iopin.sym} -140 -305 0 0 {name=p2 lab=VSS}
C {ipin.sym} -140 -285 0 0 {name=p3 lab=GP}
C {ipin.sym} -140 -265 0 0 {name=p4 lab=GN}
C {ipin.sym} -140 -245 0 0 {name=p5 lab=VGQ}
C {ipin.sym} -140 -225 0 0 {name=p6 lab=IREF}
C {opin.sym} -140 -205 0 0 {name=p7 lab=VREF}
T {replica gate network} 0 -85 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -5 0 0 {name=CRP model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -35 0 1 {name=l1 sig_type=std_logic lab=GP}
C {lab_pin.sym} 0 25 0 1 {name=l2 sig_type=std_logic lab=RGP}
T {190 fF: an eighth of the quad's 1.54 pF, for 10 um against 80 um of gates} 40 -65 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 -5 0 0 {name=CRN model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -35 0 1 {name=l3 sig_type=std_logic lab=GN}
C {lab_pin.sym} 400 25 0 1 {name=l4 sig_type=std_logic lab=RGN}
T {as CRP} 440 -65 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -5 0 0 {name=RRP w=0.5e-6 l=161e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -35 0 1 {name=l5 sig_type=std_logic lab=VGQ}
C {lab_pin.sym} 800 25 0 1 {name=l6 sig_type=std_logic lab=RGP}
T {84 kOhm: eight times the quad's 10.5 kOhm, same 17 ns} 840 -65 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -5 0 0 {name=RRN w=0.5e-6 l=161e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -35 0 1 {name=l7 sig_type=std_logic lab=VGQ}
C {lab_pin.sym} 1200 25 0 1 {name=l8 sig_type=std_logic lab=RGN}
T {as RRP} 1240 -65 0 0 0.15 0.15 {}
T {replica branch} 0 235 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 315 0 0 {name=MRA l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 285 0 1 {name=l9 sig_type=std_logic lab=DR}
C {lab_pin.sym} -20 315 0 0 {name=l10 sig_type=std_logic lab=RGP}
C {lab_pin.sym} 20 345 0 1 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 315 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {a quarter of the quad's 40u push-push device} 40 255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 315 0 0 {name=MRB l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 285 0 1 {name=l13 sig_type=std_logic lab=DR}
C {lab_pin.sym} 380 315 0 0 {name=l14 sig_type=std_logic lab=RGN}
C {lab_pin.sym} 420 345 0 1 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 315 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as MRA} 440 255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 315 0 0 {name=MRS l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 285 0 1 {name=l17 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 780 315 0 0 {name=l18 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 820 345 0 1 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 315 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {a quarter of the steering device, diode-connected: sets VREF} 840 255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 315 0 0 {name=MRT l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 285 0 1 {name=l21 sig_type=std_logic lab=S}
C {lab_pin.sym} 1180 315 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1220 345 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 315 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {six units of bias's 20 uA diode: 120 uA, a quarter of the branch's DC} 1240 255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 315 0 0 {name=MRD l=0.5u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 285 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 315 0 0 {name=l26 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1620 345 0 1 {name=l27 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1620 315 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {holds the pair's drains near the IF pins' 0.7 V} 1640 255 0 0 0.15 0.15 {}
T {the steering share} 0 555 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 635 0 0 {name=MSN l=2u w=10.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 605 0 1 {name=l29 sig_type=std_logic lab=SB}
C {lab_pin.sym} -20 635 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 665 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 635 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {54 uA: 0.45 of the tail} 40 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 635 0 0 {name=MSP l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 605 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 635 0 0 {name=l34 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 665 0 1 {name=l35 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 635 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {local mirror, its gate decoupled to VDD so that I_S carries no supply tone} 440 575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 635 0 0 {name=MSO l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 605 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 635 0 0 {name=l38 sig_type=std_logic lab=SB}
C {lab_pin.sym} 820 665 0 1 {name=l39 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 820 635 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {I_S into the VREF node} 840 575 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 635 0 0 {name=CSB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 605 0 1 {name=l41 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1200 665 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {150 fF} 1240 575 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 635 0 0 {name=CRF model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 605 0 1 {name=l43 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1600 665 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {0.94 pF: holds the 2xLO ripple on VREF to a few mV, settling in about 1.5 ns} 1640 575 0 0 0.15 0.15 {}
