Emrip mode window: I_SUM through the mode comparator and the skip floor
.param iheld=200u vfly=1.31 rforce=1e15 veaout=0.7
.param en_initial={vlogic} ten=1n
.include circuit/emrip.spice
.include benches/fixture.spice
.include benches/held_pump.spice

.control
set wr_singlescale
set wr_vecnames

* I_SUM that the loop sets at the 100 uA operating point
op
wrdata window_linear.txt i(vsense) v(linear_v) v(eaout)

* floor with no load: the amplifier drives EAOUT up against the skip-mode clamp
alterparam iheld=0
reset
op
wrdata window_floor.txt i(vsense) v(linear_v) v(eaout)

* thresholds: EAOUT forced down and back up through the comparator's hysteresis
alterparam rforce=10
alterparam iheld=200u
reset
dc vforce 1.1 0.3 -2m
wrdata window_rising.txt i(vsense) v(linear_v)
dc vforce 0.3 1.1 2m
wrdata window_falling.txt i(vsense) v(linear_v)
.endc
.end
