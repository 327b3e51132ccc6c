* a second rf tone at frf2 of the same available power, for the two-tone runs: a current
* vrf2/50 into each 50 ohm source's far end is a source of vrf2 behind that same 50 ohm
* (sources.spice), so both tones see the bench's source impedance

.param vrf2={rf2on*sqrt(200*1e-3*10**(prf/10))}
irfp2 0 rf_bp sin(0 {vrf2/50} {frf2})
irfn2 0 rf_bn sin(0 {-vrf2/50} {frf2})
