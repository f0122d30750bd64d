Emrip loop gain: discharge phase held at the 100 uA operating point
* Twice the 100 uA load flows while PH2 is held, as in the running pump's discharge half.
* vfly holds C_FLY at 1.31 V at every corner. The 100 uA regulation run averages 1.17 V at tt
* and 1.01 V at ff_hot, and a lower hold moves S3 toward triode and gives more margin, so the
* hold sits above them on purpose.
.param iheld=200u vfly=1.31 rforce=1e15 veaout=0
.param en_initial={vlogic} ten=1n
.include circuit/emrip.spice
.include benches/fixture.spice
.include benches/held_pump.spice
.include benches/held_guess.spice

* C_FLY held at its running average behind an inductor resonant near 1 kHz
Lfly xps.ct fly_hold 320
Vfly fly_hold xps.cb {vfly}

* S3 at its discharge-phase current
Iload vload 0 {iheld}

* Give Newton more iterations, because with the default limit it and its stepping fail on the
* whole pump and the transient fallback ends in a state that is not this one.
.options itl1=2000 gminsteps=100 srcsteps=100

.control
set wr_singlescale
set wr_vecnames

* Keep dynamic gmin and source stepping, and cut the transient fallback to 2 ns. Its end is no
* operating point, so the post script rejects any point that does not regulate.
optran 1 1 1 1n 2n 0
op
wrdata loop_op.txt v(eaout) v(vout) v(linear_v) i(vsense_p) v(xps.vmax) v(xps.pdrv) v(xea.vfb) v(vref) i(vmeter)
ac dec 40 10k 100meg
let loop_gain = -v(vout)/v(divider_top)
let tap_fb = v(xea.vfb)/v(divider_top)
let tap_skip = v(vfb_skip)/v(divider_top)
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
* stages of the path: VFB to EAOUT, EAOUT to 4 I_SUM, 4 I_SUM to PDRV, PDRV to S3's gate, S3's gate to VOUT
let stage_ea = v(eaout)/v(xea.vfb)
let stage_vi = i(vsense_p)/v(eaout)
let stage_pdrv = v(xps.pdrv)/i(vsense_p)
let stage_gate = v(xps.s3_gate)/v(xps.pdrv)
let stage_output = v(vout)/v(xps.s3_gate)
let ea_re = real(stage_ea)
let ea_im = imag(stage_ea)
let vi_re = real(stage_vi)
let vi_im = imag(stage_vi)
let pdrv_re = real(stage_pdrv)
let pdrv_im = imag(stage_pdrv)
let gate_re = real(stage_gate)
let gate_im = imag(stage_gate)
let output_re = real(stage_output)
let output_im = imag(stage_output)
let fb_re = real(tap_fb)
let fb_im = imag(tap_fb)
let skip_re = real(tap_skip)
let skip_im = imag(tap_skip)
wrdata loop.txt loop_re loop_im fb_re fb_im skip_re skip_im
wrdata loop_stages.txt ea_re ea_im vi_re vi_im pdrv_re pdrv_im gate_re gate_im output_re output_im
.endc
.end
