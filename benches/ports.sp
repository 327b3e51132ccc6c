* ports: rf input match and feedthrough to the if, with lo leakage to the if, rf tone on

.param frf=3.5e9 prf=-30 rfon=1 vtone=0 sym=0
.include surroundings.spice

* each rf source's own branch current is the current into its pin, through rrfp and crfp
.save v(rfp) v(rfn) i(vrfp) i(vrfn) v(lo) i(vmlo) v(ifp) v(ifn)

.control
tran 10p 300n 100n 10p
linearize v(rfp) v(rfn) i(vrfp) i(vrfn) v(lo) i(vmlo) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=15
let rfp = v(rfp)
let rfn = v(rfn)
let rfp_i = -i(vrfp)
let rfn_i = -i(vrfn)
let lo = v(lo)
let lo_i = i(vmlo)
let ifp = v(ifp)
let ifn = v(ifn)
wrdata wave.txt rfp rfn rfp_i rfn_i lo lo_i ifp ifn
.endc

.end
