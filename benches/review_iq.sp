* review_iq: the pair's lo drive, from the lo pin through lo_quad to the four quad gates

.param frf=5.8e9 prf=-30 rfon=0 vtone=0 sym=0
.include surroundings.spice

* sources.spice sets pair = 0; this later .param wins
.param pair=1

.save v(xdut.xip.lop) v(xdut.xip.lon) v(xdut.xip.xquadgen.p20) v(xdut.xip.xquadgen.p21)
+ v(xdut.xip.xquadgen.p22) v(xdut.xip.xquadgen.p23) v(xdut.xip.xquadgen.n0a) v(xdut.xip.xquadgen.n2a)
+ v(xdut.xip.xcores.xquadi.gp) v(xdut.xip.xcores.xquadi.gn) v(xdut.xip.xcores.xquadq.gp) v(xdut.xip.xcores.xquadq.gn)
+ v(xdut.xip.xcores.vrefi) v(xdut.xip.xcores.vgqi) v(xdut.xip.xcores.vrefq) v(xdut.xip.xcores.vgqq)

.control
tran 10p 300n 100n 10p
linearize
set wr_singlescale
set wr_vecnames
set numdgt=15
let lop = v(xdut.xip.lop)
let lon = v(xdut.xip.lon)
let p0 = v(xdut.xip.xquadgen.p20)
let p1 = v(xdut.xip.xquadgen.p21)
let p2 = v(xdut.xip.xquadgen.p22)
let p3 = v(xdut.xip.xquadgen.p23)
let ringi = v(xdut.xip.xquadgen.n0a)
let ringib = v(xdut.xip.xquadgen.n2a)
let gip = v(xdut.xip.xcores.xquadi.gp)
let gin = v(xdut.xip.xcores.xquadi.gn)
let gqp = v(xdut.xip.xcores.xquadq.gp)
let gqn = v(xdut.xip.xcores.xquadq.gn)
let vrefi = v(xdut.xip.xcores.vrefi)
let vgqi = v(xdut.xip.xcores.vgqi)
let vrefq = v(xdut.xip.xcores.vrefq)
let vgqq = v(xdut.xip.xcores.vgqq)
wrdata wave.txt lop lon p0 p1 p2 p3 ringi ringib gip gin gqp gqn vrefi vgqi vrefq vgqq
.endc

.end
