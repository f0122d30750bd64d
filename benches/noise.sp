Emrip output noise: discharge phase held at the 100 uA operating point, loop closed
* ngspice has no periodic noise analysis, so this is an estimate. The pump is held in its
* discharge phase as in the loop testbench, and .noise reads VOUT's noise with the loop closed
* through the divider. The switching is not in it: the noise that the clock folds down, and the
* ripple, are not counted. The SoC's 10 kohm reference source is in the deck, so its thermal
* noise is counted; the reference's own noise is not.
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

* The same Newton limits as the loop testbench's, for the same operating point
.options itl1=2000 gminsteps=100 srcsteps=100

* ngspice's noise analysis does not run on KLU, so this deck takes the Sparse solver
.options sparse

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 1n 2n 0
op
wrdata noise_op.txt v(eaout) v(vout) v(linear_v) v(xea.vfb) v(vref) i(vmeter)
* Up to 10 MHz, half the 20 MHz clock. .noise needs an input source with an AC value; the
* output noise does not depend on which, and the loop's injection source is at 0 V here.
noise v(vout) vinj dec 20 1k 10meg
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
