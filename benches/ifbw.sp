* ifbw: conversion gain at an if of frf - 2 flo, the lo held where it is set

.param frf=3.5e9 prf=-30 rfon=1 vtone=0 sym=0
.include surroundings.spice

* surroundings ties flo to frf - 20 MHz; this later .param wins, so the lo stays put
* while frf moves the if
.param flo=1.74e9

.save v(rfp) v(rfn) v(ifp) v(ifn)

.control
tran 10p 300n 100n 10p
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
