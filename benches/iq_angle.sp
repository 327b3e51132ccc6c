* iq_angle: the pair's lo drive at the four quad gates at three lo powers, rf off

.param frf=2.3e9 prf=-30 rfon=0 vtone=0 sym=0
.include surroundings.spice

* sources.spice sets pair = 0; this later .param wins
.param pair=1

.save v(xdut.xip.xcores.xquadi.gp) v(xdut.xip.xcores.xquadi.gn) v(xdut.xip.xcores.xquadq.gp) v(xdut.xip.xcores.xquadq.gn)

.control
foreach power 0 4 8
  alterparam plo=$power
  reset
  tran 10p 300n 100n 10p
  linearize v(xdut.xip.xcores.xquadi.gp) v(xdut.xip.xcores.xquadi.gn) v(xdut.xip.xcores.xquadq.gp) v(xdut.xip.xcores.xquadq.gn)
  set wr_singlescale
  set wr_vecnames
  set numdgt=15
  let gip = v(xdut.xip.xcores.xquadi.gp)
  let gin = v(xdut.xip.xcores.xquadi.gn)
  let gqp = v(xdut.xip.xcores.xquadq.gp)
  let gqn = v(xdut.xip.xcores.xquadq.gn)
  wrdata wave_plo{$power}.txt gip gin gqp gqn
end
.endc

.end
