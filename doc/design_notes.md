# Design notes

Each entry is a failure met while the first transistor cut of the pump was brought up at tt, with
its cause and the fix. Figures are from the schematic, run at tt in ngspice 45 unless an entry says
otherwise.

## Simulation

**Transient runs took 49 s for each microsecond of pumping.** ngspice lowers trtol to 1 as soon as
an XSPICE device is present, and every clock edge then cost about 100 time points. The decks set
xtrtol=7, which keeps trtol at its usual value with the bridges and d_cosim present (1.7 times
fewer time points), and chgtol=1e-13 (another 1.7 times on the power stage alone). A 0.6 µs run of
the power stage at 100 µA moved by 3 mV in average VOUT, 2 mV in ripple and 3 % in input current
under chgtol=1e-13, against the default. The whole pump now runs at about 30 s for each pumped
microsecond on one thread, and the device evaluations take over 80 % of it.

**The operating point failed, or came out far from the .ic values.** With `.ic` on VOUT or EAOUT,
gmin and source stepping failed and ngspice fell back to its transient operating point, which
starts every other node at 0 V and often ended with NaN or in a wrong state (EAOUT near 0.15 V).
The testbenches now find the operating point with EN low, where every block is off and the solve
is easy, and hold VOUT, EAOUT, VMAX and the two plates of C_FLY through 100 Ω switches. EAOUT and
C_FLY are let go at 2 ns, VOUT and VMAX at 2.5 µs, when the bias lines and the VMAX comparator have
started, and the loads follow. The switches are bench elements on the IP's nodes and stand for `.ic`, and
rshunt=1e12 gives every node a 1 TΩ path to ground (about 2 pA each).

## Controller

**C_FLY started discharged.** PH1 waited for the synchronised release, so every switch was open at
the operating point and C_FLY took 1.75 µs to charge through the weak skip-mode drive of S2, while
VOUT sagged. PH1 now follows EN at once (PH1 = EN and not PH2). Only the first toggle of PH2 waits
for the release.

## Mode window

**The planned skip floor carried no load.** The power stage delivers nothing below I_SUM = 0.145 µA
and needs 0.167, 0.212 and 0.320 µA for 10, 30 and 100 µA at 2.19 V, so I_SUM grows only 1.6 times
from 25 to 100 µA and the output current follows (I_SUM − 0.105 µA)² roughly. A floor at 0.6 of
the falling threshold then gives no capacity at all. The thresholds were moved up. The rising
threshold is 0.47·I_REF2 (about 0.245 µA, near 45 µA of load), the falling one 32/36 of that
(0.218 µA), and the floor 0.38·I_REF2 (0.20 µA, about 20 µA of capacity in the open-loop table of
the power stage). The floor gap is 0.018 µA, which mirror mismatch can close. This is the failing
case of design review R2, and the first-cut review (C1) shows that no ratio holds over the I_REF2
spread.

**The mode comparator took 0.4 to 1.1 µs to decide.** Its decision node ran at I_SUM/4 against a
few tens of nanoamperes. The comparison now runs at 2·I_SUM against 0.94·I_REF2, four times the
current, for about 1 µA more supply current by arithmetic.

**The mode-window testbench finds no operating point.** Its DC sweeps force EAOUT through 10 Ω and
stop where the mode comparator switches, and the floor point without load falls back to ngspice's
transient operating point and ends in a state that contradicts itself (EAOUT at 10 mV with LINEAR_V
high). A slow transient sweep of the forced EAOUT was tried instead. It ran through both edges, but
it read 0.39 µA rising and 0.07 µA falling, far from the 0.245 and 0.218 µA that the mirror ratios
give, so it is not trusted, and its floor phase without load stopped on "timestep too small". The
committed testbench is still the DC version, and both rows stay pending.

## Power stage

**The PDRV follower starved in skip mode.** With every cycle running in skip mode, 1 µA of sink
current barely covered the S3 gate charge, PDRV drifted up and S3 lost drive. The skip-mode sink
is now 3 µA.

**NDRV and PDRV came up a microsecond after enable.** The follower gates were charged by 0.1 µA from
VMAX in skip mode. That is now 0.3 µA, which by arithmetic brings the rails up in about 0.3 µs.
The rail delay after enable has not been measured since.

**Full follower bias in skip mode did not pay.** Running both followers and the gate shifts at
their linear-mode bias in skip mode raised the skipped share at 0 µA from 6 to 67 % at tt, but the
supply current rose from 60.0 to 62.6 µA, and the function testbench then stopped on "timestep too
small" at 6.4 µs. The change was not kept.

**VMAX stays on VIN for about 0.9 µs after enable with VOUT charged.** The VMAX comparator selects
VIN while disabled and its 0.4 µA bias is slow to flip, so S4's well pulls VOUT into VIN at about
80 µA. This is open (first-cut review C4). The testbenches hold VMAX for the first 2.5 µs. The
start-up testbench starts from VOUT at 0 V, where the problem does not arise, but there the pump
does not start at all (first-cut review C2): VOUT ends at −0.46 V with the 50 µA load.

## Error amplifier and skip comparator

**Skip mode could not hold V_LIN between the floor and the rising threshold.** With 1.5 µA of tail
the amplifier moved EAOUT by 25 mV in 1.5 µs and VOUT fell 30 mV/µs before the loop reacted. The
tail is now 6 µA in both modes and 6.5 µA in linear mode. R_C and C_C went from 300 kΩ and 2 pF to
450 kΩ and 1 pF, which settled a 100 µA start within 1.5 µs instead of about 2 µs.

**Gating the skip comparator kicked the divider tap.** Its tail was cut in linear mode. The input
pair's channel charge then moved VFB_SKIP by 20 to 30 mV each time the mode changed, and the
543 kΩ tap took microseconds to recover, so the comparator saw VOUT 250 mV higher than it was and
stopped pumping at 2.07 V. The comparator now stays biased in both modes, for about 5 µA more in
linear mode.

## Efficiency

Efficiency at 100 µA is the tightest row of the budget, so it is tracked from the first schematic.
The regulation testbench gives 49.4 % at tt (signoff run of 2026-12-19) and 43.8 % at ff_hot
(`signoff sim signoff/emrip.toml regulation --corner ff_hot --at iload=1e-4`, the same day),
against the specification's 45 %. At ff_hot the loop has not settled in the window (176 mV of
ripple), so the figure includes the cost of that swing, and the 10 MHz fallback is not tried yet.

## CPU time

Each testbench runs on one ngspice thread. Wall times at tt from the signoff run of 2026-12-19 on
a clean clone, with eight runs in parallel on eight cores:

| Testbench | Simulated time | Wall time |
|---|---|---|
| function | 8.5 µs | 160 s |
| regulation at 0 µA | 10 µs | 191 s |
| regulation at 10 and 100 µA | 6 µs | 113 and 129 s |
| step | 9.5 µs | 206 s |
| startup | 11 µs | 247 s |
| loop | operating point and .ac | 10 s |
| mode_window | operating points and DC sweeps | 188 s, ending in a failed operating point |

The whole spec check took 761 s. Start-up runs 7 s over the 4-minute budget when it shares the
machine with seven other runs.
