v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=LOIN}
C {opin.sym} -300 -140 0 0 {name=p4 lab=LOP}
C {opin.sym} -300 -120 0 0 {name=p5 lab=LON}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=VBAL}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=IBS}
T {50 ohm lo termination} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=2e-6 l=13.07e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p8 sig_type=std_logic lab=LOIN}
C {lab_pin.sym} 0 30 0 1 {name=p9 sig_type=std_logic lab=VSS}
T {5 pF: 28 ohm at 1.14 GHz, small against the splitter input} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=p10 sig_type=std_logic lab=LOIN}
C {lab_pin.sym} 400 30 0 1 {name=p11 sig_type=std_logic lab=coupled}
T {190 ohm into the quad load gives lop the delay of lon} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=4e-6 l=2.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=p12 sig_type=std_logic lab=coupled}
C {lab_pin.sym} 800 30 0 1 {name=p13 sig_type=std_logic lab=LOP}
T {1.29 kohm input leg, light load on the pin} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=1e-6 l=4.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=p14 sig_type=std_logic lab=coupled}
C {lab_pin.sym} 1200 30 0 1 {name=p15 sig_type=std_logic lab=summing}
T {116 fF sets the upper band gain against the stage cgd} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2 model=cap_cmim w=8.8e-6 l=8.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=p16 sig_type=std_logic lab=coupled}
C {lab_pin.sym} 1600 30 0 1 {name=p17 sig_type=std_logic lab=summing}
T {1.9 kohm feedback, 1.5x the input leg to make up the loop gain} 1980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R4 w=1e-6 l=7.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=p18 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 2000 30 0 1 {name=p19 sig_type=std_logic lab=summing}
T {long and narrow: under 8% of R4 at vbal 0.9 V, trims lon down above it} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=1u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p20 sig_type=std_logic lab=feedback}
C {lab_pin.sym} -20 300 0 0 {name=p21 sig_type=std_logic lab=VBAL}
C {lab_pin.sym} 20 330 0 1 {name=p22 sig_type=std_logic lab=summing}
C {lab_pin.sym} 20 300 0 1 {name=p23 sig_type=std_logic lab=VSS}
T {self-biased through R4 at 1.3 mA; vgs 0.6 V puts lon near mid-rail} 380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=0.13u w=48u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p24 sig_type=std_logic lab=LON}
C {lab_pin.sym} 380 300 0 0 {name=p25 sig_type=std_logic lab=summing}
C {lab_pin.sym} 420 330 0 1 {name=p26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=p27 sig_type=std_logic lab=VSS}
T {72 fingers of M1: 1.3 mA from the 20 uA reference} 780 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M3 l=0.13u w=65.52u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=p29 sig_type=std_logic lab=pull_up_gate}
C {lab_pin.sym} 820 330 0 1 {name=p30 sig_type=std_logic lab=LON}
C {lab_pin.sym} 820 300 0 1 {name=p31 sig_type=std_logic lab=VDD}
T {2 pF drives the pull-up gate and its miller load} 1180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C3 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=p32 sig_type=std_logic lab=summing}
C {lab_pin.sym} 1200 330 0 1 {name=p33 sig_type=std_logic lab=pull_up_gate}
T {690 ohm: least supply tone at lon, M3 gate path against C3 path} 1580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R5 w=1e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=p34 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 1600 330 0 1 {name=p35 sig_type=std_logic lab=pull_up_gate}
T {one finger of M3; IBS sits 0.40 to 0.64 V} 1980 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M1 l=0.13u w=0.91u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=p36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=p37 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 2020 330 0 1 {name=p38 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 2020 300 0 1 {name=p39 sig_type=std_logic lab=VDD}
T {2000 um2 gate holds IBS to vdd against the C3 current} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M4 l=10u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=p41 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 20 630 0 1 {name=p42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=p43 sig_type=std_logic lab=VDD}
T {wire to the lop pin} 380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=p44 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 400 630 0 1 {name=p45 sig_type=std_logic lab=VSS}
T {wire to the lon pin} 780 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=p46 sig_type=std_logic lab=LON}
C {lab_pin.sym} 800 630 0 1 {name=p47 sig_type=std_logic lab=VSS}
T {wire} 1180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=p48 sig_type=std_logic lab=coupled}
C {lab_pin.sym} 1200 630 0 1 {name=p49 sig_type=std_logic lab=VSS}
T {wire} 1580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=p50 sig_type=std_logic lab=summing}
C {lab_pin.sym} 1600 630 0 1 {name=p51 sig_type=std_logic lab=VSS}
T {wire} 1980 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=p52 sig_type=std_logic lab=pull_up_gate}
C {lab_pin.sym} 2000 630 0 1 {name=p53 sig_type=std_logic lab=VSS}
T {loop-gain probe, a wire except in the stab bench} 1180 950 0 0 0.2 0.2 {}
C {vsource.sym} 1200 900 0 0 {name=Vprobe value=0 savecurrent=false}
C {lab_pin.sym} 1200 870 0 1 {name=p54 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 1200 930 0 1 {name=p55 sig_type=std_logic lab=LON}
T {30 fF across R4: part of the lo gain becomes a cmim ratio} 1580 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=C9 model=cap_cmim w=4.46e-6 l=4.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=p56 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 1600 930 0 1 {name=p57 sig_type=std_logic lab=summing}
T {30 uA through R4 holds lon 40 to 80 mV below the summing node: headroom for M3 on the upward peak} 380 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M6 l=0.5u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=p58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=p59 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 420 930 0 1 {name=p60 sig_type=std_logic lab=summing}
C {lab_pin.sym} 420 900 0 1 {name=p61 sig_type=std_logic lab=VDD}
