* the bench's sources with their impedances, the next stage and the supply, around the
* nodes vdd rfp rfn lo ifp ifn iref vbal of a device under test that the including deck
* places, and with pair = 1 viq ifqp ifqn too; powers are available powers; vrf and vlo
* are open-circuit peaks

.param flo={(frf - 20e6)/2}
.param vrf={rfon*sqrt(200*1e-3*10**(prf/10))}
.param vlo={sqrt(400*1e-3*10**(plo/10))}
.param plo=4 vbal=0.9 pair=0 viq={vdd/2} rsrc=50

* supply, 0.5 ohm, with the 30 MHz tone of the supply bench
vsup sup 0 dc {vdd} sin({vdd} {vtone} 30e6)
rsup sup sup_pin 0.5
vmdd sup_pin vdd 0

* rf: two antiphase 50 ohm sources (an ideal balun) and dc blocks
vrfp rf_sp 0 sin(0 {vrf} {frf}) ac 1
vrfn rf_sn 0 sin(0 {-vrf} {frf})
rrfp rf_sp rf_bp {rsrc}
rrfn rf_sn rf_bn {rsrc}
crfp rf_bp rf_mp 100p
crfn rf_bn rf_mn 100p
vmrfp rf_mp rfp 0
vmrfn rf_mn rfn 0

* lo: single-ended 50 ohm source and dc block
vlo lo_s 0 sin(0 {vlo} {flo})
rlo lo_s lo_b 50
clo lo_b lo_m 100p
vmlo lo_m lo 0

* reference current with its source's 1 MOhm and 1 pF
iref 0 iref_s 20u
rref 0 iref_s 1meg
cref 0 iref_s 1p
vmref iref_s iref 0

* balance pin at nominal through the trim dac's 1 kOhm
vbal vbal_s 0 {vbal}
rbal vbal_s vbal 1k

* next stage
rnext ifp ifn 20k
cnext ifp ifn 2p

* with pair = 1, viq at mid-range through the trim dac's 1 kOhm and the next stage on the q if
.if (pair == 1)
vviq viq_s 0 {viq}
rviq viq_s viq 1k
rnextq ifqp ifqn 20k
cnextq ifqp ifqn 2p
.endif
