* pepdbl_driven: pepdbl with the quad's gates driven by the node voltages that a lo_split
* run recorded on them, for the model's block runs (python3 -m pepdbl.model). In that run
* the same core loaded the splitter, so the core sees the splitter's own waveform; here the
* splitter only terminates the LO pin and loads the bias's IBS as in pepdbl, and its
* outputs drive nothing. The recorded harmonics come as parameters lop_dc, lop_a1..5,
* lop_p1..5 (V, V, rad), the same for lon, and flo.

.subckt pepdbl_driven VDD VSS RFP RFN LO IFP IFN IREF VBAL
xsplit VDD VSS LO LOP_FREE LON_FREE VBAL IBS lo_split
vmcore VDD VDDC 0
xcore VDDC VSS RFP RFN IFP IFN LOP LON VBRF VGQ VREF VBLD pepdbl_core
xbias VDD VSS IREF VBRF VGQ VREF IBS VBLD bias
blop LOP VSS v = lop_dc + lop_a1*cos(1*2*pi*flo*time + lop_p1) + lop_a2*cos(2*2*pi*flo*time + lop_p2)
+ + lop_a3*cos(3*2*pi*flo*time + lop_p3) + lop_a4*cos(4*2*pi*flo*time + lop_p4) + lop_a5*cos(5*2*pi*flo*time + lop_p5)
blon LON VSS v = lon_dc + lon_a1*cos(1*2*pi*flo*time + lon_p1) + lon_a2*cos(2*2*pi*flo*time + lon_p2)
+ + lon_a3*cos(3*2*pi*flo*time + lon_p3) + lon_a4*cos(4*2*pi*flo*time + lon_p4) + lon_a5*cos(5*2*pi*flo*time + lon_p5)
.ends pepdbl_driven
