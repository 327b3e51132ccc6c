* current: supply current with the lo running, from a transient

.param frf=3.5e9 prf=-30 rfon=0 vtone=0 sym=0
.include surroundings.spice

.save i(vmdd) i(vmref)

.control
tran 10p 300n 100n 10p
linearize i(vmdd) i(vmref)
set wr_singlescale
set wr_vecnames
set numdgt=15
let idd = i(vmdd)
let iref = i(vmref)
wrdata wave.txt idd iref
.endc

.end
