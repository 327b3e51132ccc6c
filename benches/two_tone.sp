* two_tone: two rf tones of prf each (available) at frf and frf + 2 MHz, for iip3 at 3.5 GHz
* the if tones fall at 20 and 22 MHz and their im3 products at 18 and 24 MHz, all on a
* 2 MHz grid, so each of the two recorded windows is 500 ns long

.param frf=3.5e9 prf=-30 rfon=0 vtone=0 sym=0
.include surroundings.spice

* with rfon = 0, vrfp and vrfn hold rf_sp and rf_sn at 0 V, so a current of vemf/50 from
* ground into rf_bp (antiphase into rf_bn) is a source of vemf behind the same 50 ohm;
* vemf is the open-circuit peak that gives prf available from the antiphase pair
.param vemf={sqrt(200*1e-3*10**(prf/10))}
.param f2={frf + 2e6}
irf1p 0 rf_bp sin(0 {vemf/50} {frf})
irf1n 0 rf_bn sin(0 {-vemf/50} {frf})
irf2p 0 rf_bp sin(0 {vemf/50} {f2})
irf2n 0 rf_bn sin(0 {-vemf/50} {f2})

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
