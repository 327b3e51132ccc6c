* noise: ssb noise figure estimate, .noise at frozen lo phases against the measured conversion gain

.param frf=3.5e9 prf=-30 rfon=1 vtone=0 sym=0
.include surroundings.spice

* lo freezers: a dc current into each quad gate net shifts it through its bias
* resistor alone, and an ideal current source adds no noise and no admittance
ifrzp 0 xdut.xip.xcore.xquad.gp dc 0
ifrzn 0 xdut.xip.xcore.xquad.gn dc 0

.save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xip.xcore.xquad.gp)

.control
tran 10p 300n 100n 10p
meas tran gp_top max v(xdut.xip.xcore.xquad.gp) from=200n to=300n
meas tran gp_mean avg v(xdut.xip.xcore.xquad.gp) from=200n to=300n
let swing = gp_top - gp_mean
set amplitude = $&swing
linearize v(rfp) v(rfn) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=15
let rfp = v(rfp)
let rfn = v(rfn)
let ifp = v(ifp)
let ifn = v(ifn)
wrdata wave.txt rfp rfn ifp ifn

* gate bias resistance, from two operating points; equal and opposite
* currents leave vgq where it was
save all
op
let rest = v(xdut.xip.xcore.xquad.gp)
set gate_rest = $&rest
alter ifrzp dc = 10u
alter ifrzn dc = -10u
op
let ohms = (v(xdut.xip.xcore.xquad.gp) - $gate_rest)/10u
set bias_ohms = $&ohms

* a quarter lo period holds every state of the push-push pair
echo "phase onoise gate_p gate_n" > noise.txt
echo "* every noise source's output density at each lo phase" > contributions.txt
foreach k 0 1 2 3 4 5 6 7
  let theta = ($k + 0.5)*pi/16
  set angle = $&theta
  let shift = $amplitude*cos(theta)/$bias_ohms
  let sink = -shift
  alter ifrzp dc = $&shift
  alter ifrzn dc = $&sink
  op
  let gate_p = v(xdut.xip.xcore.xquad.gp)
  let gate_n = v(xdut.xip.xcore.xquad.gn)
  set gates = "$&gate_p $&gate_n"

  * the last 1 (points per summary) keeps each device's and each generator's output
  * density in the noise plot, as onoise_DEVICE and onoise_DEVICE_GENERATOR
  noise v(ifp,ifn) vrfp lin 1 20e6 20e6 1
  echo "phase $angle" >> contributions.txt
  print all >> contributions.txt
  let density = onoise_spectrum
  echo "$angle $&density $gates" >> noise.txt
end
.endc

.end
