* the mixer in its surroundings (sources.spice): sources with their impedances, the next
* stage, the supply

.include ../spice/pepdbl.spice
.include ../spice/pepdbl_iq.spice
.include ../spice/pepdbl_sym.spice
.include sources.spice

* ngspice expands both branches of an .if before it picks one, so every cell that either
* device under test reaches must be defined in every configuration. These netlists give
* those that a configuration does not list; signoff drops the ones it does.
.include ../build/cells/lo_split.spice
.include ../build/cells/rf_gm.spice
.include ../build/cells/quad.spice
.include ../build/cells/if_load.spice
.include ../build/cells/bias.spice
.include ../build/cells/iq_gm.spice
.include ../build/cells/lo_quad.spice

* the single mixer, or with pair = 1 the i/q pair with its i core on ifp ifn; each as the
* ip, or with symmetric = 1 as its perfectly symmetric copy
.subckt dut VDD VSS RFP RFN LO IFP IFN IFQP IFQN IREF VBAL VIQ params: symmetric=0 pair=0
.if (pair == 0)
.if (symmetric == 1)
xip VDD VSS RFP RFN LO IFP IFN IREF VBAL pepdbl_sym
.else
xip VDD VSS RFP RFN LO IFP IFN IREF VBAL pepdbl
.endif
.else
.if (symmetric == 1)
xip VDD VSS RFP RFN LO IFP IFN IFQP IFQN IREF VBAL VIQ pepdbl_iq_sym
.else
xip VDD VSS RFP RFN LO IFP IFN IFQP IFQN IREF VBAL VIQ pepdbl_iq
.endif
.endif
.ends dut

xdut vdd 0 rfp rfn lo ifp ifn ifqp ifqn iref vbal viq dut symmetric={sym} pair={pair}
