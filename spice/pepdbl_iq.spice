* pepdbl_iq: two pepdbl cores on one rf port, driven in quadrature at 2xlo

.subckt pepdbl_iq VDD VSS RFP RFN LO IFIP IFIN IFQP IFQN IREF VBAL VIQ
xsplit VDD VSS LO LOP LON VBAL IBS lo_split
xquadgen VDD VSS LOP LON GIP GIN GQP GQN VIQ IREF lo_quad
xcores VDD VSS RFP RFN GIP GIN GQP GQN IFIP IFIN IFQP IFQN IREF IBS iq_cores
.ends pepdbl_iq

* the two cores, their transconductors on one termination, and the bias; the floor
* bench drives GIP GIN GQP GQN itself
.subckt iq_cores VDD VSS RFP RFN GIP GIN GQP GQN IFIP IFIN IFQP IFQN IREF IBS
xgm RFP RFN VBRF VBLD DIP DIN DQP DQN VDD VSS iq_gm
xquadi DIP DIN GIP GIN VGQI VREFI IFIP IFIN VSS quad
xloadi VDD IFIP IFIN if_load
xquadq DQP DQN GQP GQN VGQQ VREFQ IFQP IFQN VSS quad
xloadq VDD IFQP IFQN if_load
xbias VDD VSS IREF VBRF VGQ VREF IBS VBLD bias

* each core's own vgq and vref: 10 kOhm against its 2xlo kick keeps one core's
* switching instants off the other's, and carries no dc (gates only)
xfgqi VGQ VGQI VSS rppd w=0.5e-6 l=20e-6 m=1 b=0
xfrfi VREF VREFI VSS rppd w=0.5e-6 l=20e-6 m=1 b=0
xfgqq VGQ VGQQ VSS rppd w=0.5e-6 l=20e-6 m=1 b=0
xfrfq VREF VREFQ VSS rppd w=0.5e-6 l=20e-6 m=1 b=0

* if wiring, the drawn core's 46 fF a pin
xwifip IFIP VSS cparasitic C=46f
xwifin IFIN VSS cparasitic C=46f
xwifqp IFQP VSS cparasitic C=46f
xwifqn IFQN VSS cparasitic C=46f
.ends iq_cores
