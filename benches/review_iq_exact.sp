* review_iq_exact: review_iq with the splitter's outputs taken from exact antiphase bench
* sources instead of lo_split, for the same mismatch sample

.param frf=5.8e9 prf=-30 rfon=0 vtone=0 sym=0
.include ../spice/pepdbl_iq.spice
.include sources.spice

* sources.spice sets pair = 0; this later .param wins and adds viq and the q next stage
.param pair=1

* the bench sources stand in for lo_split in this deck alone: antiphase, each through the
* splitter's 215 ohm output, at 0.45 V a side open circuit, which gives about the 0.32 V
* that lo_split puts on the network (tt, 1.74 GHz pair run)
.param vsplit=0.45
vlop lop_s 0 dc 0.5 sin(0.5 {vsplit} {flo})
vlon lon_s 0 dc 0.5 sin(0.5 {-vsplit} {flo})
rlop lop_s lopx 215
rlon lon_s lonx 215

* the pair without its splitter; the lo source ends in 50 ohm, as at lo_split's input
xquadgen vdd 0 lopx lonx gxip gxin gxqp gxqn viq iref lo_quad
xcores vdd 0 rfp rfn gxip gxin gxqp gxqn ifp ifn ifqp ifqn iref ibs iq_cores
xibs ibs ibs vdd vdd sg13_lv_pmos w=0.91u l=0.13u ng=1 m=1
rloend lo 0 50

.save v(lopx) v(lonx) v(xquadgen.p20) v(xquadgen.p21) v(xquadgen.p22) v(xquadgen.p23)
+ v(xquadgen.n0a) v(xquadgen.n2a) v(xcores.xquadi.gp) v(xcores.xquadi.gn) v(xcores.xquadq.gp)
+ v(xcores.xquadq.gn) v(xcores.vrefi) v(xcores.vgqi) v(xcores.vrefq) v(xcores.vgqq)

.control
tran 10p 300n 100n 10p
linearize
set wr_singlescale
set wr_vecnames
set numdgt=15
let lop = v(lopx)
let lon = v(lonx)
let p0 = v(xquadgen.p20)
let p1 = v(xquadgen.p21)
let p2 = v(xquadgen.p22)
let p3 = v(xquadgen.p23)
let ringi = v(xquadgen.n0a)
let ringib = v(xquadgen.n2a)
let gip = v(xcores.xquadi.gp)
let gin = v(xcores.xquadi.gn)
let gqp = v(xcores.xquadq.gp)
let gqn = v(xcores.xquadq.gn)
let vrefi = v(xcores.vrefi)
let vgqi = v(xcores.vgqi)
let vrefq = v(xcores.vrefq)
let vgqq = v(xcores.vgqq)
wrdata wave.txt lop lon p0 p1 p2 p3 ringi ringib gip gin gqp gqn vrefi vgqi vrefq vgqq
.endc

.end
