# Testbench lengths

Each whole-pump testbench ends once its windows hold what their steady rules need, and each deck
saves only the vectors that it writes. The hold of VOUT, VMAX, EAOUT and the divider tap still
ends at 2.5 µs and every window opens where it did, so only the stretches after the last event
that a window needs were cut. Every figure below comes from `signoff sim` on the extracted power stage with
chgtol=1e-13 and one ngspice thread. The machine was shared with other runs, so analysis times
scatter by 15 % or more, while iteration counts do not.

## Lengths and figures at tt

| Testbench | Length before | Length after | Analysis time before | After | Figures before | After |
|---|---|---|---|---|---|---|
| function | 13 µs | 13 µs | 378 s, 74,128 iterations | 264 s, 74,128 iterations | 2.2109 V, 3 bursts; 2.1924 V, drift −1.06 mV; 2 plateaus | 2.2109 V, 3 bursts; 2.1924 V, drift −1.06 mV; 2 plateaus |
| regulation, 0 µA | 26 µs | 18 µs | 301 s, 55,079 | 179 s, 40,359 | 2.2133 V, 37.35 µA | 2.2133 V, 37.35 µA |
| regulation, 10 µA | 10 µs | 7.5 µs | 263 s, 48,587 | 135 s, 39,627 | 2.2105 V, 5 bursts | 2.2111 V, 3 bursts |
| regulation, 25 µA | 10 µs | 7.5 µs | 306 s, 73,572 | 210 s, 53,357 | 2.2065 V, 4 bursts | 2.2068 V, 2 bursts |
| regulation, 50 and 100 µA | 6 µs | 6 µs | not run | not run | | |
| enable | 12 µs | 12 µs | 186 s, 35,917 | 145 s, 35,917 | drop 2.97 mV, first cycle 1.061 µs | drop 2.97 mV, first cycle 1.061 µs |
| step | 13 µs | 13 µs | 269 s to its stop at 11.66 µs, 121,414 iterations | 211 s to the same stop, 121,414 | no figure | no figure |
| overload | 7.6 µs | 7.6 µs | not run | 142 s to its stop at 6.79 µs | | no figure |
| startup | 13 µs | 13 µs | not run | 283 s, 75,809 | 6.265 µs (CI run of commit e2f6309) | 6.265 µs |
| startup_ramp | 23 µs | 23 µs | not run | 442 s, 112,375 | 3.46 µs (CI run of commit e2f6309) | 3.460 µs |

Saving fewer vectors alone took the runs at tt of function from 378 to 264 s (0.70), step from
269 to 211 s (0.79) and enable from 186 to 145 s (0.78), each for the same iterations and the
same figures. The step and overload runs at tt stop at the S4 shifter's flip, as in the CI run.

## Corners

The regulation figures at ss_cold and ff_hot come from runs of the old decks, read again by the
post script up to the new end of each run. The other testbenches keep their lengths and changed
only in the vectors that they save, so they were not run again at ss_cold or ff_hot.

| Load | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| 0 µA | 2.2103 V, 35.93 µA | 2.2104 V, 35.91 µA | 2.2136 V, 39.89 µA | 2.2136 V, 39.88 µA |
| 10 µA | no figure, quarters 4.7 mV | no figure, quarters 7.0 mV | 2.2106 V | 2.2108 V |
| 25 µA | 2.1934 V (linear) | 2.1936 V | 2.2068 V | 2.2071 V |

## Shorter function plateaus on the mismatch samples

Two shorter 10 µA plateaus were run on the ten mismatch samples at tt. Ended at 7 µs, it cost
sample 1 its second burst (the first at 4.86 µs, then about 2.35 µs apart). Ended at 8 µs, it
cost sample 10 its second burst (the first at 5.81 µs), so sample 10 met no plateau. On the 8 µs
deck samples 1, 2, 4, 6, 7, 8 and 9 met one plateau each, and samples 3 and 5 stopped on
"timestep too small" at 2.34 and 3.39 µs, as in the CI run. The 13 µs deck with fewer saved
vectors was not run on the samples. Its iterations at tt equal the old deck's, so its samples
should give the CI run's figures.

## What sets each length

| Testbench | Reason |
|---|---|
| function | Not cut. The 10 µA window opens at 4 µs and must hold two burst starts. On mismatch sample 10 the first comes at 5.8 µs and the period is about 2.3 µs, so the plateau keeps its 6 µs. The 100 µA plateau keeps 4.5 µs, because cut to 4 µs its drift at ff_hot grew from −0.3 to −1.7 mV while the level still settled. |
| regulation | At no load the second burst in the window starts at 16.61, 16.16 and 15.51 µs (tt, ss_cold, ff_hot), so the run ends at 18 µs. At 10 and 25 µA a period lasts 1.1 to 1.5 µs, and 7.5 µs holds two or three burst starts. The load sweep's 5 µA keeps 10 µs. |
| enable | Not cut. A first cut with the reference at 2.6 to 3.6 µs failed at ss_cold, where the pump runs until about 2.7 µs after the hold. A second kept the first edge at 4 µs and gave the no-load restart 2 µs where it has 3 µs. It kept the drop at every corner (2.97, 2.88 and 3.19 mV), but the first cycle under load at ff_hot moved from 1.161 to 1.261 µs, so the edges stay where they were. |
| startup, startup_ramp | Not cut. At ss_cold VOUT still rises by 3.2 mV over the last microsecond of startup and by 0.5 mV over that of startup_ramp, so a shorter run would read the settling time against a lower final value. |
| step | Not cut. Its 10 µA lead-in holds three bursts where two would do (about 0.7 µs), but that cut was not run at ss_cold or ff_hot. |
| overload | Not cut. It ends 0.5 µs after VOUT settles at ss_cold. |

## Run time of the spec check

The estimate below scales each testbench's CPU minutes in the CI run at the default chgtol
(commit b8b0f28, 633 minutes) by its ratio of iterations at tt after and before. The regulation
loads are weighted by their analysis times at tt before, with the 50 and 100 µA runs, which were
not run, taken as 200 s each. The sum is then scaled to the 374 minutes of the CI run at
chgtol=1e-13 (commit c6f7dc0). The last column also applies 0.79, the smallest of the three gains
that saving fewer vectors gave at tt, which may differ on another host. With 0.70 the whole
would come to about 251 minutes at chgtol=1e-13.

| Testbench | Iterations after/before | CI minutes, default chgtol | Lengths only | With fewer saved vectors |
|---|---|---|---|---|
| function | 1 | 273 | 273 | 216 |
| regulation | 0.832 (0.733, 0.816 and 0.725 at 0, 10 and 25 µA) | 157 | 131 | 103 |
| startup_ramp | 1 | 61 | 61 | 48 |
| startup | 1 | 50 | 50 | 40 |
| step | 1 | 45 | 45 | 36 |
| overload | 1 | 28 | 28 | 22 |
| enable | 1 | 19 | 19 | 15 |
| Whole, default chgtol | | 633 | 607 | 479 |
| Whole, chgtol=1e-13 | | 374 | 358 | 283 |

The longest run, function on mismatch sample 2, took 26.9 minutes at the default chgtol. Its
length is unchanged, so with fewer saved vectors it comes to 18.8 to 21.3 minutes there. At
chgtol=1e-13 the longest run took 17.2 minutes before these changes (function on mismatch
sample 5, CI run of commit 35c9c88).
