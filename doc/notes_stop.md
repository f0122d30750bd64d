# Stops at the VMAX shifter flips

**Cause.** With chgtol=1e-13 and reltol=1e-3, ngspice allows each capacitor 1e-16 C of truncation
error, which is 11 mV on the largest extracted capacitor of a shifter input (9 fF) and far more on
the gate charges beside it. The extracted VLOGIC inputs of the three VMAX shifters (phase1_on and
phase1_off for S1, s4_on and s4_off for S4, s3_on and s3_off for S3) carry nothing larger, so the
solver took steps of about 0.5 ns straight through each input edge. ngspice on a copy of the
function deck of mismatch sample 3 at tt, with every node written, shows it. After PH2 fell at
2.3359 µs, one 0.46 ns step took s4_on from 1.20 to 0.12 V, shift4 from 2.19 to 0.91 V and shift4_b
to −0.12 V. That step converged. 2.2 ns later one 0.55 ns step took delay2 from 1.10 to 0.42 V,
phase1_on from 0 to 0.81 V and phase1_off from 1.20 to 0.55 V, with shift1_b starting to fall. The
next step was cut to 2.5e-21 s without converging, at 2.34064 µs. Sample 5 (3.39061 µs) and the
overload run at tt (6.79062 µs) stopped at the same point of the cycle, 5.6 ns after a falling
clock edge, where the S1 shifter flips. The step run at tt stopped at 11.6637 µs, where the design
notes' look at a copy of its deck found the S4 flip crossed in one step. All four stop times agree
with those of the CI run of commit e2f6309.

**Fix.** Each of the six shifter inputs carries one lv NMOS capacitor of 2/1 µm (XTC1 to XTC6, 25 fF
above 0.4 V and 5 fF at 0 V in an AC run at tt). They are drawn in the VLOGIC timing row beside
the gates that drive them. The steps stay near 0.5 ns, but each one crosses less of an edge: on
sample 3 the largest change of s4_on in one step fell from 1.08 to 0.58 V. The truncation error
does not bound the step as such, so this cures these stops without proving that no other flip can
stop a run.

| Run at tt, extracted, chgtol=1e-13 | Before | After |
|---|---|---|
| function, mismatch sample 3 | stopped at 2.34064 µs (65 s) | reached 13 µs (76,759 iterations, 20,001 points, 254 s) |
| function, mismatch sample 5 | stopped at 3.39061 µs (154 s) | stopped at 1.12348 µs in the skip comparator |
| function, mismatch samples 1, 2, 4 and 6 to 10 | sample 10 stopped at 8.99 µs in the CI run | each reached 13 µs (76,148 to 109,803 iterations, 315 to 471 s) |
| overload | stopped at 6.79062 µs (196 s) | reached its end, peak 2.2628 V (44,810 iterations, 140 s) |
| step | stopped at 11.6637 µs (278 s) | reached its end, 51.8 mV (63,598 iterations, 17,497 points, 274 s) |
| soak, 0 to 100 µA and back over 62.5 µs | not run | reached its end, VOUT 2.1797 to 2.2225 V (404,558 iterations, 1,693 s) |

The design notes give 98,757 iterations for 28,959 points for the step run at the default chgtol,
so the fix keeps the cost of chgtol=1e-13. The function run at tt (`signoff sim`, extracted) still
meets both plateaus: 2.2108 V with 17.4 mV ripple in skip mode at 10 µA and 2.1924 V with 10.9 mV
in linear mode at 100 µA. It took 73,809 iterations, against the 74,128 that the design notes give
at chgtol=1e-13 before the fix. `signoff run signoff/power_stage.toml` ended SIGNOFF PASS, with the
largest shifter junction bias at 0.193, 0.207 and 0.176 V and the PDRV lag at 3.83, 4.80 and 3.24°
at tt, ss_cold and ff_hot (extracted). The step and overload runs at ss_cold and ff_hot (`signoff
sim`, extracted) reached their ends, with 63.3 and 50.5 mV and peaks of 2.2144 and 2.2897 V,
against 62.05 and 50.34 mV and 2.214 and 2.290 V in the CI run of commit e2f6309.

**Open.** Sample 5 now stops earlier, at 1.12348 µs, before any shifter flips. The skip
comparator's OUT_FULL fell from 1.36 to 0.94 V in one 2 ns step, and the next step never converged.
OUT_FULL has minimum gates alone on it. A 4/1 µm hv NMOS capacitor there ran sample 5 past 4 µs,
but the skip comparator's own testbench at tt then stopped at 49.35 µs at the same edge (OUT_FULL
1.26 to 0.79 V in one 2 ns step), so it was not kept.

Each mismatch sample that ran through after the fix met one of the two plateaus, as each did in the
CI run of commit b8b0f28 at the default chgtol, and took about the iterations that the design notes
give for the samples that ran through at chgtol=1e-13 before (84,769 to 119,620). These samples ran
in ngspice from copies of the decks that `signoff sim` writes, each with its own seed, two or three
side by side, and the figures were read with the function testbench's post script.
