* review_lo: lo drive at the quad gates against vref - vgq

.param frf=5.8e9 prf=-30 rfon=0 vtone=0 sym=0
.include surroundings.spice

.save v(xdut.xip.xcore.xquad.gp) v(xdut.xip.xcore.xquad.gn) v(xdut.xip.vref) v(xdut.xip.vgq)

.control
tran 10p 300n 100n 10p
linearize v(xdut.xip.xcore.xquad.gp) v(xdut.xip.xcore.xquad.gn) v(xdut.xip.vref) v(xdut.xip.vgq)
set wr_singlescale
set wr_vecnames
set numdgt=15
let gp = v(xdut.xip.xcore.xquad.gp)
let gn = v(xdut.xip.xcore.xquad.gn)
let vref = v(xdut.xip.vref)
let vgq = v(xdut.xip.vgq)
wrdata wave.txt gp gn vref vgq
.endc

.end
