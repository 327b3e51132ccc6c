* the mixer in its surroundings (sources.spice): sources with their impedances, the next
* stage, the supply

.include ../spice/pepdbl.spice
.include ../spice/pepdbl_sym.spice
.include sources.spice

* the ip, or with symmetric = 1 its perfectly symmetric copy
.subckt mixer VDD VSS RFP RFN LO IFP IFN IREF VBAL params: symmetric=0
.if (symmetric == 1)
xip VDD VSS RFP RFN LO IFP IFN IREF VBAL pepdbl_sym
.else
xip VDD VSS RFP RFN LO IFP IFN IREF VBAL pepdbl
.endif
.ends mixer

xdut vdd 0 rfp rfn lo ifp ifn iref vbal mixer symmetric={sym}

