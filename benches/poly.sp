* poly: lo_quad's polyphase outputs with their real loads, small signal about the pair's
* operating point, driven from the lo pin through lo_split

.param frf=3.5e9 prf=-30 rfon=0 vtone=0 sym=0
.include surroundings.spice

* sources.spice sets pair = 0; this later .param wins
.param pair=1

.save v(xdut.xip.xquadgen.p20) v(xdut.xip.xquadgen.p21) v(xdut.xip.xquadgen.p22) v(xdut.xip.xquadgen.p23)

.control
alter vrfp acmag=0
alter vmlo acmag=1
* a 10 MHz step lands on 1.14, 1.74 and 2.89 GHz
ac lin 176 1.14e9 2.89e9
let p0 = v(xdut.xip.xquadgen.p20) - v(xdut.xip.xquadgen.p22)
let p90 = v(xdut.xip.xquadgen.p21) - v(xdut.xip.xquadgen.p23)
let p0_re = real(p0)
let p0_im = imag(p0)
let p90_re = real(p90)
let p90_im = imag(p90)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata poly.txt p0_re p0_im p90_re p90_im
.endc

.end
