Emrip loop gain: discharge phase held at the 100 uA operating point
* Twice the 100 uA load flows while PH2 is held, as in the running pump's discharge half.
* vfly is the average C_FLY voltage of a 100 uA regulation run at tt (1.31 V).
.param iheld=200u vfly=1.31 rforce=1e15 veaout=0
.param en_initial={vlogic} ten=1n
.include circuit/emrip.spice
.include benches/fixture.spice
.include benches/held_pump.spice

.control
set wr_singlescale
set wr_vecnames
op
wrdata loop_op.txt v(eaout) v(vout) v(linear_v) i(vsense)
ac dec 40 10k 100meg
let loop_gain = -v(vout)/v(divider_top)
let tap_fb = v(xea.vfb)/v(divider_top)
let tap_skip = v(vfb_skip)/v(divider_top)
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
let fb_re = real(tap_fb)
let fb_im = imag(tap_fb)
let skip_re = real(tap_skip)
let skip_im = imag(tap_skip)
wrdata loop.txt loop_re loop_im fb_re fb_im skip_re skip_im
.endc
.end
