* supply: a 10 mV, 30 MHz tone on vdd against its product at the differential if

.param frf=3.5e9 prf=-30 rfon=0 vtone=10m sym=0
.include surroundings.spice

.save v(vdd) v(ifp) v(ifn)
* pair as a vector for the control block
.csparam pair={pair}

.control
if pair = 1
  save v(ifqp) v(ifqn) v(xdut.xip.xcores.xquadi.gp) v(xdut.xip.xcores.xquadi.gn) v(xdut.xip.xcores.xquadq.gp)
  save v(xdut.xip.xcores.xquadq.gn) v(xdut.xip.xcores.vrefi) v(xdut.xip.xcores.vrefq)
end
tran 10p 300n 100n 10p
if pair = 1
  linearize v(vdd) v(ifp) v(ifn) v(ifqp) v(ifqn) v(xdut.xip.xcores.xquadi.gp) v(xdut.xip.xcores.xquadi.gn) v(xdut.xip.xcores.xquadq.gp) v(xdut.xip.xcores.xquadq.gn) v(xdut.xip.xcores.vrefi) v(xdut.xip.xcores.vrefq)
else
  linearize v(vdd) v(ifp) v(ifn)
end
set wr_singlescale
set wr_vecnames
set numdgt=15
let vdd = v(vdd)
let ifp = v(ifp)
let ifn = v(ifn)
if pair = 1
  let ifqp = v(ifqp)
  let ifqn = v(ifqn)
  let gip = v(xdut.xip.xcores.xquadi.gp)
  let gin = v(xdut.xip.xcores.xquadi.gn)
  let gqp = v(xdut.xip.xcores.xquadq.gp)
  let gqn = v(xdut.xip.xcores.xquadq.gn)
  let vrefi = v(xdut.xip.xcores.vrefi)
  let vrefq = v(xdut.xip.xcores.vrefq)
  wrdata wave.txt vdd ifp ifn ifqp ifqn gip gin gqp gqn vrefi vrefq
else
  wrdata wave.txt vdd ifp ifn
end
.endc

.end
