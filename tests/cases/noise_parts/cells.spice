.subckt pepdbl_core VDD VSS RFP RFN IFP IFN LOP LON VBRF VGQ VREF VBLD
X0 IFP xload.ct VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u m=40 pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.41021n ps=1.60516m w=5u l=0.13u m=12 pre_layout=0
X7 IFP xquad.gp DP VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u m=8 pre_layout=0
X8 DP RFP VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u
+ w=5u l=0.13u m=16 pre_layout=0
X9 IFP VDD cap_cmim l=24u w=24u
X15 xquad.gp VGQ VSS rppd l=20u w=0.5u
X18 VDD VBLD DP VDD sg13_lv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.5u m=8 pre_layout=0
X20 IFP xload.ct VSS rppd l=4.7u w=1u
X21 RFN VBRF VSS rsil l=13.07u w=2u
C0 DN DP 5.74235f
.ends pepdbl_core

.subckt lo_split VDD VSS LOIN LOP LON VBAL IBS
XR1 LOIN VSS VSS rsil w=2e-6 l=13.07e-6 m=1 b=0
XM2 LON summing VSS VSS sg13_lv_nmos w=48u l=0.13u ng=10 m=1
.ends lo_split
