* leak: lo and 2xlo at the rf port, rf terminated by its source

.param frf=5.8e9 prf=-30 rfon=0 vtone=0 sym=0
.include surroundings.spice

.save v(rfp) v(rfn) v(lo) i(vmlo)

.control
tran 10p 300n 100n 10p
linearize v(rfp) v(rfn) v(lo) i(vmlo)
set wr_singlescale
set wr_vecnames
set numdgt=15
let rfp = v(rfp)
let rfn = v(rfn)
let lo = v(lo)
let lo_i = i(vmlo)
wrdata wave.txt rfp rfn lo lo_i
.endc

.end
