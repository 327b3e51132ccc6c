* supply: a 10 mV, 30 MHz tone on vdd against its product at the differential if

.param frf=3.5e9 prf=-30 rfon=0 vtone=10m sym=0
.include surroundings.spice

.save v(vdd) v(ifp) v(ifn)

.control
tran 10p 300n 100n 10p
linearize v(vdd) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=15
let vdd = v(vdd)
let ifp = v(ifp)
let ifn = v(ifn)
wrdata wave.txt vdd ifp ifn
.endc

.end
