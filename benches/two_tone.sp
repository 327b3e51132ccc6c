* two_tone: two rf tones of prf each (available) at frf and frf + 2 MHz, for iip3 at 3.5 GHz
* the if tones fall at 20 and 22 MHz and their im3 products at 18 and 24 MHz, all on a
* 2 MHz grid, so each of the two recorded windows is 500 ns long

.param frf=3.5e9 prf=-30 rfon=1 vtone=0 sym=0
.param rf2on=1 frf2={frf + 2e6}
.include surroundings.spice
.include second_tone.spice

.save v(rfp) v(rfn) v(ifp) v(ifn)

.control
tran 10p 1100n 100n 10p
linearize v(rfp) v(rfn) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=15
let rfp = v(rfp)
let rfn = v(rfn)
let ifp = v(ifp)
let ifn = v(ifn)
wrdata wave.txt rfp rfn ifp ifn
.endc

.end
