* iq_floor: the floor of the i/q method, on the perfectly symmetric cores with their
* gates driven at exact bench phases

.param frf=3.5e9 prf=-30 rfon=1 vtone=0 sym=1
.include ../spice/pepdbl_sym.spice
.include sources.spice

* sources.spice sets pair = 0; this later .param wins and adds the q next stage. The rf
* sources here are stiff: on the shared port each core's 2xlo ripple reaches the other
* core's gm gates as common mode, a coupling of the design that the iq rows judge, and at
* 50 ohm it would read 34 dB here instead of the method's floor
.param pair=1 rsrc=1m

* the bench phases stand in for the splitter and lo_quad in this deck alone: four lo
* phases, q lagging i by 45 deg and so by 90 deg at 2xlo, each through 100 ohm as from
* a driver. 0.48 V puts 0.45 V peak on the quad gates behind their coupling capacitors
* (xdut.xquadi.gp at tt).
.param vgate=0.48
vgip gip_s 0 sin(0 {vgate} {flo} 0 0 -22.5)
vgin gin_s 0 sin(0 {vgate} {flo} 0 0 -202.5)
vgqp gqp_s 0 sin(0 {vgate} {flo} 0 0 -67.5)
vgqn gqn_s 0 sin(0 {vgate} {flo} 0 0 -247.5)
rgip gip_s gip 100
rgin gin_s gin 100
rgqp gqp_s gqp 100
rgqn gqn_s gqn 100

xdut vdd 0 rfp rfn gip gin gqp gqn ifp ifn ifqp ifqn iref ibs iq_cores_sym

* lo_split's m1 diode, the next stage on ibs
xibs ibs ibs vdd vdd sg13_lv_pmos w=0.91u l=0.13u ng=1 m=1

* no splitter here, so the lo source ends in 50 ohm as at lo_split's input, and vbal and
* viq drive nothing
rloend lo 0 50

.save v(rfp) v(rfn) v(ifp) v(ifn) v(ifqp) v(ifqn) v(xdut.vrefi) v(xdut.vrefq)

.control
tran 10p 300n 100n 10p
linearize v(rfp) v(rfn) v(ifp) v(ifn) v(ifqp) v(ifqn) v(xdut.vrefi) v(xdut.vrefq)
set wr_singlescale
set wr_vecnames
set numdgt=15
let rfp = v(rfp)
let rfn = v(rfn)
let ifip = v(ifp)
let ifin = v(ifn)
let ifqp = v(ifqp)
let ifqn = v(ifqn)
let vrefi = v(xdut.vrefi)
let vrefq = v(xdut.vrefq)
wrdata wave.txt rfp rfn ifip ifin ifqp ifqn vrefi vrefq
.endc

.end
