Emrip held discharge phase settled from EN low
* The held pump of the loop testbench, brought up by a transient because its operating point
* does not converge from scratch at ss_cold and ff_hot. make held-guess turns the end state of
* each corner into benches/held_guess.spice.
.param iheld=200u vfly=1.31 rforce=1e15 veaout=0
.param en_initial=0 ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
.include benches/held_pump.spice

* C_FLY held through 100 ohm, which settles within the run where the loop's inductor cannot
Rfly xps.ct fly_hold 100
Vfly fly_hold xps.cb {vfly}

* S3 load ramped in once the bias is up
Iload vload 0 pwl(0 0 1u 0 2u {iheld})

.control
set filetype=ascii
tran 2n 25u 24.9u
write held_end.raw
.endc
.end
