* iq: the pair's conversion, one rf tone at frf and prf, both ifs and each core's vref, and
* the rf port's match from the same run

.param frf=3.5e9 prf=-30 rfon=1 vtone=0 sym=0
.include surroundings.spice

* sources.spice sets pair = 0; this later .param wins
.param pair=1

* each rf source's own branch current is the current into its pin, through rrfp and crfp
.save v(rfp) v(rfn) i(vrfp) i(vrfn) v(ifp) v(ifn) v(ifqp) v(ifqn) v(xdut.xip.xcores.vrefi) v(xdut.xip.xcores.vrefq)

.control
tran 10p 300n 100n 10p
linearize v(rfp) v(rfn) i(vrfp) i(vrfn) v(ifp) v(ifn) v(ifqp) v(ifqn) v(xdut.xip.xcores.vrefi) v(xdut.xip.xcores.vrefq)
set wr_singlescale
set wr_vecnames
set numdgt=15
let rfp = v(rfp)
let rfn = v(rfn)
let rfp_i = -i(vrfp)
let rfn_i = -i(vrfn)
let ifip = v(ifp)
let ifin = v(ifn)
let ifqp = v(ifqp)
let ifqn = v(ifqn)
let vrefi = v(xdut.xip.xcores.vrefi)
let vrefq = v(xdut.xip.xcores.vrefq)
wrdata wave.txt rfp rfn rfp_i rfn_i ifip ifin ifqp ifqn vrefi vrefq
.endc

.end
