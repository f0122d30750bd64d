# Design notes

Each entry is a failure met while the pump was brought up, with its cause and the fix. The first
transistor cut's entries come first in each section, then those of the second cut. Figures are
from the schematic in ngspice 45, from `signoff sim` at tt unless an entry names a corner or
another run.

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

**The function run stopped on "timestep too small" at 5.09 µs.** It happened on the second cut at
tt with reltol=1e-3. Six runs of the same deck with one option changed each were compared:
maxord=2 stopped at the same kind of step, while klu, vntol=1e-5 with abstol=1e-11, and
reltol=3e-4 ran through, the last at 56 s for each simulated microsecond against 29 s. The KLU run
gave the same waveform as the reltol=3e-4 run to the eye, so every deck now runs with klu. Whether
this cures the stops at the other corners and on the mismatch samples is shown only by the whole
signoff run.

**The divider tap and VREF were kicked at enable.** When the bias lines came up, the input pairs'
tails rose from ground, and their gate charge lifted the tap by up to 0.22 V and VREF by 16 mV.
The tap settles through about 0.5 MΩ with a time constant near 2 µs. The amplifier then saw VOUT
far from its value and wound EAOUT down against the held VOUT, so the pump ran in linear mode
into the 100 Ω hold and VOUT overshot to 2.25 V at its release. The testbenches now hold the tap
(VOUT times 0.3/2.192) and EAOUT with VOUT until 2.5 µs. The kick itself is a fault of the
circuit, which the startup and enable testbenches still include (design review X9). Since the
tails were made to come up within 1.3 µs of EN (see the error amplifier's entries), the kicks are
over well before the release, and from 1.5 µs the EAOUT hold follows the corner (see the whole
pump).

**The loop testbench's operating point failed with the second cut.** Newton, gmin stepping and
source stepping all failed, and the transient fallback ended in a state with VOUT near −0.7 V.
With itl1=2000 and dynamic gmin stepping the solve converges at tt. The testbench also found a
second solution in skip mode, because with PH2 held the floor alone can carry the load at the
same VOUT, so it holds LINEAR_V high through 100 Ω, as the running pump has it at 100 µA.

**The loop testbench read ss_cold and ff_hot from a transient that had not started.** At both
corners Newton, dynamic and true gmin stepping and source stepping all fail on the held pump, and
ngspice then takes the end of its 2 ns transient fallback as the operating point. At that instant
VIN has charged its 100 nF through 1 Ω only to 0.93 V (ss_cold), so the VOUT of 1.05 and 0.87 V
that the testbench printed belonged to no DC solution, and the AC sweep ran about it. The held
point exists. A 25 µs transient of the held testbench from EN low (C_FLY held through 100 Ω in
place of the inductor, the load ramped in over 1 µs) settles at ss_cold with VOUT at 2.1925 V,
EAOUT at 0.869 V, PDRV at 0.479 V and 0.245 µA of I_SUM, and at ff_hot with VOUT at 2.1927 V,
EAOUT at 0.743 V and PDRV at 0.931 V. Seeded with those node voltages, the operating point
converges at once at both corners. At ss_cold, seeds of the power stage, the V-I converter, the
skip comparator and the top-level nodes were each needed, while the amplifier's and the mode
comparator's were not, so no single node is to blame. There, a tt-valued seed (as it stands or
shifted with VIN), a C_FLY voltage of 1.18 V, a transistor load in place of the ideal sink and
gmin=1e-10 each left the solve failing, and a 30 µs optran fallback stopped without a point.
The loop testbench now seeds every node from `benches/held_guess.spice`. `make held-guess` runs
the held_settle testbench (the held pump brought up from EN low for 25 µs, C_FLY held through
100 Ω, the load ramped in from 1 to 2 µs) at the three corners in parallel, and
`benches/make_held_guess.py` writes the last point of each run as one column of that file,
chosen by vdd. The post script rejects an operating point whose VFB is more than 2 mV from VREF
or whose VOUT is outside 2.2 V ±3 %, so a fallback state can no longer give a figure.

**The loop testbench's operating point failed at tt as well after the bias fixes.** After the
fixes of the error amplifier, the skip comparator and the V-I converter, dynamic and true gmin
stepping and source stepping all failed at tt too, and the transient fallback ended at VOUT
0.97 V and EAOUT 0.04 V. The new error amplifier alone, or the new V-I converter alone, was
enough to cause it. A circuit change that moves the held state needs `make held-guess` again.
After it was run on the merged blocks (about 4 minutes for the three corners), the point
converges at every corner with VFB within 0.09 mV of VREF.

**Every time step was capped at 1 ns.** Without a fourth `.tran` argument, ngspice takes the print
step as the largest time step, so the `.tran 1n` of the whole-pump testbenches set about 1,250 time
points in each microsecond that the pump rests. On an idle clock edge only the clock source and the
controller's input bridge move, and the pulse's four corners in each cycle set about 25 points,
because ngspice cuts the step to a tenth after every breakpoint. The five whole-pump testbenches
now let steps grow to 10 ns, which leaves about 520 points in an idle microsecond. A pumped
microsecond still costs about 1,900, because each edge of PH2 takes about 35 steps of 0.1 to 0.3 ns
through the gate drivers and level shifters. The function testbench was run at tt from one deck
that signoff wrote, in ngspice outside signoff on one thread. The CPU times scatter by about 15 %
with the machine's load, and the iterations do not:

| Integration | CPU time | Accepted / rejected points | Iterations | 10 µA plateau | 100 µA plateau |
|---|---|---|---|---|---|
| gear, 1 ns (before) | 279 s | 25,913 / 4,127 | 117,872 | 2.2114 V, 19.86 mV | 2.1911 V, 8.66 mV, drift 3.44 mV |
| gear, 10 ns | 273 s | 18,329 / 4,163 | 102,695 | 2.2115 V, 19.83 mV | 2.1912 V, 8.93 mV, drift 3.43 mV |
| trap, 1 ns | 205 s | 21,700 / 1,722 | 97,635 | 2.2115 V, 19.57 mV | 2.1913 V, 8.69 mV, drift 3.24 mV |
| trap, 10 ns | 170 s | 14,510 / 1,772 | 80,287 | 2.2115 V, 19.55 mV | 2.1912 V, 8.85 mV, drift 3.42 mV |

The four VOUT traces lie on one line over the 100 µA plateau. Their pk-pk figures differ only
because the window's first sample falls on a plateau that still creeps. With gear, the 10 ns
ceiling pays where the pump rests and little where it pumps. At ss_cold the function testbench with
the ceiling gave 2.1989 against 2.1988 V at 10 µA and 2.1909 V with 7.47 against 7.50 mV pk-pk at
100 µA, and the same verdict (one plateau, because 10 µA shows no burst). The figures of every
whole-pump testbench at tt, before and after, are in the CPU table.

**The 10 ns ceiling stopped the merged cut.** After the steered floor, the parked clamp tail and
the cascoded skip comparator were merged, a spec run with the 10 ns ceiling stopped on "timestep
too small" in the no-load regulation run at 0.47 µs at tt and 1.94 µs at ss_cold and in startup at
4.80 µs at tt. The no-load stop at tt falls in a stretch where nothing in the power stage
switches, after the steps had grown. The three decks that signoff wrote were rerun in ngspice with
the ceiling at 1, 3 and 5 ns to 4 µs, and with 2 ns to their ends, and each ran through. The
decks now let steps grow to 2 ns only. With it the no-load run at tt gives 36.87 µA in 109 s and
startup at tt gives 6.87 µs in 240 s.

**Trapezoidal integration stopped the 100 µA regulation run.** Trap cut the CPU time of the
function testbench by a quarter to two fifths with the same figures (above), and at ss_cold it gave
the same verdict with VOUT within 0.2 mV. The regulation run at 100 µA at tt then stopped on
"timestep too small" at 4.21 µs with the 10 ns ceiling and at 4.26 µs without it, both just after a
rising clock edge, where gear runs through. Trap also started the start-up run one clock cycle
late, because LINEAR rose 34 ns later and missed the clock edge at 1.36 µs (settle_us 6.82 against
6.77 µs). The testbenches keep gear.

**The no-load regulation run spent most of its 40 µs at rest.** With VOUT held at 2.195 V, below
the skip band, the pump ran into the 100 Ω hold from 1.0 µs and burst on to 2.2262 V at 3.14 µs,
and the next burst came only at 18.06 µs. The steady no-load period is 10.45 µs at tt, 7.0 µs at
ss_cold and 12.5 µs at ff_hot. The 15 µs given before was this first rest. The no-load run now
holds VOUT at 2.211 V, inside the band, so the pump rests through the hold after a 0.6 µs burst
while the skip comparator starts, and the first burst starts at 5.8 µs at tt, 7.1 µs at ss_cold and
5.5 µs at ff_hot, where the second follows at 18.0 µs. The run ends at 26 µs, which holds two burst
starts for any period up to 20 µs. One period gives the figures of the later ones: the old run's
two periods at tt gave 37.086 and 37.085 µA, and the new run gives 37.091 µA.

**A skip-band hold for the 10 and 25 µA plateaus failed at ss_cold.** The same hold at 2.211 V, the
10 µA band's average at tt, was tried on the function testbench and on regulation below 40 µA. At
tt it removed 2.3 µs of pumping from each lead-in and read a settled window. The old hold also
leaves the divider's slow charge (its time constant is near 2 µs) below the band, so the old 10 µA
window from 4 to 10 µs read 2.2114 V while a 20 µs run from the same hold settled near 2.2104 V
after about 13 µs (the burst periods read 2.2120, 2.2109, 2.2106, 2.2106, 2.2103, 2.2104, 2.2104
and 2.2105 V), and the new hold read 2.2101 to 2.2102 V from its first period. At ss_cold, where 10
µA runs every cycle at the floor near 2.199 V, VOUT then fell through the whole 10 µA window of the
function testbench (drift −14 mV), so the hold is no settled state there. The function testbench at
ss_cold with this hold and the 10 ns ceiling stopped on "timestep too small" at 3.08 µs, though
each change alone ran through and itl4=40 did not help. A hold at 2.233 V, which kept three bursts
in the function window, raised the 100 µA drift at tt from 3.42 to 3.61 mV (both with trap and the
ceiling). These testbenches keep the 2.195 V hold.

**The function run at tt stopped on "timestep too small" at 2.84 µs once the floor was steered.**
The stop fell on a flip of the S3 shifter in the power stage at an edge of PH2, with `shift3_b`
at −0.22 V, as in design review Y3. The same netlist with `XMpass_d` listed after the steering
switches instead of before them ran to its end and met both plateaus, so the stop is the marginal
convergence at those nodes, moved by the order of the matrix, and not a fault of the V-I
converter. The instance order of the drive path is therefore kept as it is.

## Controller

**C_FLY started discharged.** PH1 waited for the synchronised release, so every switch was open at
the operating point and C_FLY took 1.75 µs to charge through the weak skip-mode drive of S2, while
VOUT sagged. PH1 now follows EN at once (PH1 = EN and not PH2). Only the first toggle of PH2 waits
for the release.

**High-side gate charge could be drawn from a VMAX that nothing drove.** The controller now takes
READY from the power stage through one synchronising flop, and no cycle starts unless READY was
high at the previous rising edge. PH1 still follows EN at once.

**Linear mode runs at 10 MHz.** On the extracted power stage with the trial's level-shifter
keepers, the pump reached 43.3 % at 100 µA and ff_hot with 20 MHz in both modes, against the
specification's 45 %. The trial that halved the
rate in linear mode only reached 53.7, 60.6 and 48.3 % at tt, ss_cold and ff_hot (Power stage on
the extraction). The controller therefore starts a linear cycle only at every second rising edge
and holds PH2 for a whole clock period, while skip cycles keep 20 MHz, because the skip-mode
floor's load range rests on it. CLK stays at 20 MHz.

| Register | Clock edge | Function |
|---|---|---|
| release_sync | rising | two-flop release of EN |
| pump_req_sync, linear_sync, ready_sync | rising | one synchronising flop each |
| slot | rising | toggles at every edge once released, and a linear cycle starts only where it is high |
| slow | rising | linear mode, follows linear_sync at an edge where phase_pos, phase_late and phase_neg agree |
| phase_pos | rising | toggles at the start of every cycle |
| phase_neg | falling | copy of phase_pos, which ends a skip cycle |
| phase_late | rising | copy of phase_pos at every edge that starts no cycle, which ends a linear cycle |

PH2 = slow ? (phase_pos XOR phase_late) : (phase_pos XOR phase_neg), and PH1 = EN and not PH2. Every decision uses
PUMP_REQ, LINEAR and READY as taken at the previous rising edge, and no cycle starts without READY.

| Mode | Cycle starts at | PH2 high | Cycle |
|---|---|---|---|
| skip (PUMP_REQ without LINEAR) | any rising edge from the third after release | the clock-high half, 25 ns | 50 ns |
| linear (LINEAR) | the fourth rising edge after release and every second one after it | the whole following clock period, 50 ns | 100 ns |

PH2 is glitch-free because at each clock edge at most one input of the XOR and its mux moves:
phase_pos at a cycle start, phase_late at the next rising edge, phase_neg at the falling edge, and
slow only at an edge where the other three agree and no cycle starts. phase_late holds at every
edge that starts a cycle, so that it does not move with phase_pos through back-to-back skip
cycles. A change of LINEAR therefore takes effect only between cycles, a linear cycle in progress
always runs its whole period, and the first cycle of the new mode can start one to three edges
after the first edge that decides with the new LINEAR.

**A mode change could pulse PH2.** The first controller of this kind selected between the two
copies ahead of one XOR. At a mode change the toggle and both copies agree, so with the toggle
high both inputs of the select are high, and a mux that dips for a gate delay while its select
moves gives a PH2 pulse of that length. The select now follows the two XORs, whose outputs are both
low at a mode change, and it sits in a module of its own (rtl/emrip_phase_select.sv, kept whole
through synthesis), because Yosys had folded the expression back into a mux ahead of one XOR.
The routed netlist holds one sg13g2_mux2_1 fed by two sg13g2_xor2_1. The logic is unchanged, so
the testbench figures below stand, and the flow gave 13.711 and 14.463 ns of setup slack and 0.292
and 0.124 ns of hold slack at the slow and fast corners (`make flow` at commit 82261c6).

**Testbench and reset test.** `make logic` runs the controller's testbenches in Icarus
(`benches/logic/`). A checker that sees only the controller's pins rebuilds each cycle from the
previous rising edge's PUMP_REQ, LINEAR and READY and the two-edge release, and compares every pin
1 ps after any pin moves. It keeps its own slot, high from the fourth edge after release, and its
own mode, which follows LINEAR at the edges where the controller's toggle and its rising-edge copy
agree, as rebuilt from the cycles it has decided. It counts these failures:

| Count | Failure |
|---|---|
| overlap | PH1 and PH2 high together |
| enable_low | a phase high while EN is low |
| ph1_rule | PH1 other than EN and not PH2 |
| before_ready | PH2 high before READY was taken |
| ph2_low_half | PH2 high in the clock-low half outside a linear cycle |
| wrong_cycle | PH2 low in a cycle that runs, or high in one that skips |
| skip_left_ph1 | PH1 low or PH2 high in a skipped cycle |
| ph2_too_long | PH2 high for longer than one clock period |
| unknown | PH1 or PH2 unknown after EN was first low |

The controller alone runs 20,000 cycles of fixed-seed stimulus (EN toggles, late READY, PUMP_REQ
and LINEAR moving within 2 ns of either edge), and the same checker watches the `controller`
instance inside the real-number model through load steps between 0 and 100 µA, VIN at 1.35 and
1.6 V and two EN falls, one of them inside PH2. The model testbench's clock is offset by 0.25 ns,
half the model's step, so that no model output moves at a clock edge. A coverage minimum that a
run misses counts as a failure: cycles run, skipped and held by READY, linear cycles and those
without PUMP_REQ, skip cycles and back-to-back ones, mode changes to linear, to skip and delayed
by a cycle in progress, EN falling inside PH2, inside a linear PH2 with the clock low and with the
clock low, late READY, changes near an edge, and any input that moved at the very edge. The
checker cannot see a glitch in a zero-delay simulation, so PH2's glitch freedom rests on the
structure above. The reset test drives EN from unknown to low with the clock stopped and every
input unknown, holds a second controller's EN low from time zero under a running clock, releases
both, and samples PH1 and PH2 every 0.5 ns.

In `signoff sim signoff/emrip.toml logic` at commit e556359, failures = 0 and reset_unknowns = 0,
and the whole command took 18 s. The coverage was:

| Count | Controller alone | Inside the model |
|---|---|---|
| cycles run, skipped, held by READY | 8,053, 5,672, 1,077 | 252, 393, 0 |
| linear cycles at 10 MHz (without PUMP_REQ) | 4,078 (2,028) | 84 (14) |
| skip cycles at 20 MHz (back to back) | 3,975 (2,832) | 168 (155) |
| mode changes to linear, to skip, delayed | 342, 211, 142 | 3, 3, 3 |
| EN falls (in PH2, in a linear PH2 with the clock low) | 316 (76, 24) | 2 (1, 0) |

Mode changes to skip are fewer than those to linear because EN low returns the controller to skip
mode without one. The planted fault, PH2 taken from the toggle flop alone, gave 54,107 failures
(52,805 alone and 1,302 inside the model). Hand-made mutants each gave failures: PH2 closed by the
falling-edge copy in both modes (13,135 alone), a linear cycle at every edge (19,539), the slot
started high (54,502), slow changed without waiting for agreement (499), and phase_late copied at
every edge (72 alone, 2 in the model). Earlier mutants of the 20 MHz controller (PH1 without EN,
no READY gate, unsynchronised requests, a one-flop release, a synchronous reset on any flop) each
gave failures, and those without an asynchronous reset gave unknowns in the reset test too. They
were not rerun on this controller.

**Model at 10 MHz.** The real-number model runs the controller's RTL and integrates each
switch's current over the PH1 and PH2 that the controller gives, so its equations needed no change.
In `signoff sim signoff/emrip.toml model --corner tt` at commit e556359, vout_error_mv was 0.88
(limit 10) and load_reg_pct 1.00 (stretch limit 0.5, missed as before at 1.01). The transistor
pump at 100 µA ran in linear mode with PH2 high for 50 ns in every 100 ns, at 2.1934 V against
the model's 2.1926 V.

**$isunknown misread known outputs.** In Icarus 13, `$isunknown({ph1, ph2})` returned 1 with both
bits known, so the first controller run counted every check as unknown. The checker and the reset
test use `(ph1 ^ ph2) === 1'bx` instead.

**Flow.** `make flow` takes the controller through the stock OpenROAD flow on sg13g2_stdcell
(`flow/run_flow.py`) in a folder of its own, then checks the final layout's routing and times
6_final.odb with its SPEF at each corner alone, with a 5 % derate on every delay. The clock is
20 MHz with both edges used. A linear cycle spans two rising edges, but every flop is timed over
one clock period, which is the stricter check, so no path is declared multicycle. PUMP_REQ,
LINEAR, READY and EN are constrained at 10 ns, a fifth of the period, so the synchronisers' inputs
and EN's recovery and removal stay timed. EN's release is
asynchronous all the same, and it is harmless near an edge because every flop but the synchronisers
holds its reset value through the first edge. The die is 140 µm square around a 100 µm core, which
the power ring needs. Synthesis gives 32 cells, 10 of them flip-flops. Figures from `signoff sim
signoff/emrip.toml flow` at commit e556359:

| Figure | slow (1.08 V, 125 °C) | fast (1.32 V, −40 °C) |
|---|---|---|
| worst setup slack | 13.729 ns (phase_neg to PH1) | 14.470 ns |
| worst hold slack | 0.294 ns | 0.124 ns (release synchroniser) |

The router's report, its last-iteration metric and a routing check of the final layout each give 0
violations. The routed netlist then passes the controller-alone testbench and the reset test
(netlist_failures = 0, netlist_reset_unknowns = 0), with cell models that Yosys writes from the
typical Liberty, because Icarus rejects the specify blocks of the kit's own models. The flow took
99 to 101 s on two cores, and `make flow` 1 min 46 s. The 20 MHz controller gave 13.959 ns and
0.117 ns with 15 cells, 7 of them flip-flops, from commit 1eecff9 to 14f377a.

When EN falls with both phase flops high, their resets reach Q 37 ps apart at the slow corner
(OpenSTA on the routed netlist, without derate), less than the XOR's own delay of about 120 ps, so
PH2 can show at most a runt pulse while PH1 falls. That pulse was not simulated at the power stage.
phase_late is reset with them and can give the same runt in linear mode, and its skew was not
measured.

## V-I converter and mode window

I_REF2 is VREF forced across R1 by a small OTA and an NMOS follower. R1 is two rppd segments of
w=0.5u and l=480u in series, each the geometry of R_N/4 and R_P/4, so I_REF2 is about 0.6 µA and
tracks the replica resistors. I_REF2 feeds a PMOS bank and, through one PMOS copy, an NMOS bank
of unit u = I_REF2/17. The floor and both thresholds are separate unit instances of that NMOS
bank, and the mode comparator compares 4·I_SUM against them.

| Quantity | Instances | In units u |
|---|---|---|
| skip floor I_SKIP | `XMfloor1` to `XMfloor6` | 6 |
| falling threshold | `XMfall1` to `XMfall20`, against 4·I_SUM | 5 |
| rising threshold | `XMfall*` and `XMrise1` to `XMrise8`, against 4·I_SUM | 7 |
| drive-path floor | `XMskip_d` (a PMOS copy, 1.27/17 of `XMbank_p`), plus `XMtrack_p` less `XMtrack_n` | 6, plus 0.9 at ss_cold, 0.5 at tt and 0 at ff_hot |

The skip floor is a current limit, not a loop. In skip mode each V-I stage draws only on I_REST,
and the surplus I_REST − I_EA reaches the summing node through a common-gate device, so
I_SUM = I_SKIP + max(0, I_REST − I_EA). In linear mode I_SUM = I_REST + I_SKIP − I_EA. The mode
path gets there with a switch that shorts its common-gate device out. The drive path instead
steers I_SKIP into the V-I node, so its I_SUM passes the common-gate device in both modes. A
shunt clamp on EAOUT, a differential pair with 1 µA of tail referred to a quarter-scale replica
of the V-I stage, holds EAOUT about 3 u of I_SUM beyond the point where the floor takes over,
so the amplifier does not wind up. An EAOUT clamp that closes a loop through the matched mode
path was not built, because its loop runs through the amplifier's R_C·C_C and the mode path's
1 MHz poles and cannot be both accurate and stable.

The figures below are from `signoff sim` on the schematic with the clamp tail parked in linear
mode. The gaps are shares of I_SKIP.

| Corner | Falling (µA) | Floor (µA) | Rising (µA) | Floor gap | Linear gap |
|---|---|---|---|---|---|
| tt | 0.171 | 0.215 | 0.251 | 20.6 % | 17.0 % |
| ss_cold | 0.151 | 0.194 | 0.230 | 22.0 % | 18.8 % |
| ff_hot | 0.191 | 0.238 | 0.277 | 19.7 % | 16.3 % |
| tt, 10 mismatch samples | 0.162 to 0.186 | 0.193 to 0.230 | 0.238 to 0.273 | 15.7 to 22.5 % | 14.5 to 23.3 % |

By the ratios the floor is 6 u (0.216 µA at tt) and the thresholds 7 u and 5 u (0.252 and
0.180 µA). The floor and the rising threshold read within 0.5 % of that. The falling threshold
reads 5 % low because the testbench ramps I_SUM down at about 0.015 µA/µs and the decision node
takes about 0.6 µs to leave its linear-mode level. By the ratios alone the floor gap is 16.7 %.

**The mode path's I_SUM could not fall below 0.27 µA in one mismatch sample.** I_SUM is about a
quarter of I_REST + I_SKIP − I_EA, so a 10 % error in I_REST or I_EA moves it by 40 %. I_REST
was one 0.3/1 µm device and the I_EA mirror 2/1 µm, and in sample 3 the pump stayed linear with
EAOUT at its upper limit. I_REST is now 17 bank units and the I_EA mirror 9.5/8 µm, each near
0.5 % of sigma, which costs a pole near 1 MHz on the mode path.

**The floor carried only about 10 µA at ss_cold.** With the bias fixed, the 10 µA plateau of the
function testbench at ss_cold ran every cycle at the floor and settled at 2.200 V, below V_SKIP,
with no burst, and the regulation testbench at 10 µA went to linear mode (2.193 V). The floor's
overdrive is fixed by the ratios (I_SKIP·R_N is 12/17 of VREF at every corner), so its charge per
cycle falls with the switches' k'. The waveforms of that run show S2 limiting: in PH1 the bottom
plate of C_FLY only falls to about 0.37 V, while S3 pulls it to within 0.07 V of VIN in PH2. The
attempts below are diagnostic runs of the function deck in ngspice outside signoff, judged by the
project's post script, on the schematic.

| Attempt | 10 µA at ss_cold | 100 µA drift | Kept |
|---|---|---|---|
| drive-path floor of 7 u, before the steering below | bursts every 2 µs | 5.0 mV at tt (signoff sim), 4.0 mV at 6.5 u | no |
| four-fold copy into ISUM_N raised to six-fold | S2 now reaches triode and S3 limits, one burst in the window | 3.6 mV at ss_cold | no |
| drive-path floor of 7 u with the steering and C_C below | three bursts, 2.2098 V | 0.0 mV at ss_cold, 0.1 mV at tt | no, 100 µA stays in skip mode at ff_hot (2.2012 V), because the mode path then reads 1 u less than the drive path |
| floor that tracks the corner, kept | two bursts, 2.2095 V | 0.5 mV at ss_cold, −0.3 mV at ff_hot | yes |

The kept floor adds a current to the drive path's 6 u that is 0.36 of the bias core's VGS/R
current less about 5 u of I_REF2 (`XMtrack_p`, `XMtrack_n`). The bias core's current is 0.509,
0.511 and 0.489 µA at tt, ss_cold and ff_hot, against I_REF2 of 0.611, 0.558 and 0.673 µA, so the
drive floor comes to 6.8, 7.2 and 6.3 u in an operating point of the V-I converter alone. The mode
path keeps its 6 u, so the mode window is unchanged, and at ff_hot the drive floor is the 6 u
that kept 100 µA linear. The difference is small against its parts, so its mismatch (an estimated
0.1 u of sigma from the two copies) is a larger share of it than of a ratio.

**The floor units stayed on in linear mode.** ISUM_M rises to about VIN − 0.5 V as I_SUM goes to
zero, where the NMOS bypass of the floor lost its gate drive and left the floor units sinking
from ISUM_M. The bypass is now a transmission gate.

**The threshold units worked in triode.** With the cascode gate on the bank line, the units sat
at 0.12 V of drain voltage and the thresholds read 15 % low. The cascode gate now comes from a
unit diode at 4 u, which puts the units at about 0.35 V.

**The NMOS bank took 5 µs to settle.** Its gates held about 4 pF against the 0.6 µA of I_REF2.
The units were shrunk to 0.3/17 µm, which still gives about 1.4 % of sigma per ratio. A start-up
kick into the bank was tried and removed. Once the units were small it no longer shortened the
settling, it leaked about 4 % into the bank at ss_cold while armed, and the loop testbench's
operating point failed with it. I_REF2 itself is within 2 % in 0.54 to 0.83 µs after EN, but the
bank copies took 2.1 to 2.6 µs, and until they were up the thresholds were empty, so the mode
comparator read linear mode whatever I_SUM was.

**The NMOS bank now starts from a boost that stops itself.** A copy of about 4·I_REF2
(`XMboost`) charges the bank through a PMOS switch until a sense device of about 14 units
(`XMstart_sense`) carries more than a PMOS copy of about 7 units, which leaves a factor of two
of margin on either side at every corner. Until then the flag also holds IREF_M low, so the mode
comparator reads skip mode. Once the bank is up the switch's gate sits at VIN and the boost
carries no current, so nothing leaks into the bank. In a 6 µs run of the bias testbench at
ss_cold the bank's final voltage agrees with that of the unboosted bank within 1 µV. The bias
testbench gives bank_startup_us of 0.98, 1.02 and 0.93 µs at tt, ss_cold and ff_hot, against 2.35,
2.59 and 2.12 µs before. While the flag is set, that testbench's threshold source also carries
the hold current, which shows as about 30 µA before the bank is up.

**The bias core did not start while VIN ramped with EN high.** The kick into ref_drain was armed by
the ENA edge and ran until the core's copy charged its gate node, so with EN high from the start it
came and went while VIN was still below about 0.8 V, and mirror_gate then sat within 0.1 V of VIN
(design review U10). In the bias testbench's ramp (VIN from 0 in 10 µs, EN high) with the old
start-up, I_REF2 came within 2 % 13.6 µs after VIN was up at ss_cold (run to 40 µs) and 3.39 µs
after at tt, in ngspice on copies of the deck. The start-up now lets a copy of the core's current
(`XMsu_sense`, half of `XMp_r1`) race a weak sink (`XMsu_sink`), and the kick charges ref_drain
while the sink wins, so it acts whenever the core is off and EN is high. The sink's gate is EN
itself. A long PMOS pull-up whose gate sat at VSS while VIN ramped drew its channel charge from the
sense node, which fell to −0.4 V and held the kick off, and a sense device on ref_gate stopped the
kick so close to the operating point that the core and the kick oscillated.

The figures are from `signoff sim` of the bias testbench on the schematic, except the start-up's
draw, which is an operating point of the same deck in ngspice with a 0 V meter in series with the
sink (not committed). ramp_settle_vin_v is VIN at the moment I_REF2 enters its 2 % band for good.
EN low leaves the sink without current.

| Corner | bias_startup_us (before) | ramp_startup_us | ramp_settle_vin_v | Start-up draw |
|---|---|---|---|---|
| tt | 0.575 (0.637) | 0 | 1.133 V | 21.1 nA |
| ss_cold | 0.733 (0.837) | 0 | 1.235 V | 9.4 nA |
| ff_hot | 0.603 (0.545) | 0 | 1.063 V | 37.9 nA |

The core now starts at a VIN of about 0.65 V at ff_hot to 0.9 V at ss_cold, and I_REF2 is within
2 % before VIN is up, so ramp_startup_us reads 0 at every corner. The NMOS bank's boost needs no
change, because its sense pair compares two copies of the bias and not an edge, and
ramp_bank_startup_us also reads 0. The phase margin of the I_REF2 loop is unchanged (86.9°, 87.3°
and 86.9°).

The whole pump's enable testbench at tt (`signoff sim` with the extracted power stage) gives a
drop of 2.99 mV and a restart dip of 8.89 mV, against 2.94 and 8.86 mV with the old start-up in
the same deck. No pump cycle runs after the restart in that window, because at no load VOUT is
still falling toward the skip threshold (2.2084 V at the end). The startup testbench has no VIN ramp yet, so the whole pump's power-on with EN
high is not run.

**The skip-mode clamp kicked the tap at a mode change.** Its 1 µA tail was switched at its
source, so its 40 µm² channel turned on and off with the mode, and the gate charge dipped
bank_gate by 21 mV. Once the bias mirrors of the amplifier and the skip comparator were made
small (see the amplifier's entries), that dip reached their tails and kicked the tap by 4.9 mV at
tt (ota, tap_kick_mv). The switch now sits on the drain side of a 10 µm² tail, which leaves
0.81, 0.73 and 0.87 mV at tt, ss_cold and ff_hot. Steering the tail current into VIN in linear
mode instead gave 1.7 mV at tt, because its drain then swung further.

**The mode comparator read late on a slow ramp.** Its decision node slewed half the supply on a
10 % overdrive of a few tens of nanoamperes. A follower pair around the first inverter now holds
the node within a V_GS of the inverter output. The falling edge still lags by about 0.6 µs on
the testbench ramp.

**Two mismatch samples stopped on "timestep too small".** Both stopped at the rising mode edge
with reltol=1e-3. The mode-window testbench now sets reltol=1e-4, and all ten samples run.

**The drive and mode paths disagreed by 10 % in I_SUM.** Their V-I devices had the same W/L at
different lengths, so their V_GS differed by about 14 mV. Both are now 20/1 µm. A 5 % offset
remains, from the small copies into ISUM_P.

**A rising mode change kicked VOUT up by 25 mV.** On the drive path a switch shorted the V-I node
to the summing diode in linear mode. In skip mode the surplus held that node at the
common-gate device's VSG (0.76 V at ff_hot), and the short dropped it to the diode's 0.52 V
within a few nanoseconds. The charge of the node went into the diode, which spiked by 75 mV and
pulled PDRV down by 0.23 V, so S3 ran hard for about 100 ns and VOUT rose from 2.175 to 2.20 V
(function at ff_hot, diagnostic run). The loop then pulled VOUT back below its final level, and
the rest of the 100 µA plateau was the slow return from that dip (see the whole pump). I_SKIP is
now steered by two PMOS switches, into the diode in skip mode and into the V-I node in linear
mode, so the node moves only by the change of the common-gate device's VSG. The steering switch
into the diode was first an NMOS, whose gate drive of about 0.67 V at ss_cold lost the floor
(VOUT fell to 2.173 V after the hold was let go), so both switches are PMOS.

**The drive path's floor takes over late after a step to full load.** In skip mode at light load
I_EA exceeds I_REST, so the V-I node falls to about 0.25 V. After a step the surplus must first
charge it to the common-gate device's VSG, near 0.85 V at ss_cold, and the drive stays at the floor
for about 0.3 µs at ss_cold and 0.4 µs at tt after EAOUT has passed the floor point. A follower
that holds the node just below the common-gate device's VSG would remove that delay, but its gate
would sit near 1.6 V at ss_cold, above VIN. This is open.

**The loop testbench's operating point failed at ff_hot once the floor was steered.** Newton,
gmin stepping and source stepping all failed from the seed, and whether a hand run converged
depended on the seed's last digits. A bisection on the held pump at ff_hot
showed that any PMOS between the steering node and the summing diode, even one with its gate
tied to VIN, tipped the solve, while an NMOS there did not. The held state also showed one node
of the V-I converter that drifts in the transient, the skip-mode clamp's tail, which floats in
linear mode because its switch is open. It is now parked at VIN in linear mode by a weak
PMOS, and the point converges at once from the six-digit seed at every corner. A minimum park
(0.5/0.4 µm) left one mode-window mismatch sample at tt stopping on "timestep too small" at the
falling mode change, as did the same netlist without a park, while a 0.5/4 µm park ran all ten.
The park moves the tail by about 0.8 V at each mode change, and the ota testbench's tap kick at
tt rose from 0.81 to 1.74 mV (1.42 mV with the minimum park).

**The clamp left EAOUT 3 u of I_SUM to travel after a step to full load.** In skip mode the
shunt clamp held EAOUT where the linear-mode I_SUM would be 3 u, half the floor, and every volt
of that travel after a 10 to 100 µA step added droop without adding drive. The clamp now sits
where I_SUM would be 5 u. The rising step at tt fell from 46.5 to 35.5 mV.

## Power stage

The first cut's entries below describe its one-way followers, which the second cut replaced with
push-pull buffers.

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

**The drive rails stayed wrong for 1.5 µs after enable.** The unbiased VMAX comparator reads VIN
even with VOUT charged, so the start-up force drove NDRV to VIN and PDRV to VSS, and the buffers
slewed back through their one-way current limits of a few µA. The force now waits for READY.

**The NDRV and PDRV tails ran out of headroom at low I_SUM.** The buffer pairs ran at a higher
current density than the replicas, so the tail node sat only I_SUM·R − 0.17 V above ground and
collapsed below about 0.17 µA of I_SUM. The pairs became wide short devices (16/0.45 µm and
16/0.4 µm). That leaves 0.21 V of tail at the 100 µA level, and pairs that size also halve their
offset.

**R_N/4 lagged 4 to 5° at 1 MHz.** The resistor's own capacitance gives 2.3° even on a grounded
well, and each 10 fF of load adds 1°. Each R/4 now sits in an n-well tied to its own drive rail,
which follows the node. The lag is 2.2 to 2.7° with a 10 fF load from the V-I converter. The
layout must draw those wells.

**The drive buffers lagged 7 to 8° at 1 MHz.** The first design used a 10 pF reservoir and a
360 kΩ integrator resistor, which made a pole near 11 MHz with the pull-up's gate. The reservoirs
went to 5 and 6 pF, the resistor to 250 kΩ and the integrator capacitor to 0.15 pF. The
linear-mode tail went to 2 µA, because ss_cold still lagged 4.3°. The lag is now 1.5 to 2.95° at
the three corners (power_stage_lag).

**The stepped I_SUM runs stopped on "timestep too small".** This happened at a switch edge at
ss_cold and ff_hot. The power stage's own transient decks set reltol=3e-4, which costs about 20 %
more CPU.

**The output current crept within each I_SUM level.** With both regulated switches saturated,
C_FLY finds its voltage only through their output conductance, which takes about 0.5 µs. Levels
now last 0.7 µs, and the post script rejects a level whose two window halves differ by more than
2 % or 2 µA.

**Full drive at ss_cold is 268 µA against the 550 µA of the start-up budget.** S1 is the main
limit. Doubling S1 gave 357 µA and doubling S4 gave 300 µA in trials, and neither was kept,
because their gate charge is not priced yet. The whole pump still settles in 7.2 µs at tt
(startup). This is open at ss_cold.

**S2 and S3 are still short of saturation at ss_cold.** At twice the first cut's widths they need
0.174 and 0.187 V of saturation voltage against the 0.29 V left, and keep about 0.87 and 0.81 of
their saturated gain (a DC run). This is open (design review W5 and X7).

## Power stage layout

`layout/power_stage.py` draws the power stage from `circuit/power_stage.spice` with the kit's
PCells and writes `build/gds/power_stage.gds`. `make gds` draws it alone, and `make layout` draws
it and then runs Magic DRC (`layout/magic_drc.py`), the kit's KLayout deck and LVS through
`signoff run signoff/power_stage.toml --only drc,lvs`, the extraction, and the function testbench
at tt on the extracted power stage. `python3 layout/render.py` renders
`doc/power_stage_layout.png` from the drawn GDS.

![Power stage layout](power_stage_layout.png)

The devices are placed in rows from the bottom up, each row bottom-aligned and packed left to
right with its own body taps. Every source, drain and tap comes down on Metal2 to a Metal3 track
in the channel below its row, and every gate goes up to a track in the channel above. A net that
uses both sides of one channel gets a single shared track there, so a drain reaches a gate in the
row below it without a riser. The timing paths are therefore stacked above the switches in the
order of their signals, and an entry such as `@XDRN1` in the script's row list moves the next
device right until it stands under or over the device named. Signal tracks are 0.2 µm wide, and
tracks that do not overlap share a lane. A gate and its own drain, two inputs of one gate, and
VMAX against CT, CB and S1's well are kept 1.2 µm apart instead of 0.3 µm, on tracks and risers,
because each pair switches against the other. A signal that spans more than one channel is joined
by a Metal4 riser next to its pins, over the rows between, while VIN, VSS, VOUT, VMAX and the two
plates run on wide Metal4 trunks down the left side. The rows are, from the bottom:

| Row | Contents |
|---|---|
| 1 | enable, bias, VMAX comparator, start timer, the READY shifter to VMAX and the selector gating |
| 2 | NDRV and PDRV buffers, each with its input pair as XNA, XNB, XNB, XNA (and XPA, XPB, XPB, XPA) |
| 3 | bias and loop rppd resistors, R_N/4 over XNA/XNB and R_P/4 over XPA/XPB, the VMAX selector, the S1 well switch and the NDRV, PDRV and VMAX reservoirs |
| 4 | S4, S1, S2 with XMRN as S2, XMRN, XMRN, S2, and S3 with XMRP as S3, XMRP, XMRP, S3, each under its driver |
| 5 | the S4, S1 and S3 paths, each a shifter, its two buffers and its driver, with the S2 driver after the S1 path |
| 6 | phase buffers, delays and timing gates on VLOGIC over the shifter inputs, and the READY down-shifter and latch |
| 7 and 8 | the MOS part of C_OUT, 34 single fingers of 250/20 µm, under C_FLY and the MIM part of C_OUT |

C_FLY is a grid of 60 cap_cmim units of 29.8 by 29.8 µm and the MIM part of C_OUT a grid of 45
such units, each grid on one Metal5 bottom-plate sheet with its top plates strapped row by row on
TopMetal1. C_FLY sits next to the switch rows to keep the CT and CB trunks short. The block is
505.9 by 737.1 µm (372,900 µm²). R_N/4 and R_P/4 lie in their own n-wells, tied to NDRV and
PDRV. No signal runs over or under a MIM plate. Every port is labelled in the top cell, on its
trunk or on its one track.

The checks gave the following on the stacked drawing (`signoff run signoff/power_stage.toml`,
SIGNOFF PASS). The function figures follow the list of failures below.

| Check | Result |
|---|---|
| KLayout DRC, the kit's deck with recommended rules, one thread (signoff drc) | 0 errors |
| LVS, Magic and netgen through signoff (lvs) | match |
| Magic DRC, full rules (`layout/magic_drc.py`) | 420 errors, all MIM.e, four on every cap_cmim unit |
| extraction (`signoff extract`, capacitance only) | 258 MOS, 136 rppd segments, 105 cap_cmim |
| pdrv_lag on the extracted power stage (spec) | 3.85° at tt, 4.82° at ss_cold, 3.26° at ff_hot, against 6° |
| planted fault fault_layout (signoff faults) | caught by lvs |

Magic's MIM.e ("MiM cap spacing to unrelated metal6") marks a band inside the edge of every MIM.
It does so on a single bare cmim PCell from the kit, and on a MIM drawn by hand with its
TopMetal1 inset by 0.2 µm. The kit's KLayout deck, which was run on the whole drawing only,
passes it. The rule is open in `signoff/pending`.

The drawn block's LVS takes no ideal elements, so the wire-load estimates left
`circuit/power_stage.spice` and sit at the level above, in `circuit/emrip.spice` and in the held
and opened pumps of `benches/held_pump.spice` and `benches/running_pump.spice`, on the power
stage's inner nets by their hierarchical names. The table gives the extracted wiring of each net,
summed over all its couplings, against its estimate. The estimates of the switch gates, the
shifter nodes and the series nodes follow the stacked drawing. Those of CT, CB, VMAX, NDRV and
PDRV were already below the earlier drawing and are unchanged, because the stacked drawing moved
those nets by less than 8 %.

| Net | Stacked drawing | Riser drawing | Estimate |
|---|---|---|---|
| ct | 1.09 pF | 1.09 pF | 0.30 pF |
| cb | 0.55 pF | 0.53 pF | 0.15 pF |
| vmax | 0.78 pF | 0.72 pF | 0.10 pF |
| pdrv | 0.26 pF | 0.26 pF | 0.05 pF |
| ndrv | 0.24 pF | 0.24 pF | 0.05 pF |
| s1_gate, s4_gate | 8.8, 6.6 fF | 29, 24 fF | 9, 7 fF (were 20, 20 fF) |
| s2_gate, s3_gate | 14, 19 fF | 27, 33 fF | 14, 19 fF (were 20, 30 fF) |
| shift1, shift3, shift4 | 10.1, 8.3, 8.1 fF | 12.9, 20.1, 17.1 fF | 10, 8, 8 fF (were 10 fF) |
| shift1_b, shift3_b, shift4_b | 7.6, 7.7, 7.7 fF | 11.2, 11.6, 11.5 fF | 8 fF (were 10 fF) |
| enable1, enable3, enable4 | 2.0, 1.9, 2.0 fF | 4.6, 6.0, 5.7 fF | 2 fF (were 4 fF) |
| phase1_hv, phase1_hv_b | 6.1, 17.8 fF | 90, 86 fF | none |
| s4_hv, s3_hv | 5.3, 6.8 fF | 43, 47 fF | none |
| ISUM_N, ISUM_P | 13.6, 9.3 fF | 12.8, 9.3 fF | 5 fF |

Most of CT's share is C_FLY's Metal5 bottom plate, about 0.5 pF to VOUT and 0.5 pF to VSS where
it lies over the C_OUT rows. A trial with C_FLY moved off those rows, above the block, gave
1.09 pF instead of 1.11 pF, nearly all of it to VSS, because the plate then faces the substrate.
That trial grew the block by 197 µm and was not kept. The extraction also puts 17 pF between VOUT
and VSS, about 0.1 fF/µm² of the MOS capacitors' gate area, which adds to C_OUT.

**The first LVS run found VLOGIC shorted to READY.** The kit's lv pmos PCell draws each Metal1
strip twice, so the script counted four strips on a two-strip device and gave one strip both a
source and a drain wire. The script now keeps each PCell box once.

**The KLayout deck found p+ diffusion more than 20 µm from its well tie (LU.a).** Wide multi-finger
PMOS had one tap at their right end. Long devices are now split into pieces of at most 16 µm of
diffusion, each with its own tap, and Magic's LU.b then asked the same of the NMOS. Every tap is
as tall as its device, and a channel longer than 16 µm gets a tap on both sides.

**Magic's slot rule (Slt.c) refused the first MIM grid.** The 73 µm units of the first cut, and a
TopMetal1 sheet joining them, are wider than the 30 µm that TopMetal1 may be without slots. The
units are now 29.8 µm, with the same total MIM area to within 0.1 % (53,282 µm² for C_FLY and
39,962 µm² for C_OUT), and the top plates are joined by 8 µm straps.

**ISUM_P came out at 158 fF and the PDRV drive lagged 17.4° at 1 MHz.** The first routing took
every port to a trunk down the left side, so ISUM_P crossed the whole block. R_P/4 and its load
make a pole there, and power_stage_lag on that extraction gave pdrv_node_lag_deg 11.3 and
pdrv_lag_deg 17.4 at tt against 6. Ports now need no trunk of their own, nets that meet on both
sides of a channel share one track, and R_N/4 and R_P/4 sit above the pairs that they feed. On
the riser drawing, with 9.3 fF on ISUM_P, power_stage_lag gave pdrv_lag_deg 3.94 at tt on the
extracted power stage, against 4.24 on the schematic in the same `signoff sim` testbench. The
buffer's share rose from 1.96 to 2.48°, from the wiring on pdrv_a and PDRV. The share of the
ISUM_P node fell from 2.29 to 1.46°. The schematic takes R_P/4 as one rppd instance, whose own
capacitance sits at its two ends, while the drawing has eight segments in series, which spread
that capacitance along the resistor. A distributed RC loads its input by about a third of RC
rather than a half, which predicts 1.5°.

**The first extracted netlists had 456 MOS.** Magic gives every gate finger its own device, so
C_OUT's 170 fingers and the other reservoirs, drawn as many short fingers, multiplied the device
evaluations that dominate each time point. Copies made with m are now drawn as a few tall single
fingers (at most 250 µm for the MOS part of C_OUT and 60 µm elsewhere), which gives 258 MOS.

**The extracted pump lost its skip bursts at 10 µA on the riser drawing.** The function testbench at tt on the
extracted power stage (`signoff sim signoff/emrip.toml function --corner tt --samples 0`) gives:

| Plateau | Riser drawing | Drawing with left-side trunks | Schematic |
|---|---|---|---|
| 10 µA | 2.2062 V, skip mode, no cycle skipped, 5.6 mV pk-pk | 2.1892 V, linear mode, still rising about 10 mV | 2.2134 V, skip mode, bursts |
| 100 µA | 2.1921 V, linear mode, 7.3 mV pk-pk, 0.3 mV drift | 2.1914 V, linear mode, 8.3 mV pk-pk | 2.1916 V, linear mode, 5.6 mV pk-pk |

The riser drawing held VOUT at 10 µA in skip mode, but its floor drive only just carries the
load, so the skip comparator never skips a cycle and the plateau fails its burst checks. The
earlier drawing, with every signal on a left-side trunk, lost skip mode altogether.
Its waveform shows why. Once PH2 runs at 2 µs, VOUT falls from 2.20 to 2.18 V at no load and then
at 10 µA, with the pump at floor drive in skip mode, and the mode comparator selects linear mode
at 3.5 µs for the rest of the run. The schematic's VOUT rises at floor drive into its first skip.
The same schematic run with the extracted loads added as lumped capacitors, CT 1.11 pF, CB
0.51 pF, the S2 and S3 gates 101 and 117 fF (a revision before their drivers moved) and NDRV and
PDRV 0.30 and 0.37 pF, still skips at 10 µA (2.2104 V, 62 % of cycles skipped) and meets both
plateaus, with 7.8 mV of ripple at 100 µA. Those loads account for the higher ripple, but not for
the lost floor current. The power stage testbench at tt (`signoff sim signoff/emrip.toml
power_stage --corner tt --samples 0`) shows a weaker drawn stage:

| Figure | Left-side trunks | Risers next to the pins | Schematic with the lumped loads |
|---|---|---|---|
| output current at 0.12 µA of I_SUM | −61.8 µA | −39.4 µA | −36.0 µA |
| output current at 0.28 µA of I_SUM | −4.0 µA | +27.5 µA | +45.1 µA |
| I_SUM for 10 µA out | 0.297 µA | 0.256 µA | 0.236 µA |
| full drive | 351 µA | 402 µA | 506 µA |

The switches themselves are drawn to size (the extracted S1 to S4 sum to 48, 64, 128 and 28 µm),
so the drive is lost in the timing. With every signal on a left-side trunk, the VMAX-domain timing
nets carried far more wiring than their 1 and 2 µm buffers were sized for: phase1_hv 192 fF,
phase1_hv_b 165 fF, s4_hv 97 fF and s3_hv 71 fF, and s3_on and s4_off 135 and 115 fF on VLOGIC.
Risers next to the pins halved those loads (phase1_hv 90 fF, s3_on 35 fF) and won back about
half of the lost drive, and with it skip mode at 10 µA, which supports slow timing edges as the
cause. This is open (`signoff/pending`, power_stage_layout), and the entries below follow it up.

**The drawn timing paths shorten the switches' on-time.** The power stage testbench's deck at tt was
run directly in ngspice to 3 µs with the switch gates and the timing nodes saved, once on the
schematic and once on each extraction. Each gate was read at half its swing in the clock cycle from
2.51 µs, at 0.16 µA of I_SUM. PH2 rises at 0 ns and falls at 24.97 ns.

| Edge | Schematic | Riser drawing | Trial 1 | Trial 3 |
|---|---|---|---|---|
| S2 off | 0.66 ns | 2.93 ns | 2.16 ns | 2.16 ns |
| S1 off | 0.95 ns | 4.08 ns | 2.70 ns | 2.70 ns |
| S4 on | 2.66 ns | 5.86 ns | 5.63 ns | 5.61 ns |
| S3 on | 4.09 ns | 8.02 ns | 7.57 ns | 7.06 ns |
| S3 off | 25.97 ns | 27.42 ns | 27.03 ns | 27.03 ns |
| S4 off | 27.42 ns | 29.48 ns | 29.23 ns | 29.22 ns |
| S1 on | 29.99 ns | 35.95 ns | 34.79 ns | 34.20 ns |
| S2 on | 30.01 ns | 35.96 ns | 34.77 ns | 34.18 ns |
| S2 on-time | 20.65 ns | 16.97 ns | 17.39 ns | 17.98 ns |
| S3 on-time | 21.88 ns | 19.41 ns | 19.46 ns | 19.97 ns |

No two switches of a pair overlap in any of these runs. The drawing adds dead time instead: S4 off
to S1 on grows from 2.6 to 6.5 ns and S3 off to S2 on from 4.0 to 8.5 ns, so the regulated switches
lose 11 to 18 % of their on-time. After PH2 falls, S1 comes on 5.0 ns later on the schematic and
11.0 ns later on the drawing. Of that, the VLOGIC delay chain up to delay2 takes 5.7 ns instead of
3.5 ns (read on trial 1's extraction, whose VLOGIC part is drawn the same), because its slow nodes
delay1_b and delay2_b carry 10 and 21 fF of wiring against their MOS capacitors. The PH1 shifter's
0.5 µm pull-up then takes 1.7 ns instead of 0.7 ns to lift shift1 (13 fF), and the two VMAX buffers
take 3.0 ns instead of 0.5 ns to pass it to phase1_hv. About 36 fF of the 90 fF on phase1_hv is
coupling to phase1_hv_b, which switches the other way and so counts about twice. The VMAX buffers
are therefore only part of the lost time.

**VMAX draws 21 µA more from VOUT on the drawing.** The same direct run was repeated with a 0 V
source in series with the VOUT side of the VMAX selector (XSVO). In the windows 1.85 to 2.2 µs and
2.55 to 2.9 µs (0.12 and 0.16 µA of I_SUM) VMAX took 11.7 and 11.9 µA on the schematic and 32.8 and
32.9 µA on the drawing, while the current that the stage drew from the held VOUT rose by about 29 µA
at both levels. The VMAX-domain timing nets that swing every cycle (the three shifters' latch nodes,
phase1_hv, phase1_hv_b, s4_hv, s3_hv, their first-stage nodes and the S1 and S4 gates) carry 427 fF
of extracted capacitance, counted on each net, which at 2.17 V and 20 MHz is 18.5 µA. Most of the
lost floor current is therefore the charge that this wiring takes from VOUT every cycle, and the
longer dead times give the rest. The schematic run with lumped loads had none of this wiring, which
is why it kept its floor. With trial 1's larger buffers VMAX took 34.6 µA, 1.8 µA more, in line with
its lower output at low I_SUM.

Trials 1 and 2 were run through the power stage testbench at tt (`signoff sim signoff/emrip.toml
power_stage --corner tt --samples 0`), and trial 3 only in the direct run above. None was kept, and
the drawing and the schematic are unchanged.

| Figure | Riser drawing | Trial 1 | Trial 2 | Schematic with the lumped loads |
|---|---|---|---|---|
| output current at 0.12 µA of I_SUM | −39.4 µA | −41.4 µA | −44.7 µA | −36.0 µA |
| output current at 0.28 µA of I_SUM | +27.5 µA | +24.2 µA | +18.3 µA | +45.1 µA |
| I_SUM for 10 µA out | 0.256 µA | 0.261 µA | 0.268 µA | 0.236 µA |
| full drive | 402 µA | 417 µA | 365 µA | 506 µA |

In trial 1 the VMAX buffers were sized for the drawn load: XBN2/XBP2 went from 1/2 to 3/6 µm,
XBN4/XBP4 and XBN6/XBP6 to 2/4 µm, and the first stages XBN1/XBP1, XBN3/XBP3 and XBN5/XBP5 to 1/2
µm, with the KLayout deck clean and LVS matched. phase1_hv then rose in 1.0 ns instead of 2.3 ns and
S1 came on 1.2 ns earlier, but S1 also went off 1.4 ns earlier at the start of PH2, which the S4
path did not follow, so the on-times of S2 and S3 rose by only 0.4 and 0.05 ns. Full drive rose from
402 to 417 µA, while the output at low I_SUM fell by 2.0 to 3.3 µA, which fits the larger buffers'
gate and crowbar charge drawn from VMAX, and so from VOUT.

In trial 2 each shifter and its buffers were moved next to their drivers, the PH1 and S4 paths into
row 4 and the S3 path into row 5, with the original sizes. The KLayout deck stayed clean and LVS
matched. Those rows are tall, so every drain-to-gate net of the latch and the buffers crosses the
row height. shift1 grew from 13 to 35 fF, its weak pull-up took 3.0 ns, and phase1_hv kept 85 fF
because the S2 driver lies at the far end of row 5. S1 came on 12.7 ns after PH2 fell, and the S2
on-time fell to 15.8 ns. Only s4_hv and s3_hv gained (20 and 18 fF instead of 43 and 47 fF).

In trial 3 the sizes of trial 1 were kept and the length of XDC2 went from 2 to 1 µm, to offset the
12 fF more wiring that delay2_b carries than delay1_b. It was extracted but not checked by DRC and
LVS. S2 and S3 gained another 0.6 and 0.5 ns of on-time, but the mean output at 0.12 and 0.16 µA of
I_SUM in the direct run stayed within 0.3 µA of trial 1's, so the time won did not reach the output.

Larger buffers cannot win the floor current back, because the wiring's charge from VMAX stays and
their own adds to it. The function testbench was not rerun on any trial. A next drawing should cut
the wiring on the VMAX-domain nets themselves: give each shifter, its buffers and its driver a short
row of their own beside the switch, keep complementary timing nets off neighbouring tracks, and then
size the delay capacitors for the drawn wiring, with the dead time checked again on the schematic at
ff_hot.

**Attempt 4 stacked each timing path over its switch.** The riser drawing's extraction
(`signoff extract signoff/power_stage.toml power_stage`) was summed per net over every coupling.
Of the 427 fF on the VMAX-domain timing nets, phase1_hv and phase1_hv_b carried 176 fF and s4_hv
and s3_hv another 90 fF, nearly all of it wire length. Those nets ran from the shifters in rows 1
and 2 to drivers in rows 4 and 5, which are 70 and 61 µm tall because they also hold the resistors
and reservoirs, so every drain-to-gate hop crossed a tall row on a riser. The tracks of a channel
were stacked in alphabetical order, which put complementary pairs side by side: 36 fF of
phase1_hv's 90 fF was coupling to phase1_hv_b, and each VLOGIC input pair of a shifter (phase1_on
and phase1_off, s4_on and s4_off, s3_on and s3_off) carried 14 to 18 fF between its two nets.
The 427 fF are wiring alone, because the extraction keeps the junctions in the devices' own
areas, and no timing net ran over or under a MIM plate.

The stacked drawing gives the switches a row of their own, with each path's shifter, buffers and
driver in a 7.2 µm row above it and the VLOGIC timing in a 3.2 µm row above that, as the row table
shows. Its extraction gives:

| Nets | Riser drawing | Stacked drawing |
|---|---|---|
| the 14 VMAX-domain timing nets | 427 fF | 109 fF |
| phase1_hv, phase1_hv_b | 90, 86 fF | 6.1, 17.8 fF |
| the 15 VLOGIC timing nets (phase buffers, delays, timing gates) | 349 fF | 146 fF |
| delay1_b, delay2_b | 9.6, 21.3 fF | 5.2, 14.6 fF |
| vmax to ct | 4.7 fF | 12.2 fF |
| s1_well | 8.7 fF | 41.6 fF |

S1's well switch now sits in row 3 under S1, so its 1 µm riser crosses that row, and the VMAX and
CT tracks share the channel under the switches. A first stacked version had 50 fF between them
there, until VMAX was kept apart from the plates. The power stage testbench at tt (`signoff sim
signoff/emrip.toml power_stage --corner tt --samples 0`, with `-D
power_stage_layout=build/gds/power_stage.gds` for the extractions) gives:

| Figure | Riser drawing | Stacked drawing | Schematic with the lumped loads | Schematic |
|---|---|---|---|---|
| output current at 0.12 µA of I_SUM | −39.4 µA | −20.0 µA | −36.0 µA | −10.5 µA |
| output current at 0.28 µA of I_SUM | +27.5 µA | +55.1 µA | +45.1 µA | +77.9 µA |
| I_SUM for 10 µA out | 0.256 µA | 0.220 µA | 0.236 µA | 0.185 µA |
| I_SUM for 100 µA out | | 0.322 µA | | 0.300 µA |
| full drive | 402 µA | 466 µA | 506 µA | 539 µA |

The schematic column is the testbench as it stands, with no wire load at all. The same direct
ngspice run as above (3 µs, the cycle from 2.51 µs) gives the stacked drawing's edges:

| Edge | Schematic | Riser drawing | Stacked drawing |
|---|---|---|---|
| S2 off | 0.66 ns | 2.93 ns | 1.24 ns |
| S1 off | 0.95 ns | 4.08 ns | 1.50 ns |
| S4 on | 2.66 ns | 5.86 ns | 3.57 ns |
| S3 on | 4.09 ns | 8.02 ns | 5.31 ns |
| S3 off | 25.97 ns | 27.42 ns | 26.20 ns |
| S4 off | 27.42 ns | 29.48 ns | 28.05 ns |
| S1 and S2 on | 30.0 ns | 35.96 ns | 32.04 ns |
| S2 on-time | 20.65 ns | 16.97 ns | 19.20 ns |
| S3 on-time | 21.88 ns | 19.41 ns | 20.89 ns |

Of the 2.0 ns by which S1 and S2 still come on later than on the bare schematic, the VLOGIC chain
up to delay2 takes 1.0 ns and the PH1 shifter and its buffers the rest. The mean output of that
run at 0.12 and 0.16 µA of I_SUM is −20.0 and −12.2 µA, against −10.7 and −0.7 µA on the
schematic. What is left of the gap is mostly the CT and CB wiring of the MIM grid (1.09 and
0.55 pF), which the bare schematic lacks.

The function testbench at tt on the extracted power stage (`signoff sim signoff/emrip.toml
function --corner tt --samples 0 -D power_stage_layout=...`) gives:

| Run | 10 µA plateau | 100 µA plateau |
|---|---|---|
| stacked drawing with the stage's inner estimates added (as `make layout` runs it) | 2.1993 V from 4.5 to 8.5 µs, skip mode, every cycle runs | the run stopped at 11.44 µs on "timestep too small" |
| first stacked version, with the earlier estimates added | 2.1992 V, skip mode, no cycle skipped, drift 5.0 mV | 2.1919 V, 7.3 mV pk-pk, drift 0.4 mV |
| stacked drawing with those estimates left out of the run | 2.2107 V, 3 bursts, 64 % of cycles skipped, 18.6 mV pk-pk | 2.1910 V, 10.8 mV pk-pk, drift 4.2 mV against 4 mV |
| schematic with the estimates of the stacked drawing | 2.2117 V, 3 bursts, 19.8 mV pk-pk | 2.1913 V, 8.6 mV pk-pk, drift 3.2 mV |

**The extracted runs take the power stage's wire-load estimates twice.** The extracted netlist keeps
the schematic's net names, so the estimates in `circuit/emrip.spice` (XPS.ct and the rest) land on
the drawn nets as well, and every extracted run of the function testbench so far has carried CT
0.30 pF, CB 0.15 pF, VMAX 0.10 pF and the gate and shifter estimates on top of the extraction. At
floor drive, where S3 and S4 limit the current, the doubled CT and CB cost about C·ΔV·f of output,
4.2 µA for CT's 0.7 V swing and 3.9 µA for CB's 1.3 V at 20 MHz, which is the margin that the
10 µA plateau lacks. For the third row of the table the estimates on the inner nets were left out
of a copy of `circuit/emrip.spice` for that run alone, as the pump will run once they go. The
stacked drawing then skips in bursts at 10 µA like the schematic. Its 100 µA plateau is still
creeping up after the dip at the load edge, as the schematic's is, and misses the drift rule by
0.2 mV, because the drawn stage needs 0.322 µA of I_SUM for 100 µA against 0.300 µA, so the loop
has further to travel after the mode change.

The same run without the inner estimates was repeated at the two other corners on the stacked
drawing. At ss_cold the 10 µA plateau drops into linear mode at 3.3 µs and holds 2.1925 V there,
as the schematic's floor does at that corner (review Y4), while the 100 µA plateau holds 2.1914 V
with 9.9 mV pk-pk and 2.9 mV of drift. At ff_hot the 10 µA plateau skips in bursts between about
2.203 and 2.224 V, and the run stopped on "timestep too small" at 9.89 µs, just after the mode
comparator chose linear mode on the 100 µA step.

**Two extracted runs stopped at a VMAX shifter flip.** Both stops fell in linear mode at 100 µA.
The stacked drawing with the estimates added stopped 2.3 ns after PH2 fell, and the same deck run
directly in ngspice with the power stage's nodes saved shows shift4 falling and shift4_b driven to
−0.11 V there. The first stacked version without estimates stopped at 9.49 µs, about 7 ns after
PH2 fell, where the PH1 shifter flips. This is the marginal convergence of the shifter nodes that
the whole pump's entries describe at ss_cold, and the stacked drawing leaves them 7.6 to 10.1 fF
against 11 to 20 fF before. The stacked drawing without estimates ran through at tt and ss_cold.
The ff_hot stop at 9.89 µs was examined by rerunning the same deck in ngspice with the stage's
nodes saved. It falls 2.7 ns after PH2 falls, while the S3 shifter flips, and at the two PH2
edges before it shift3_b and shift1_b are driven to −0.28 and −0.2 V as their pull-downs let go,
the gate-drain charge of the 4 µm NMOS against about 9 fF of node. So every stop found so far on
the drawn stage is the same event at the VMAX shifters.

**The whole pump's rows are still judged on the schematic.** Because of the 10 µA plateau,
`signoff/emrip.toml` gives the power stage an empty layout key through its power_stage_layout
variable, and `make layout` sets it to the GDS for its extracted function run. An extracted
function run took about 20 minutes on the riser drawing and about 10 minutes on the stacked
drawing, with two runs side by side. The schematic without the estimates stopped with "timestep
too small" at 2.69 µs in function at tt, and at 9.04 µs with them back in the level above. It ran
through, with both plateaus, once the level shifters' inner nodes had estimates too (10 fF on
each latch node and 4 fF on each series node). Those estimates now follow the stacked drawing (8
to 10 fF and 2 fF), and with them the schematic runs through function at tt with both plateaus,
enable at ss_cold (2.84 mV drop) and step at ss_cold (54.3 mV rising and 32.7 mV falling, both
references steady). phase1_hv, phase1_hv_b, s4_hv and s3_hv have no estimate and carry 5 to 18 fF
on the stacked drawing. On the riser drawing's extraction the enable testbench at ss_cold ran
through (3.17 mV drop), where the schematic stopped at 1.61 µs at a flip of the VMAX level
shifters (review Y3).

## Power stage on the extraction

Every testbench of the whole pump runs on the extracted power stage. `signoff/emrip.toml` sets the
stage's layout key to the GDS that `make test` draws, so signoff extracts it once a run and puts
the extracted subcircuit in every deck, and `circuit/emrip.spice` estimates only the wiring to
the stage's pins (ISUM_N, ISUM_P, VOUT and READY). `-D power_stage_layout=` runs a testbench on
the schematic instead. The figures below are from `signoff sim` runs of commits 9c4ccb2 and 7055d9e on the
extraction (function at tt and ss_cold on the same circuit before it was committed), one run a
corner, several side by side, unless an entry names another run.

**Released level-shifter nodes were driven below VSS.** A VMAX shifter leaves the node of its
released pull-down floating near 0 V until the latch flips, and the gate-drain charge of the 4 µm
pull-down, with that of the latch PMOS as the other node falls, drives it 0.3 to 0.5 V below
ground. A shifter testbench of an earlier trial read shift1_b at −0.51 V and 0.59 V of junction
forward bias at ss_cold on the schematic. A 0.5/0.45 µm NMOS keeper on each latch node, gated by
the opposite node, holds the released node until the latch has flipped. The eight keepers (XLK1
to XLK6 on the phase shifters, XRU5 and XRU6 on the READY shifter) are drawn beside their latches,
in the shifter row and in row 0.

The shifter testbench (`benches/power_stage_shifters.sp`) runs the stage alone in linear mode at
20 MHz, with VOUT held at 2.19 V through 10 Ω, from ENA through READY to 3 µs. The project's row
shifter_junction_bias in `signoff/power_stage.toml` allows at most 0.3 V of forward bias on any
junction of the saved nodes from the third PH2 cycle after READY. The start-up figure covers ENA
to that cycle and is printed only. These figures are from `signoff run signoff/power_stage.toml`
on the extraction, which ended SIGNOFF PASS:

| Extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| lowest shifter node (V) | −0.146 | −0.068 | −0.224 |
| largest forward bias (V) | 0.190 | 0.202 | 0.224 |
| largest forward bias in start-up (V) | 0.382 | 0.344 | 0.238 |
| PDRV lag (°) | 3.83 | 4.80 | 3.24 |

The lowest node is shift4_b at every corner, as shift4 falls. The settled bias is ct over
s1_well at tt and ss_cold and shift4_b below VSS at ff_hot. In start-up it is VIN over s1_well
just after ENA at tt and ss_cold. The keepers raise a shifter's static flip point at ss and
0 °C (a DC sweep of one latch, not committed). For a phase shifter the gate must reach 0.76 V
instead of 0.64 V at VMAX = 1.35 V, and 0.91 V instead of 0.67 V at VMAX = 2.4 V. That still
leaves 0.17 V below VLOGIC = 1.08 V, so the pull-downs keep their size. The READY shifter flips
at 0.78 and 0.94 V against its 1.35 V drive.

**The skip comparator's down-shifter had the same fault.** An extracted function run at tt of an
earlier trial stopped on "timestep too small" at 5.58 µs with the skip comparator's LATCH_B at
−0.43 V, because its lv latch had only two PMOS. A cross-coupled lv NMOS pair (0.3/0.13 µm) now
holds the released node. With it the extracted function run at tt reaches its end with both
plateaus met, and the skip comparator's delay went from 72.0, 73.5 and 72.0 ns to 70.0, 74.0 and
70.0 ns at tt, ss_cold and ff_hot (CI run of commit 21e8531).

The mode comparator's down-shifter has the same latch, and the same pair was put there too. In the
CI run of commit 21e8531 the mode_window run on mismatch sample 8 then stopped on "timestep too
small" at 93.4 µs, and the function run on sample 4 at 1.36 µs. Each ran through with the pair
taken out of a copy of its deck (ngspice on the run's own deck, function to 3 µs), so the pair was
removed. Without it, the CI run of commit 9deced3 stopped the startup run at ff_hot on "timestep
too small" at 1.22 µs, as LINEAR_V rose for the first time and the latch flipped (ngspice on a copy
of the deck, every node written over the last 0.2 µs), where the run with the pair had settled in
6.57 µs. So the latch needs a keeper that holds its released node without stopping the mode_window
run on sample 8, which is not found yet, and the startup row stands in `signoff/pending`. The kit draws each device's mismatch as the netlist is read, so the pair's removal
can also change which offsets a sample of the whole pump gets after the mode comparator.

**Linear mode switches at 10 MHz.** At 20 MHz the drawn VMAX domain costs about 2 points at
ff_hot. The ledger of an earlier trial with the keepers, at ff_hot and 100 µA on the extraction,
put 18.2 µA on VMAX. 46 % needs about 9.5 µA less, more than half of the domain, and the S1 and
S4 drivers take only 4.5 µA of it, so smaller switches alone cannot reach it. The controller
therefore starts a linear cycle only at every second rising edge and holds PH2 for a whole clock
period (see Controller), and skip cycles keep 20 MHz, so the floor keeps its charge per cycle.
Dividing in both modes was tried first. It moved the mode window in load terms, so the 100 µA
plateau of the function testbench stayed in skip mode at tt and ff_hot (review Q5). `make ledger`
at ff_hot on commit 7055d9e gives the after column, and the before column is the earlier trial's
ledger at 20 MHz with the same keepers:

| Extracted, ff_hot | 20 MHz, 100 µA (trial) | 10 MHz in linear mode, 100 µA | No load |
|---|---|---|---|
| VIN (µA) | 305.1 | 281.8 | 41.11 |
| VLOGIC (µA) | 13.7 | 6.91 | 0.69 |
| VMAX, shifters and READY (µA) | 8.15 | 5.49 | 0.48 |
| VMAX, their buffers (µA) | 5.54 | 2.91 | 0.25 |
| VMAX, S1 and S4 drivers (µA) | 4.46 | 2.48 | 0.22 |
| VMAX in all (µA) | 18.18 | 10.89 | 0.96 |
| rising edges that start a cycle (%) | 100 | 50 | 4.3 |
| charge delivered / taken back a cycle (pC) | | 11.27 / 1.21 | 2.60 / 1.90 |
| efficiency, regulation testbench (%) | 43.34 | 48.40 | |

At no load a pumped cycle delivers only 1.37 times what it takes back, against the factor of 2 of
the plan, and the skip-mode cycles at 20 MHz keep the VMAX charge of the old rate. The ledger's
no-load VIN at ff_hot (41.1 µA) is over the 40 µA that the specification sets at tt, where the
regulation testbench gives 37.23 µA.

Efficiency at 100 µA (regulation testbench) is 53.71 % at tt, 60.58 % at ss_cold and 48.40 % at
ff_hot, against 45 % and the plan's 46 % at ff_hot. The ripple at 100 µA is 11.5, 12.4 and
10.0 mV, against about 6 mV at 20 MHz on the schematic, because the output goes unfed for a whole
PH1 of 50 ns. The load step gives 51.4/26.3, 61.0/29.1 and 50.7/33.6 mV (rising/falling), the
enable drop 2.94, 2.91 and 3.23 mV, and the loop testbench 55.6, 57.1 and 55.3° of phase margin
with its seed regenerated on the extraction (`make held-guess`, which leaves out the inner nodes
of the extracted devices). The model bench, which runs the transistor pump on the extraction,
gives model_match of 0.51 to 2.32 mV.

**The floor misses 10 µA at ss_cold on the extraction.** At tt and ff_hot function meets both
plateaus (2.2110 V with 73 % of cycles skipped at 10 µA at tt), but at ss_cold the 10 µA plateau
runs every cycle at the floor's drive and holds 2.1993 V with no burst, so the skip-mode rule
rejects it. The schematic at ss_cold skips 61 % of the cycles at 10 µA with the same controller,
so the floor's capacity there falls from about 26 µA to about 10 µA on the extraction. Part of
it is the drawn C_FLY's bottom plate (CT), which lies over the MOS part of C_OUT. The extraction
gives CT 391 fF to VOUT and 336 fF to VSS, and CB 169 fF to VSS, against the 300 and 150 fF that
the schematic estimated. CT swings by VOUT − VIN every cycle, so each of those charges is taken
from the floor's charge per cycle. A diagnostic run with the CT to VOUT coupling removed from the
extracted netlist (ngspice on a copy of the run's deck, not committed) raised the plateau to
2.2047 V but still ran every cycle, so the coupling is only part of the loss. The row stays in `signoff/pending` (function) until the floor is applied at the switches' drive
and placed against the extracted stage's losses.

**Two mismatch samples stopped as the S4 shifter flipped.** In the CI run of commit 9deced3 the
function runs on mismatch samples 6 and 7 stopped on "timestep too small" at 2.94 and 1.04 µs
(in the run before, with the mode comparator's pair, sample 4 at 1.36 µs instead). Both stops came
as PH2 ended, with the S4 shifter and the S1 shifter flipping in the same nanosecond on VMAX and
ngspice naming no node. The cause was the solver's absolute tolerances. At 1 pA and 1 µV the
extracted pump took about 9.4 Newton iterations a time point (9,190 for 973 points on sample 7),
so a step at a regenerative flip ran out of iterations and was cut until it was too small. The
stop moved with any small change of the solver (reltol 5e-4, trtol 1, method=trap or Sparse in
place of klu each ran sample 6 or 7 through), and tying the extraction's 136 floating resistor
bodies to ground through 1 GΩ did not. With abstol at 100 pA and vntol at 10 µV both samples run
to the end, sample 6 in 88 s to 3 µs instead of 189 s to its stop at 2.94 µs, with 24,551
iterations for 5,692 points. Its average VOUT over 2.86 to 3 µs agreed with the run at the old
tolerances (without klu, which also ran through) within 1 µV, and its cell current within
0.004 %. Both tolerances are far below what the testbenches resolve (VOUT in mV, loads from 1 µA),
so signoff/emrip.toml sets them for every testbench. The error amplifier's testbench gained most:
its 11 µs transient took 103,338 iterations for 5,989 points (121 s) before and 11,120 (14 s) after.

**The flips still stop runs.** In the clean-clone CI run of commit 35c9c88, with the new bias
start, the skip comparator's gate switch and the C_C node bound in place, the function run on
mismatch sample 2 stopped at 6.46 µs in the 10 µA plateau and the step run at tt at 11.66 µs,
after the falling load edge. ngspice on a copy of the sample 2 deck, with every node written over
the last 0.17 µs, shows the same event as before: PH2 ends, and in one accepted step shift4 falls
from 2.19 to 0.52 V and S4's gate rises while shift4_b goes to −0.13 V. So the looser tolerances
moved the stops rather than removing them, and the regenerative flip of the S4 shifter on the
extracted nets stays the open cause.

**The stops came from chgtol.** The clean-clone CI run of commit e2f6309, the same circuit with
the READY timer as drawn, stopped the function runs on samples 3, 5 and 10 at 2.34, 3.39 and
8.99 µs, each just after PH2 fell, while sample 2 ran through. ngspice on a copy of the step deck
at tt, with every node written from 11.55 µs, shows the step before the stop: the solver had grown
its steps to 0.49 and then 0.58 ns as PH2 ended, and the 0.58 ns step took delay1 from 0.90 to
0.23 V, shift4 from 2.21 to 0.61 V and shift4_b to −0.13 V in one go; the next step never
converged and was cut to 2.5e-21 s. chgtol sets the charge that the truncation error may reach
on a small node, and at 1e-13 C a 1 fF shifter node could be 0.1 V off within it, so the solver
stepped over the regenerative flip. With chgtol at its default of 1e-14 C and nothing else
changed, the step deck ran to 13 µs at tt (98,757 iterations for 28,959 points, against 121,414
iterations for 16,025 points to the stop at 11.66 µs), and the function decks of samples 3, 5 and
10 ran past their stops (each run on a copy, samples 3 and 5 stopped by hand at 7.6 and 3.2 µs to
free the cores; sample 10 ran to its end in 126,422 iterations, against 84,769 to 119,620 for the samples that
ran through at 1e-13 C in that CI run). The clean-clone CI run of commit b8b0f28, with chgtol at
its default and nothing else changed, then ran every whole-pump testbench to its end at every
corner and on the ten samples, with no stop. But each function run took about 1.6 times the
iterations (116,543 against 74,128 at tt), the spec check took 6,008 s against 4,960 s, and the
model bench's quiescent run at ff_hot, on the schematic blocks, stopped on "timestep too small" at
0.22 µs at node xea.top4, which it had not done at 1e-13 C. A CI run stops at 120 minutes, and
that one took 117 and failed, because the planted model fault could catch nothing while the model
bench stopped. So signoff/emrip.toml keeps chgtol=1e-13 until the runs
are shortened to what their steady rules need (review Q2), and the cure waits with them. The
shifter testbench of the drawn stage, which reads the shifter nodes' lowest voltages, now runs at
the default (0.195, 0.206 and 0.224 V at tt, ss_cold and ff_hot with `signoff sim`, against
0.190, 0.202 and 0.224 V before).

**A no-load run found a load edge at its end.** The regulation testbench at no load read the
meter's leakage (2.16 to 2.27 pA, moving with each burst) as a load change 0.31 µs before the
end, because the plateau finder judged changes against 1 % of the largest reading. It now judges
them against at least 1 nA, and the extracted no-load run at tt gives 37.23 µA over whole skip
periods (96 % of cycles skipped, three bursts in the window).

**What the extracted runs cost.** Each `signoff sim` call first extracts the stage for 2.5 to 4
minutes. With six to ten runs side by side, an extracted function run took 592 s at tt, 743 s at
ss_cold and 707 s at ff_hot, the regulation run at 100 µA 263 to 391 s, the step run 491 to 602 s
and the enable run 168 to 201 s of analysis. Linear mode at 10 MHz halves the edges of each linear
window, which offsets most of the extraction's cost per iteration (about 1.45 times the
schematic's on this host).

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

**Skip mode started to pump only near 2.16 V.** The first cut's function run at tt was repeated
to 5 µs with the divider taps and the skip comparator's nodes saved. The comparator alone trips
within 1 mV of VREF (skip_comparator testbench), so the fault was on the tap. When the bias
lines came up at 1.0 µs, the two input pairs' tails rose from ground and their channel charge
lifted VFB_SKIP 66 mV above VOUT times the divider ratio. The 470 kΩ tap lost that with a time
constant of about 1.2 µs, and the fall of EAOUT when LINEAR fell at 1.9 µs added a smaller kick
through VREF and the OTA's tail. The comparator therefore saw VOUT above V_SKIP until 4.3 µs. Any
change of either input pair's current moves the tap the same way. With the amplifier's tail
switched between 4 and 24 µA by LINEAR_V, the ota testbench measured tap kicks of 38 mV and
15 mV at the two mode changes. The amplifier now runs at a constant 12 µA, and the comparator
stays biased in both modes, which leaves 0.1 mV at tt and 0.9 mV at ff_hot at a mode change
(tap_kick_mv). The kick at enable remains, because the tails must start from ground.

**The input pairs' tails came up microseconds after enable at ss_cold.** Three causes were
found on the waveforms of an enable run at ss_cold. The skip comparator's leg gates hung on
IB_SKIP through a transmission gate, left from a tail that was once gated by the mode. Near
0.65 V at 1.35 V and 0 °C neither of its devices was on, so the tails ran on leakage and were
not biased when the pump started at 1.06 µs. The bias mirrors' gates were large (about 2 pF on
IB_EA and on IB_SKIP at 8/2 and 16/2 µm units) against their 0.5 µA units, which took about
3 µs to slew them. The NMOS bank was slow as well (see the V-I converter). The leg gates now sit
on the diode, and the mirror units are 4/1 and 8/1 µm at the same W/L. The hysteresis device
went from 1/27 to 0.5/13.5 µm for the same reason. In an enable run at ss_cold the bias lines
are settled by 0.55 µs, the skip comparator's tail by 1.3 µs and the bank by 0.9 µs after EN.
The skip_comparator testbench gives trip mid-points of 0.024, 0.020 and 0.034 mV and delays of
126, 125 and 134 ns at tt, ss_cold and ff_hot. Over the ten mismatch samples at tt the mid-point's
sigma is 0.425 mV, against 0.36 mV before. None of the changed devices sets the offset, and
with three devices removed every later instance takes a different draw from the fixed seeds,
while the sigma of ten samples itself scatters by about 24 %. This reading is not yet confirmed
by a larger sample. A boost of its tail was tried and not kept, because with the transmission gate
gone the tail is up in time without it.

**The input pairs still kick the tap and VREF at enable.** The tail charge of the pairs must
come from their gates. With the tails now up in about 0.7 µs, VREF rises by up to 18 mV for
about 0.6 µs at ss_cold and the tap's kick is over by about 1.5 µs, within the testbench hold. A
pre-bias of the tails while EN is low was weighed and not built. Without current the tail node
cannot be held at its working level, and held at VIN the pairs would be more inverted than in
operation and give back more charge than they now take. This is open (design review X9).

**The skip comparator drew 13 µA at ff_hot.** Its second stage only pulls OUT up to about 1 V,
which left the PMOS of the request gate half on at VIN = 1.6 V, and the trip point moved to
0.86 mV. A decision stage was added: a small copy of the mirror device against a 0.5 µA source,
so it trips where OUT crosses the mirror voltage at every corner and its crowbar current is
limited to the source. The comparator now draws 6.5 µA at every corner.

**A 5 mV step through the bench resistance read 130 to 240 ns.** Behind R_TAP with 1 pF, the
tap took only half of each step at once, because the comparator's 600 µm² input gate is about
as large, and the rest came with the tap's time constant. Behind the compensated divider the tap
takes the whole step. The testbench therefore runs the overdrive steps a second time with 20 pF
across R_TAP, and keeps 1 pF for the slow ramps, where the kickback must see the tap's real
capacitance.

**Removing XCTAP left the taps flat only at tt.** XCTAP was dropped to free MIM for C_C, so the
divider's bottom capacitance was the two input gates alone. Their capacitance moves with corner,
and the taps rose by 5.4 dB at ff_hot. XCTAP is back at 1.5 pF with XCFF at 0.45 pF. Both taps then stay
within 0.63 dB and 4.6° to 5 MHz at every corner in the ota testbench, and within 4.95° at
ff_hot in the loop testbench.

**The amplifier's servo testbench found false operating points.** An integrating servo on VOUT
that held EAOUT at 0.8 V left one mismatch sample with VOUT at 3×10⁸ V, and a bounded servo left
every sample at its bound. The ota testbench now sweeps VOUT, reads the offset at which EAOUT
crosses 0.8 V, and sets VOUT there for the operating point and the AC.

**EAOUT lags 19 to 22° at 1 MHz, against a budget of 12°.** The first cut's amplifier lagged
44° at tt in the ota testbench. The new one runs 6 µA a side with a 240 µm² PMOS pair and a
192 µm² NMOS mirror (gm of 91 to 103 µS), R_C of 131 kΩ and C_C of 6.7 pF, which keeps the
plateau gain near the first cut's (22 dB at 1 MHz). The zero near 180 kHz costs about 10° and
EAOUT's own capacitance (an estimated 0.15 pF, of which the V-I converter's input is a measured
41 fF) costs about as much against R_C. For one zero and one pole the lag at f cannot fall below about
2·sqrt(C_EAOUT/C_C) radians whatever R_C is, which is 17° here, so the budget needs about four
times the C_C that the MIM leaves, or a smaller EAOUT. This is open.

**C_C is 5.0 pF, not the 6.7 pF that the MIM allows.** The tail of the R_C·C_C zero set the drift
of the 100 µA plateau (see the whole pump). Cutting C_C moved the zero from about 180 to 258 kHz
(ota, zero_hz at tt) and left R_C, and so the gain above the zero, as it was. The ota testbench
now gives an EAOUT lag at 1 MHz of 23.4°, 25.0° and 27.6° at ss_cold, tt and ff_hot, against
21 to 24° before, and the loop testbench gives 55.9°, 57.6° and 55.1° of phase margin at tt, ss_cold and ff_hot, against 58.7°, 57.2°
and 59.7° (see the loop). A larger C_C, as design review X4 proposes, would need a larger gm or a
smaller R_C to keep the tail within the function testbench's settling time.

**The amplifier's offset is 1.9 mV at 3σ.** Ten samples at tt gave σ = 0.59 mV, in line with the
pair (0.41 mV) and the mirror referred to the input (about 0.43 mV). Doubling the pair's length
lowered gm to 79 µS and left σ at 0.57 mV. The mirror's term falls only with its length, and a
longer mirror either leaves the headroom at 1.35 V or drops its pole below 5 MHz. With 1.9 mV for
the amplifier and 1.1 mV for the skip comparator, 3σ of the two is 2.2 mV at VFB, so
V_SKIP − V_LIN must grow from 16 mV to about 22 mV to keep 3σ between the set points.

**The skip comparator takes 94 to 138 ns for a 5 mV step, against 45 ns.** Its first stage
needs a 600 µm² pair for the offset, and its resistor loads settle with about 40 ns. The second
stage then has to carry OUT from a rail to the decision level with a few hundred nanoamperes.
Twice the current in both stages (10 µA in all) reached 77 and 96 ns, and a 400 kΩ clamp from
OUT to the mirror with a 1 µA decision stage reached 83 and 80 ns. Neither change was kept.

The waveforms of the overdrive steps showed where the time went. On the release, OUT sat at VSS,
where XMS4 was in triode and its 64 µm² channel loaded OUT with roughly 0.15 pF, so OUT took
about 90 ns to reach the decision level. On the request, the first stage took 30 ns to cross and
the pair's drains loaded the resistor nodes. Three changes were made at the same 6.5 µA. The pair
drives its loads through PMOS cascodes with their gates on VSS, the loads went to 200 kΩ
(0.4 V, a first-stage gain of about 12), and the second stage shrank to 16 µm² pairs and a
32 µm² mirror. An NMOS diode from TAIL2 holds OUT about a threshold below TAIL2 instead of at
VSS. The skip_comparator testbench now gives 72.0, 73.5 and 72.0 ns at tt, ss_cold and ff_hot
(release 56, 58 and 59 ns), and over the ten mismatch samples at tt a mid-point sigma of
0.324 mV with delays of 66 to 76 ns (`signoff sim`, schematic). The 3σ band over those samples
is −1.25 to +0.70 mV, because their mean is −0.27 mV against −0.035 mV on the nominal device.
That sigma agrees with the parts: 0.26 mV from the pair, about 0.13 mV from the second stage's
pair and 0.15 mV from its mirror, each divided by the first stage's gain. A 1200 µm² pair gave a
sigma of 0.287 mV (a band of −1.08 to +0.64 mV) and 78 to 82 ns, but its gate capacitance detuned
the compensated divider, and the ota testbench's tap rows then read 1.35 dB and 7.7° on VFB
against 1 dB and 5°, so it was not kept. A second stage of twice the area on top of it gave
100 ns and one sample stopped on "timestep too small".

The delay now splits into about 22 ns for the first stage to cross, 30 ns for the second stage
to carry OUT to the decision level and 6 to 14 ns for the decision stage. The first stage's
time constant, about 30 ns, is its 200 kΩ load against the second stage's gates, the load
resistor and the cascodes, and its load cannot grow without taking the cascodes out of
saturation at 2 µA per side. Halving each part needs about twice the current, 13 µA in all,
while the no-load current of 37.1 µA at tt leaves less than 3 µA below the specification's
40 µA. So 45 ns is out of reach within the no-load budget, after three recorded attempts.

**The skip comparator kicked its tap by 0.38 V at enable.** The skip_comparator testbench's
enable run steps ENA with the tap on VREF behind 469 kΩ and 1 pF. Before the change VFB_SKIP rose
by 384, 424 and 247 mV at tt, ss_cold and ff_hot, about 0.75 µs after ENA at tt, and took
microseconds to return (the new testbench run in ngspice outside signoff with the committed
circuit, schematic). TAIL and the pair's well rise from about 0.05 V to 0.96 V as the tail
comes up, and the gate of the 600 µm² pair couples to both, so about 0.4 pC has to come from the
tap. No pre-bias can hold TAIL at its working level without current, and a few percent of error
in it would still leave tens of millivolts. The pair's tap-side gate is therefore switched. A
timer (a quarter bias unit into the gate of a 120 µm² NMOS) holds the gate on VREF for 1.3 to
1.8 µs after ENA over the corners, and the charge comes from VREF instead. An NMOS switch then connects the
gate to VFB_SKIP, with a small dummy on the tap that takes back part of the switch's channel
charge. The switch widths were chosen on the enable run at the three corners (4 µm switches gave
the same kick but cost 2 ns of delay at ss_cold). The comparator draws no more current once
the timer has run.

The `signoff sim` runs of the skip_comparator testbench on the schematic give these figures.

| Corner | enable_kick_mv | recovery_ns | delay_ns | threshold_mv | supply_ua |
|---|---|---|---|---|---|
| tt | 1.48 | 85.8 | 72.0 | −0.034 | 6.49 |
| ss_cold | 1.51 | 92.0 | 74.0 | −0.031 | 6.38 |
| ff_hot | 1.84 | 85.8 | 72.0 | −0.042 | 6.53 |

Before the change the same testbench gave delays of 72.0, 74.0 and 72.0 ns, recoveries of 86.0,
90.0 and 84.0 ns and supply currents of 6.49, 6.38 and 6.53 µA, so the gate switch costs 2 ns of
recovery at ss_cold and ff_hot and nothing on the 5 mV steps. VREF now takes both gates' charge during the hold and rises by about
38 mV behind the testbench's 10 kΩ for about 0.5 µs (24 mV before). The hold ends after that,
but the error amplifier reads the same VREF, and this is not yet run with the amplifier's
testbench hold taken out. PUMP_REQ is not parked during the hold, and the enable run shows it
high for about 60 ns at 0.3 µs after ENA, as it was before the change.

Over the ten mismatch samples at tt (`signoff sim`, schematic) the kick ranges from 1.37 to
4.23 mV, close to the 5 mV row, which is judged on the nominal device only. Recovery ranges
from 81.8 to 89.8 ns and the delay from 68 to 76 ns. The trip mid-point's 3σ band is −1.07 to
+1.17 mV (σ 0.373 mV, mean +0.05 mV) against −1.25 to +0.70 mV before. The new devices carry
no DC current into either gate, and they come before the pair in the netlist, so every later
instance takes a different draw from the fixed seeds. The function testbench at tt on the
extracted power stage (`signoff sim`) still meets both plateaus with the new comparator:
2.2107 V in skip mode at 10 µA (3 bursts, 73.3 % skipped, 17.9 mV pk-pk) and 2.1924 V in
linear mode at 100 µA (drift −1.05 mV, 10.8 mV pk-pk). That testbench still holds the taps
until 2.5 µs, so it does not exercise the enable change.

**The skip comparator's recovery from a large overdrive.** The recovery case of the
skip_comparator testbench holds the tap source 20 mV above VREF for 3.5 µs and steps it to
5 mV below, with the 20 pF compensation of the overdrive steps. It gave 86.0, 90.0 and 84.0 ns
at tt, ss_cold and ff_hot before the change above and 85.8, 92.0 and 85.8 ns after it. No node of the comparator sits far from its trip
point after microseconds at 20 mV. The first stage's outputs are 143 mV apart (36 mV at a 5 mV
step), OUT stands at 1.18 V against a trip level of 0.75 V at tt (1.09 V after a 5 mV step), and
no node drifts over the hold (a run of the circuit before the change with the internal nodes
saved, tt). Recovery costs about 14 ns more than the 5 mV step at tt, most
of it in the first stage's larger swing, so no clamp was added. The delay of about 1 µs
after a 130 mV overshoot of VOUT in the whole pump (design review U8) is therefore not the
comparator's own recovery. The whole pump's overshoot case has not been run again here.

**The amplifier wound up during an overload, and VOUT overshot on the recovery.** The overload
testbench (`benches/overload.sp`) holds 50 µA, then 1 mA for 1 µs, then 50 µA again, from the
held state of the other whole-pump testbenches. Full drive cannot carry 1 mA, so VOUT falls to
1.555 V at tt by the end of the overload. Before the bound, the amplifier sank its whole 12 µA
tail, EAOUT fell to about 50 mV, and the C_C node followed it through R_C and reached 0.134 V
during the recovery. The drive could not fall until the amplifier had carried EAOUT back through
the 0.5 V below full drive, and VOUT passed 2.23 V still rising when the run stopped on
"timestep too small" 1.36 µs after the overload (`signoff sim` at tt with the overload from 4 to
5 µs, extracted power stage, the waveform from ngspice on a copy of its deck). The review's
case, VOUT held 200 mV below V_LIN at 20 µA, overshot to 2.47 V the same way.

The bound sits on the C_C node in the error amplifier, not on EAOUT. An EAOUT clamp has to
source the whole tail, and a follower or a PMOS diode that carries 12 µA near 0.58 V (full
drive at ss_cold) needs its top at about 1.4 V, above the 1.35 V of VIN. The C_C node needs
only the 4.4 µA that R_C draws with EAOUT near VSS, and its 5 pF keeps the bound's own loop
stable. EAOUT stays free, so the pump keeps full drive through the overload. The bound is a
quarter-scale copy of the V-I input device with its degeneration, its gate on the C_C node,
against about 40 nA from the amplifier's bias. The reference's surplus is mirrored (x160) into
the C_C node. Above the bound the copy takes all of the reference and the mirror is off. Three
levels were tried, each in a run of the overload testbench at tt on the extracted power stage:

| Attempt | Bound on the C_C node at tt | Lowest C_C node | Peak VOUT |
|---|---|---|---|
| PMOS pair against a replica, at 97 % of full drive | 0.47 V | 0.400 V | 2.305 V |
| copy of the V-I device, at 88 to 94 % | 0.57 V | 0.452 V | 2.284 V |
| the same, at 75 to 80 % (kept) | 0.62 V | 0.536 V | 2.2599 V |

The first two runs had the overload from 4 to 5 µs and stopped before VOUT was back within 2 %.
Held at full drive, the bound does not cure the overshoot. From there R_C alone must carry
EAOUT up to the 50 µA level (0.81 V at tt), which takes about 0.1 V of VOUT for each 0.2 V of
EAOUT, and VOUT overshoots by about that before the drive falls. The kept bound sits where I_SUM
is 75 to 80 % of full drive (0.65, 0.73 and 0.54 V at tt, ss_cold and ff_hot in a sweep of the
V-I converter with the bound, in ngspice outside signoff). The mirror reaches 2 µA at those levels
and passes 1 nA about 25 mV above them.

The kept bound gives these figures in the overload testbench (`signoff sim`, extracted power
stage):

| Corner | Lowest VOUT | Lowest C_C node | Peak VOUT | Back within 2 % |
|---|---|---|---|---|
| tt | 1.554 V | 0.536 V | 2.2599 V | 1.71 µs |
| ss_cold | 1.356 V | 0.611 V | 2.2125 V | 2.82 µs |
| ff_hot | 1.648 V | 0.435 V | 2.2883 V | 1.76 µs |

At ff_hot full drive brings VOUT back at about 0.6 V/µs, against 0.5 V/µs at tt and 0.3 V/µs at
ss_cold, and the peak misses 2.266 V. A bound nearer the C_C node's level at 100 µA would cut
it, but at ss_cold the bound (0.73 V) is already only 0.15 V below that level (0.885 V in the
loop testbench), and the amplifier's DC gain there starts to fall at 0.79 V. The row
overload_recovery stands in `signoff/pending`. The tt run took 331 s of analysis beside one
other run.

The bound leaves the loop alone at 100 µA. On the extraction (`signoff sim`) the loop
testbench gives 57.16° at ss_cold against 57.1° before, and the step testbench 61.1 mV on the
rising edge at ss_cold against 61.0 mV. The ota testbench (schematic, no mismatch samples)
gives 29.61 µA of supply at tt against 29.53 µA before, so the bound adds about 0.08 µA to the
no-load current, and EAOUT lags by 24.9, 23.3 and 27.5° at tt, ss_cold and ff_hot. Loop and
step at tt and ff_hot, the ota testbench's mismatch samples and the no-load regulation run
were not run with the bound.

## Whole pump

**A 10 µA plateau in skip mode is a limit cycle slower than its window.** On the second cut at tt
a burst runs from about 2.203 V to 2.226 V, and the pump then rests for about 1.6 µs, so one
skip period lasts about 2.2 µs (function). The first plateau check split a 1.5 µs window into
halves and asked each half for pumped and skipped cycles, which no steady skip plateau of this
period can meet. A skip plateau now counts when at least two bursts start in its window at VOUT
levels within 4 mV of each other, and its VOUT is averaged over whole burst periods. The 10 µA
plateau lasts 6 µs, and its window starts 1.5 µs after the load edge. The function run at tt
meets both plateaus: 2.2134 V in skip mode with 24.6 mV pk-pk and 73 % of cycles skipped, and
2.1916 V in linear mode with 8.1 mV pk-pk (signoff run of 2026-12-19).

**The 100 µA plateau settled for about 2 µs after the mode change.** After the step the pump
pumps every cycle at the floor until I_SUM crosses the rising threshold, about 0.8 µs after the
edge, and the amplifier then carries EAOUT to the full-load level through C_C. The 100 µA
plateau lasts 4.5 µs and is judged from 2.5 µs after its edge.

**The 100 µA plateau crept up for microseconds after the load edge.** In the CI run its window
(2.5 µs after the edge, 2 µs long) drifted by 3.4 mV at tt and 4.6 mV at ff_hot, against the
4 mV of the steady check. The function deck at ff_hot was rerun in ngspice outside signoff with
EAOUT, the C_C node, the I_SUM nodes, PDRV, NDRV, both plates of C_FLY, VMAX, the taps and the
bias lines saved. Every bias line was flat through the window. Two slow nodes were found.

The first is C_FLY's average voltage. At 100 µA and ff_hot S2 never reaches triode in PH1 (the
bottom plate ends PH1 near 0.45 V), so both regulated switches act as current sources, and
C_FLY's charge between them has only their output conductance to restore it. The bottom plate's
average rose by 43 mV over the window. A six-fold copy of I_SUM into ISUM_N pinned it (S2 then
pulls the plate to 0.03 V, and its average moved by 1.6 mV), but the drift of VOUT stayed at
4.6 mV, so C_FLY was not the cause.

The second is the amplifier's C_C node, which carries the R_C·C_C zero's tail. At a rising mode
change the drive path kicked VOUT up by 25 mV (see the V-I converter's entries), and the loop
answered with a dip to 2.185 V, from which VOUT came back with a time constant near R_C·C_C.
Without the kick VOUT rises smoothly from the dip at the load edge, but the tail remains, because
C_C must still be carried from the skip-mode clamp to the full-load level (about 100 mV at
ss_cold). These diagnostic runs, with the steering of the drive floor in place, gave the drift
of the 100 µA window at ss_cold.

| Change (7 u drive floor unless named) | Drift at ss_cold |
|---|---|
| none | 3.9 mV |
| 8 u drive floor | 3.6 mV |
| clamp tail doubled to 2 µA | 3.5 mV |
| clamp tail doubled and clamp moved to the floor point | 1.9 mV, but the 10 µA plateau went to linear mode |
| R_C raised by 25 % | 5.2 mV |
| C_C cut from 6.7 to 5.0 pF | 0.0 mV |

C_C is now 5.0 pF, which moves the zero from about 180 to 258 kHz at tt. The kept circuit (steering,
C_C of 5.0 pF and the tracking floor) gave drifts of −0.3 mV at ff_hot and 0.5 mV at ss_cold in
diagnostic runs. The figures of record are these `signoff sim` runs of the function testbench on
the schematic, with the clamp tail parked as described under the V-I converter. VOUT shows two
full skip periods in each 10 µA window, and each 100 µA plateau is flat from about 2.3 µs after
its edge.

| Corner | 10 µA plateau | 100 µA plateau |
|---|---|---|
| tt | 2.2136 V in skip mode, 2 bursts, 77.7 % skipped, 22.6 mV pk-pk | 2.1921 V in linear mode, drift 0.43 mV, 5.25 mV pk-pk |
| ss_cold | 2.2097 V in skip mode, 2 bursts, 59.9 % skipped, 16.3 mV pk-pk | 2.1919 V in linear mode, drift 0.46 mV, 6.04 mV pk-pk |
| ff_hot | 2.2138 V in skip mode, 2 bursts, 77.7 % skipped, 23.7 mV pk-pk | 2.1920 V in linear mode, drift −0.43 mV, 5.24 mV pk-pk |

The step testbench at ss_cold now gives figures, because its 10 µA reference skips. Its
`signoff sim` runs give these deviations against the specification's 80 mV.

| Corner | Rising edge | Falling edge |
|---|---|---|
| tt | 58.0 mV from 2.2122 V | 26.8 mV from 2.1922 V |
| ss_cold | 58.3 mV from 2.2094 V | 30.0 mV from 2.1920 V |
| ff_hot | 55.8 mV from 2.2124 V | 29.1 mV from 2.1919 V |

On the ten fixed-seed mismatch samples at tt (`signoff sim`), 4 samples meet both plateaus,
against none before. Every sample that stays linear at 100 µA drifts by at most 3.4 mV there.
Four samples stay linear at 10 µA, one pumps every cycle at 10 µA, and one stays in skip mode at
100 µA, which is the mode window in load terms on mismatch (design review X2).

**A restart from 2.2 V overshot to 2.49 V.** The amplifier parked EAOUT at VSS while disabled,
which the V-I converter reads as full drive, and on restart the pump ran in linear mode at full
drive until the amplifier had pulled C_C back. EAOUT now parks at VIN, and the restart in the
enable testbench dips by 23.6 mV with no overshoot at tt.

**Three testbenches read their figure against a window that was not steady.** The waveforms of
the CI run at tt showed it. The step testbench's 10 µA reference held one burst after the hold
and then a decay, not a skip cycle, and its 100 µA reference ran across the mode change. The
startup testbench's final value, 2.176 V, was taken over a window that still rose by about
10 mV, so 7.17 µs was optimistic. The enable testbench held VOUT at 2.195 V, below the skip
threshold, so the release ran a burst that the lagging tap carried to 2.228 V.

Each reference window is now judged by the rules of the function testbench, and a figure read
against a window that fails them is not printed, so the run fails. A skip window must hold two
bursts that start within 4 mV of each other and is averaged over whole burst periods. A linear
window must agree within 4 mV in its halves, its fitted line and its quarters. The lead-ins
changed as follows.

| Testbench | Lead-in | Reference window |
|---|---|---|
| step | VOUT held at 2.218 V, so the hold ends in the rest of a skip cycle. 10 µA from 2.51 to 6.5 µs, 100 µA to 11.3 µs, 10 µA to 13 µs | rising edge: 0.5 µs after the 10 µA edge to the step, in skip mode. Falling edge: the last 1.2 µs before it, in linear mode |
| startup | the run ends at 13 µs instead of 11 µs | the last microsecond, in the mode that it runs in |
| enable | VOUT held at 2.218 V, inside the no-load skip band | the microsecond before EN falls, in skip mode with no cycle pumped |

The figures below are from `signoff sim` on the schematic on 2026-12-19. A first step deck,
with the falling edge at 10.5 µs, gave no figure at ff_hot, because the 100 µA level there still
rose 6.8 mV across its reference from 2.5 µs after the edge. The edge now comes 4.8 µs after the
rising one. At tt and ff_hot the rising edge comes at the top of a burst, so the pump waits for
VOUT to fall to the skip threshold before it answers the load.

| Testbench | tt | ff_hot | ss_cold |
|---|---|---|---|
| step, rising edge | 46.7 mV from 2.2129 V (bursts 0.4 mV apart) | 43.6 mV from 2.2141 V (bursts 0.4 mV apart) | stops on "timestep too small" at 1.54 µs |
| step, falling edge | 27.8 mV from 2.1922 V (drift 0.3 mV) | 30.0 mV from 2.1923 V (drift 0.5 mV) | as above |
| startup, settle_us | 7.57 µs to 2.1886 V (drift 2.4 mV) | 5.93 µs to 2.1921 V (drift 0.5 mV) | stops at 3.49 µs |
| enable, drop_mv | 2.68 mV from 2.2168 V | 2.93 mV from 2.2164 V | stops at 1.54 µs |

Every one of these testbenches prints vmax_margin_mv, VMAX less the higher of VIN and VOUT,
as its lowest value after the bench holds are let go: over the judged window in regulation, from
the first load edge in step, from EN rising in startup, and from the hold release in enable, so
the disabled stretch and the restart are included. At ss_cold only the regulation run prints it
(2.0 mV at 100 µA, in a run that fails because the pump stops pumping), because the other three
stop on "timestep too small" (step and enable at 1.54 µs, startup at 3.49 µs).

| Testbench | tt | ff_hot |
|---|---|---|
| regulation, 100 µA | −16.1 mV | −16.2 mV, in a run that fails its steady check (drift 7.5 mV) |
| step | −19.7 mV | −20.9 mV |
| startup | −323.5 mV | −390.1 mV |
| enable | −16.6 mV | −17.2 mV |

The stop at 1.54 µs is numerical. The step deck that signoff wrote for ss_cold, run in ngspice
alone with reltol=3e-4 in place of 1e-3, ran to its end in about 11 minutes. No burst started
after 3.3 µs, VOUT fell from 2.23 to 2.19 V at 10 µA and to 1.90 V after the step, and the post
script rejected both references, which is the pump's failure to regulate at ss_cold below.

The start-up margin comes from the stretch in which VMAX still sits on VIN. At tt its lowest
point is at 3.99 µs, with VOUT at 1.796 V, 0.30 V above VIN and past the comparator's 0.25 V
threshold, and VMAX 27 mV below VIN, so S4's drain junction is 0.32 V forward (design review
X6). After 8 µs the lowest margin of that run is −16.2 mV.

A skip period at no load lasts about 15 µs, longer than the enable run, so its reference is a
rest of the skip cycle instead of whole periods. At tt VOUT falls by 1.28 mV/µs both in the rest
after the release and in the rest of the restarted pump, which is the divider and the pump's own
draw, so the rest after the release is the pump's own. That restart used to pull VOUT down by 17 mV, because the mode comparator read linear mode for 1.3 µs after EN rose, before the threshold bank was up. With the bank's boost and IREF_M held low until it is up, the enable run at tt (`signoff sim`, schematic) reads skip mode throughout, pumps no cycle after the restart, and VOUT only continues its decay, from 2.2145 V at EN rising to 2.2092 V at the end.

**The pump did not regulate at ss_cold.** The bias lines, the skip comparator's tails and the
NMOS bank came up only after the testbench holds were let go at 2.5 µs (see the entries on the
tails and the bank), so both comparators read VOUT as high and the mode comparator read empty
thresholds as linear mode. With those fixed, the function testbench at ss_cold runs to its end
and regulates both plateaus, 2.200 V at 10 µA and 2.1912 V at 100 µA in linear mode. The 10 µA
plateau still fails its check, because every cycle runs at the floor and no burst starts (see the
V-I converter's entries). The enable testbench now runs to its end at ss_cold with a drop of
1.93 mV while disabled, and at ff_hot with 2.60 mV. The function testbench at tt still meets both
plateaus (2.2128 V in skip mode with 21.1 mV pk-pk, 2.1915 V in linear mode with 8.3 mV pk-pk), and
at ff_hot it meets the 10 µA plateau (2.2143 V) while the 100 µA window drifts by 7.2 mV, as
before. These figures are from `signoff sim` of each testbench at one corner.

**EAOUT was held at its tt level at every corner.** At ss_cold that level asks for heavy drive,
so the pump ran in linear mode into the VOUT hold from 1.5 µs and the loop then took several
microseconds after the release to pull EAOUT back, which left the 100 µA window of the
regulation testbench drifting by 10.6 mV. The hold now follows the skip-mode clamp reference,
which moves with the V-I converter's threshold, by its offset at tt.

**The runs at ss_cold stop on "timestep too small".** Before the fixes above, function, step and
enable stopped at 1.06 µs. With them, enable and function run to their ends, but regulation at
100 µA stops at 2.39 µs, and function stopped at 3.64 µs on the way and at 9.09 and 1.79 µs in
the floor trials. The stops at 1.06, 3.64 and 2.39 µs were examined, and each fell on a flip of a
VMAX-domain level shifter in the power stage at an edge of PH2. As the lv gate of the released
pull-down falls, its gate-drain charge drives the shifter node 0.2 to 0.45 V below ground, which
forward biases the drain junctions at 0 °C. The shifter nodes carry no wire-load estimate, so
only a few fF hold them. The same decks were run in ngspice outside signoff with a copy of the
power stage that adds 5 fF on each shifter node and 2 fF on each series node. Both later stops
ran through, and the project's post script gave the 100 µA regulation window at ss_cold as steady
at 2.1935 V with 6.0 mV pk-pk and 56.2 %. reltol=1e-4, VLOGIC at 1.2 V and another EAOUT hold
each also cleared the first stop, so the stops are a marginal convergence at these nodes rather
than a fault of the pump's function. The power stage's shifter nodes need their wire loads, and
this stays open until they have them.

**What the CI waveforms at tt show.** VOUT of the clean-clone CI run (commit f6d31b4) was
plotted for function, step, startup and enable at tt, and for function and step at ss_cold. The
10 µA plateau of function is a regular skip cycle (three bursts about 2 µs apart). The 100 µA
plateau is still creeping up after the dip at the load edge: it passes the 4 mV drift rule with
3.4 mV, so function_typ rests on that allowance. That creep is cured (see the entry on the
100 µA plateau above). The enable testbench's no-load rest decays by about 9 mV over its 10 µs, because one no-load skip period is longer than the run, and the drop
is read against that decay. Start-up reaches 2.1 V at 4 µs and then creeps to 2.19 V by 12 µs.
At ss_cold the 10 µA plateaus of function and step show no burst (review Y4), which the tracking
floor has since cured.

**The merged cut meets both plateaus at every corner.** With the steered and tracking floor,
C_C of 5.0 pF, the parked clamp tail, the stacked drawing's estimates, the 10 ns step ceiling and
the cascoded skip comparator, the function testbench (`signoff sim`, schematic) gives 2.2114,
2.2088 and 2.2115 V in skip mode at 10 µA (3 bursts each, 76.6, 61.0 and 76.6 % of cycles
skipped) and 2.1922, 2.1920 and 2.1918 V in linear mode at 100 µA with 0.46, 0.59 and 0.49 mV of
drift at tt, ss_cold and ff_hot. The same merge without the skip comparator's change met both
plateaus at tt but stopped on "timestep too small" at 0.97 µs at ss_cold and 0.33 µs at ff_hot,
during the bias start-up. Those two stops were not examined. Together with the order-dependent
stop above, they show that the whole pump's runs still sit close to a numerical edge.

**Start-up at tt pauses below its level.** In the clean-clone CI run on commit 0d09e1f (schematic)
VOUT reaches 2.12 V at 4.2 µs, then no cycle runs from 4.9 to 5.6 µs while VOUT falls to 2.05 V,
and the pump then creeps up to 2.19 V by 12 µs, so settle_us (6.87 µs) is read on that slow
creep. The 50 µA regulation window at tt in the same run still wanders by about 10 mV over 3 µs.
Neither was examined further.

## Start and restart

**The start-up pause was the skip comparator's kick.** In the extracted CI run of commit 9deced3 the
startup run at tt ran linear at full drive to 2.077 V at 4.25 µs, then no cycle ran from 4.4 to
5.25 µs while VOUT fell to 2.011 V, and VOUT crept to 2.19 V by 12 µs. An enable run of the
amplifier's testbench with VOUT fixed at 2.19 V and EN rising at 0.2 µs showed the cause: as the
skip comparator's tail rose from 0.04 to 0.97 V (0.6 to 1.1 µs), both taps rose by about 0.24 V and
then decayed with a time constant near 2 µs. A tap reading high told the skip comparator that
VOUT was above V_SKIP and told the amplifier to back off, so LINEAR fell 100 mV below V_LIN and the
pump rested, and the decay of the kick set the creep. With the comparator's gate switch (below)
the startup run at tt on the extraction has no pause: VOUT rises at full drive to 2.119 V at 4 µs,
but then overshoots to 2.36 V at 5 µs, because the amplifier has wound EAOUT down to full drive
while VOUT was low (design review U7), and it settles at 2.1972 V in skip mode with every cycle
running (`signoff sim` of commit 327e25b's circuits).

**VREF still lifts the taps at enable.** The skip comparator now holds its tap-side gate on VREF
until its tails are up, so the pair's gate charge (about 1.9 pC as TAIL rises) comes from VREF.
Behind the SoC's 10 kΩ VREF rises by about 38 mV for about 0.5 µs, and the amplifier's tail
follows VREF and lifts both taps by about 12 mV through XM1's gate, which then settle with a time
constant near 2 µs. With the testbench's tap hold removed, the function run at tt on the
extraction failed its 10 µA plateau, because the bursts started at VOUT levels that crept up by
16 mV from 3.2 to 8.4 µs (7.5 mV apart in the window). A 2,000 µm² PMOS on VREF with its well on
VSS, meant as an accumulation capacitor, left the rise unchanged, because at 0.3 V its gate is
not in accumulation, and the MIM left for the IP (about 1,400 µm²) is far below the 50 pF that
1.9 pC would need for a few mV. So the whole-pump testbenches keep the tap hold until 2.5 µs,
and the fault stays open under review_u9.

**Restart under load.** The enable testbench now also disables the pump for 0.5 µs under 50 µA and
times the first pumped cycle after EN rises, against the project's 0.3 µs. In the extracted run
at tt on commit a1482ce it took 1.21 µs: the bias core settled about 0.1 µs after EN, the bank
and the skip comparator's bias line IB_SKIP about 0.5 µs after EN, because a 0.5 µA unit charges
about 0.5 pF of leg gates, and READY came 0.85 µs after EN, as its timer's 0.2 µA discharged the
0.08 pF of XRTC only after the bias was up. With XRTC at 2 × 2 µm READY followed the bias by about
0.1 µs, and the CI run of commit 35c9c88 gave 0.56, 1.16 and 0.46 µs at tt, ss_cold and ff_hot.
But in the same run the power stage's shifter testbench found CB 0.351 V above VIN at ss_cold,
0.16 µs after the earlier READY (0.882 µs, against 1.221 µs in the run of commit 9deced3), as the
first cycles ran while the drive was still settling, against the project's 0.3 V. XRTC is
therefore back at 10 × 2 µm, and the row stays in `signoff/pending` with the bias lines' charge
time, the READY timer and the skip comparator's gate switch as the causes to take next. The waveform
shows more than the late first cycle: after the 0.5 µs disable VOUT falls to 2.087 V at 11.57 µs
at tt (2.055 V at ss_cold in the CI run of commit 35c9c88), below the specification's 2.134 V,
before the pump catches up, and the run ends at 12 µs while VOUT still recovers. No row judges
that dip yet.

**A start with EN tied high.** startup_ramp ramps VIN from 0 in 10 µs with EN high and 50 µA and
judges the start-up from VIN within 1 % of its level. With the old bias kick no cycle ran by
23 µs at ss_cold. With the core's start sensing its own current and the amplifier's C_C node
bounded, the pump starts while VIN is still near 1.0 V and settles 3.46, 5.76 and 1.97 µs after
VIN is up at tt, ss_cold and ff_hot (`signoff sim` on the extracted power stage, commit 2606066's
circuits). Before the bound the ss_cold run overshot to 2.29 V and stopped on "timestep too
small" at 15.67 µs.

**Start-up after the fixes.** From EN rising, with the tap kick cured at the comparator and the
C_C node bounded, the start no longer pauses for microseconds or overshoots. It settles within
2 % at 6.17, 7.97 and 5.87 µs at tt, ss_cold and ff_hot (final 2.1907, 2.1847 and 2.1916 V, no
VOUT above 2.194 V), `signoff sim` on the extracted power stage with the testbench as committed.
At tt and ff_hot VOUT still dips by 7 and 60 mV around 5 µs as full drive hands over to the loop,
and then creeps up by about 50 mV over 7 µs while the C_C node climbs from its bound to its level
at 50 µA, and at ss_cold the final window still drifts by 3.2 mV, inside the 4 mV of the steady
rule. With the cell already up, KLU failed the operating point at ss_cold with every block
disabled (gmin and source stepping failed, then the transient operating point alternated between
the analog and event solutions at PUMP_REQ and READY). Sparse found it but stopped the tt run on
"timestep too small" at 5.21 µs, and reverting any one of the three changed blocks also let KLU
find it, so no block is at fault. The testbench therefore brings the cell up from 0 V in 0.2 µs
before EN rises at 0.5 µs, and the operating point is taken with the cell at 0 V.

## Load step on the mismatch samples

`make step-mismatch` ran the step testbench on the ten fixed-seed mismatch samples at ss_cold and
ff_hot on the merged cut with the tracking floor (`signoff sim`, schematic, 2026-12-19), and the
function testbench was run on the same samples at both corners (design review Z1). Every edge that
gives a figure stays within the specification's 80 mV, but most samples give no figure for one
edge, because the reference before it is not steady: the 10 µA reference runs every cycle in
linear mode or shows fewer than two bursts, which is the drive floor and the mode window on
mismatch (review Z1 and X2). Sample 1 at ff_hot stopped on "timestep too small" at 11.54 µs.

| Sample | ss_cold rise / fall (mV) | ff_hot rise / fall (mV) |
|---|---|---|
| nominal | 54.0 / 29.0 | 46.9 / 27.3 |
| 1 | 62.6 / 33.5 | stops at 11.54 µs |
| 2 | 55.9 / 26.3 | 49.2 / 27.4 |
| 3 | no reference / 36.2 | no reference / 33.5 |
| 4 | 41.4 / no reference | no reference for either |
| 5 | no reference / 34.5 | no reference / 31.6 |
| 6 | no reference / 34.1 | 59.6 / 32.3 |
| 7 | no reference / 30.7 | 39.6 / 28.2 |
| 8 | 51.3 / 27.3 | 41.8 / no reference |
| 9 | no reference / 37.0 | 36.9 / 34.1 |
| 10 | no reference / 35.1 | no reference / 32.4 |

The function testbench meets both plateaus on 1 of 10 samples at ss_cold (sample 2) and on 3 of
10 at ff_hot (samples 1, 2 and 7), against 4 of 10 at tt. At ss_cold samples 1, 3, 5, 9 and 10 run
linear at 10 µA, samples 4, 6 and 7 stay in skip mode without two bursts, sample 4 also holds
100 µA in skip mode, and sample 8 stopped at 1.50 µs. At ff_hot samples 3 and 9 run linear at
10 µA, samples 4, 5 and 10 show fewer than two bursts, samples 4 and 8 hold 100 µA in skip mode,
and samples 5, 6, 9 and 10 drift more than 4 mV at 100 µA. So the fresh review's case holds: the
drive floor's spread across samples is larger than the corner correction.

## Loop

The held-phase loop testbench at tt crosses at 1.21 MHz with 55.9° of margin, and at 0.63 MHz
with 60.5° when its gain is scaled by the PH2 duty. The figures below are from `signoff sim` of
the loop testbench at the three corners, on the schematic with the power stage's wire-load
estimates, C_C of 5.0 pF and the steered drive floor, and with the operating point seeded by
`make held-guess`. The lag of each stage is taken beyond its ideal phase at the measured
crossover. Before C_C was cut from 6.7 pF the margins were 58.7°, 57.2° and 59.7°.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| crossover, as measured | 1.208 MHz | 1.207 MHz | 1.009 MHz | |
| phase margin, as measured | 55.9° | 57.6° | 55.8° | 60° (limit 50°) |
| phase margin, duty-scaled | 60.5° | 64.4° | 55.1° | |
| gain margin, the lower | 11.5 dB | 9.8 dB | 13.9 dB | |
| VFB to EAOUT | 29.8° | 28.6° | 31.4° | 12° |
| EAOUT to 4·I_SUM | 3.3° | 2.7° | 3.3° | 6° |
| 4·I_SUM to PDRV | 4.5° | 5.3° | 2.9° | 6° |
| PDRV to S3's gate | 0.1° | 0.1° | 0.1° | 3° |
| S3's gate to VOUT, against an integrator | −2.1° | −2.8° | −2.4° | 3° |

C_FLY is held at 1.31 V at every corner, the tt value that the testbench was written with. The
regulation testbench now prints the average C_FLY voltage as fly_v, and on this
cut it reads 1.169 V at tt and 1.011 V at ff_hot (from a window that still drifts by 7.5 mV).
A lower hold moves S3 toward triode and lowers the output stage's gain, which raises the margin.
At tt a 1.169 V hold gave 59.7°, at ss_cold holds of 1.4, 1.2 and 1.15 V gave 56.4°, 60.1° and
63.8°, and at ff_hot holds of 1.01, 1.4 and 1.45 V gave 62.4°, 59.5° and 59.4°. The 1.31 V hold
therefore lies above the running pump's C_FLY voltage and reads a lower margin than it at tt
and ff_hot. The pump does not regulate at ss_cold yet, so its own hold is not known.

The running pump was measured by a transient injection of 3 mV between VOUT and the divider at
100 µA and tt (`make loop-running`). Its loop gain agrees with the duty-scaled held-phase
figures within 0.5 dB and 4.7°, so the running crossover is near 0.6 MHz with about 60° of
margin. These figures are from before C_C was cut to 5.0 pF, and `make loop-running` was not rerun.

| Frequency | Running pump | Held phase, duty-scaled | Held phase, as measured |
|---|---|---|---|
| 0.5 MHz | 1.91 dB, −119.8° | 1.89 dB, −115.1° | 7.91 dB |
| 1 MHz | −4.96 dB, −120.7° | −4.46 dB, −118.4° | 1.56 dB |
| 2 MHz | −10.82 dB, −139.9° | −10.63 dB, −136.6° | −4.61 dB |

The loop testbench's seed failed once on a redrawn power stage. The READY timer was drawn
again at its first size, the extraction's unnamed nets took new names from their new drawn
coordinates, and ngspice stopped the operating point on a seed for a net that no longer existed
(".nodeset syntax error" after "Nodeset on non-existent node"), so the CI run of commit 5bfa0dd
had no phase margin at any corner. `make held-guess` now leaves out every `xps.net_` name and
seeds 219 named nodes. With that seed, `signoff sim` of the loop testbench on the extracted power
stage gave 55.8°, 57.4° and 55.3° at tt, ss_cold and ff_hot. A test checks that the seed names no
drawn coordinate. The held pump that the loop testbench shares with the seed's run still carried
the power stage's inner wire-load estimates on top of the extraction; with them removed (the nets
between the blocks keep theirs, as in the top level) the same runs gave 55.85°, 57.45° and 55.38°.

## Supply ledger and efficiency

`make ledger` runs the whole pump with a meter on every block's supply pins. The no-load run lasts
40 µs and its figures are averaged over whole skip periods. The 100 µA run lasts 6 µs. Both are
from `signoff sim` at tt on 2026-12-19.

| Block | VIN at no load (µA) | VIN at 100 µA (µA) | VLOGIC at 100 µA (µA) |
|---|---|---|---|
| error_amp | 12.96 | 12.97 | |
| vi_converter | 7.90 | 7.37 | 0.00 |
| mode_comparator | 1.19 | 1.39 | 0.00 |
| skip_comparator | 6.78 | 6.29 | 0.01 |
| power_stage | 7.42 | 252.25 | 5.87 |
| controller and its output cells | | | 1.40 |
| total | 36.27 | 273.62 | 7.21 |

At no load 2 % of cycles run. Each pumped cycle delivers 4.01 pC through S4 and the pump takes
2.62 pC of it back from VOUT and VMAX, while the divider takes 1.39 pC for each pumped cycle. A
pumped cycle therefore delivers 1.53 times what it takes back, against the factor of 2 of the
plan. At 100 µA S4 delivers 6.42 pC a cycle, of which 1.39 pC returns into the pump.

The regulation testbench's own no-load run, 40 µs long and averaged over whole skip periods,
gives 36.4 µA from VIN at tt (`signoff sim`, 2026-12-19), against the specification's 40 µA.
The ff_hot run of the same length shows one burst only, so it gives no figure.

The regulation testbench gives 50.3 % at 100 µA at tt and 47.2 % at ff_hot (signoff run of
2026-12-19, the ff_hot window still drifting by 7.5 mV). Both meet the specification's 45 %, so
the 10 MHz fallback was not taken then. On the extracted stage it is taken in linear mode (see Power stage on the extraction).

**Efficiency misses at ff_hot by 0.4 %.** The ledger testbench at ff_hot and 100 µA
(`signoff sim`, schematic) gives 293.1 µA from VIN and 10.2 µA from VLOGIC, of which the power
stage takes 266.4 µA and 8.8 µA. S4 delivers 6.62 pC a cycle, 132.5 µA, and 1.59 pC of it
(31.9 µA) goes back into the pump through its VOUT pin, so every microampere that the pump draws
from VOUT costs two from VIN. A copy of that deck with meters on the VMAX pins of each group
(run outside signoff, not committed) gives 19.4 µA into VMAX from VOUT: 7.5 µA for the three
level shifters and the READY shifter, 4.4 µA for their buffers and 7.3 µA for the S1 and S4 gate
drivers. S4's own well draws nothing, and S4's channel current never reverses. About 1.5 µA less
on VMAX, or 3 µA less from VIN, would reach 45 %. The level shifters' inner nodes and their
buffers' crowbar current are the first place to look, and the same nodes set the extracted
power stage's 10 µA plateau (see the layout's entries).

**The ledger now meters VMAX by group.** `make ledger` is a command bench that puts a meter in
each VMAX group of the power stage (level shifters and READY, their buffers, the S1 and S4
drivers, the selector and S4's well) inside whatever netlist signoff hands it, schematic or
extracted, and runs at ff_hot unless `LEDGER_CORNER` names another corner. On the schematic at
ff_hot (`make ledger`, 9.8 minutes for both loads side by side):

| ff_hot, schematic | No load | 100 µA |
|---|---|---|
| VIN (µA) | 39.47 | 295.29 |
| VLOGIC (µA) | 0.36 | 9.98 |
| VMAX, shifters and READY (µA) | 0.18 | 6.90 |
| VMAX, their buffers (µA) | 0.12 | 4.29 |
| VMAX, S1 and S4 drivers (µA) | 0.17 | 6.05 |
| VMAX in all (µA) | 0.47 | 17.25 |
| cycles run (%) | 2.7 | 100 |
| charge delivered / taken back a cycle (pC) | 3.27 / 2.13 | 5.94 / 0.91 |

The same bench on the extraction of the trial cut is in Power stage on the extraction.

## Model

`model/emrip_model.sv` is a real-number model of the whole pump in SystemVerilog. It runs the
controller RTL itself (instance `controller`) and integrates the analog state in 0.5 ns steps
in Icarus. In each step it takes VFB and VFB_SKIP from the divider as designed (3.45 MΩ,
4 kΩ and 543 kΩ), drives EAOUT from the amplifier's gm and output resistance into R_C·C_C,
converts EAOUT to I_SUM through the fitted V-I curve with the skip floor and the skip-mode clamp,
and compares I_SUM with the two mode thresholds and VFB_SKIP with VREF. The drive follows the
architecture's equations, NDRV = V_GS,RN + I_SUM·R_N and VIN − PDRV = V_SG,RP + I_SUM·R_P. In each
phase the current through S1 and S2, or S3 and S4, is solved from the switch law across the
plates of C_FLY, which gives the charge of equations (4) to (23) of the reference cycle by cycle
with the switches in saturation or triode as their voltage allows. The switch law is the EKV
form of the reference's square law (equations (6) and (11)), because the skip floor drives the
switches near threshold. A square law through the two upper levels of the tt sweep of S2 gives
2.3 µA at I_SUM = 0.15 µA, where S2 carries 19 µA at 0.3 V.

| Port | Direction | Description |
|---|---|---|
| clk, en | input logic | the bench clock and EN, straight to the controller |
| vin, iload | input real | cell voltage (V) and load current (A) |
| vout | output real | C_OUT voltage (V) |
| pump_req, linear, ready | output logic | the comparators' and the power stage's flags, as the controller sees them |
| ph1, ph2 | output logic | the controller's phases |
| iin, isum, eaout, vfly | output real | supply current from VIN (A), I_SUM (A), EAOUT (V), C_FLY voltage (V) |
| charge_ph1, charge_ph2 | output real | charge through the regulated switch in the last PH1 and PH2 (C) |

Every figure of the model can be set by a plusarg of the same name (`+s2_k=21.1e-3`), and the
defaults are the tt figures below, so the model runs a working pump at tt without them. The
model bench (`benches/model.py`, `make model` at tt) takes them at the corner it runs at:

| Deck | Blocks | Figures taken |
|---|---|---|
| `model_ota.sp` | error_amp, vi_converter | .dc of EAOUT in both modes with VFB held at VREF and 2 mV above: gm, output resistance and balance of the amplifier, I_SUM against EAOUT (drive path), both mode thresholds referred to the drive path through the mode path's EAOUT, the floor, the clamp |
| `model_switch.sp` | power_stage | .dc of each regulated switch's drain against I_SUM at ten levels, in PH1 for S2 and PH2 for S3, with both plates of C_FLY held: the EKV fit of each switch, NDRV and PDRV against I_SUM, S1 and S4 at 20 mV |
| `model_quiescent.sp` | all five | a 3 µs transient from EN low with VOUT held at 2.21 V and the pump at rest in PH1: supply current from VIN and the static draw from VOUT besides the divider |
| `model_pump.sp` | all five, the top level and the controller | the 100 µA steady state of the regulation testbench, with its fixture and initial state |

The model then runs at 100 µA (12 µs to settle, an 8 µs window) and at no load (15 µs, then
30 µs averaged over whole burst periods), and the transistor pump runs to 5.5 µs, with 2 µs more
when the halves of its window still differ by over 1 mV. Its window is the last 1.5 µs, judged
by the regulation testbench's steady rule. The bench prints vout_error_mv, the distance between
the two VOUT figures at 100 µA, and load_reg_pct, the model's change of VOUT from no load to
100 µA against its 100 µA level.

Figures below are from `signoff sim signoff/emrip.toml model --samples 0` on the schematic, one
corner at a time, at commit 055dab0 and again at commit c611fbf with the same figures.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Amplifier gm (µS) | 100.0 | 102.0 | 91.2 |
| Amplifier output resistance (MΩ) | 5.37 | 5.20 | 5.56 |
| EAOUT at the amplifier's balance (V) | 0.779 | 0.841 | 0.698 |
| V-I slope at its centre (µA/V of I_SUM) | -1.85 | -1.60 | -2.09 |
| I_SUM at full drive (µA) | 0.848 | 0.762 | 0.932 |
| Drive-path floor in skip mode (µA) | 0.249 | 0.232 | 0.263 |
| Falling threshold, drive path (µA) | 0.206 | 0.192 | 0.215 |
| Rising threshold K3·I_REF2, drive path (µA) | 0.291 | 0.268 | 0.312 |
| Clamp current, mid-point (µA, V) | 0.483, 0.876 | 0.463, 0.944 | 0.484, 0.786 |
| NDRV offset V_GS,RN (V), R_N (MΩ) | 0.465, 1.080 | 0.544, 1.238 | 0.341, 1.006 |
| PDRV offset V_SG,RP (V), R_P (MΩ) | 0.491, 1.102 | 0.594, 1.185 | 0.362, 1.027 |
| S2 k (mA/V²), threshold (V), slope factor, λ (1/V) | 21.1, 0.625, 1.40, 0.380 | 23.4, 0.711, 1.50, 0.395 | 17.6, 0.523, 1.31, 0.335 |
| S3 k (mA/V²), threshold (V), slope factor, λ (1/V) | 13.7, 0.580, 1.62, 0.225 | 13.7, 0.668, 1.66, 0.255 | 12.9, 0.471, 1.54, 0.160 |
| S2 and S3 fit, rms relative error (%) | 3.5, 1.9 | 3.9, 2.0 | 3.4, 2.1 |
| S1 and S4 (Ω) | 178, 229 | 202, 266 | 173, 210 |
| Quiescent current from VIN (µA) | 34.0 | 28.0 | 36.2 |
| Static draw from VOUT besides the divider (µA) | 0.47 | 0.29 | 0.67 |

| Figure at 100 µA | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model VOUT (V) | 2.1925 | 2.1926 | 2.1922 |
| Transistor VOUT (V) | 2.1932 | 2.1945 | 2.1939 |
| vout_error_mv (limit 10) | 0.67 | 1.88 | 1.64 |
| Model EAOUT, transistor EAOUT (V) | 0.8045, 0.7955 | 0.8767, 0.8341 | 0.7024, 0.7088 |
| Model I_SUM (µA) | 0.297 | 0.270 | 0.347 |
| Model VOUT at no load (V) | 2.2145 | 2.2130 | 2.2125 |
| load_reg_pct (stretch limit 0.5) | 1.01 | 0.93 | 0.92 |

The model matches the transistors within 10 mV at every corner. With the power stage extracted
(`-D power_stage_layout=build/gds/power_stage.gds`, commit 22a26e3, tt only, the power stage's
wire-load estimates of the top level still included) the bench read the same amplifier and V-I
figures, R_N and R_P 0.4 % higher and S1 at 174 Ω, and gave 2.1925 V from the model against
2.1946 V from the transistors, a vout_error_mv of 2.11 mV, with EAOUT at 0.8051 against 0.7840 V.
That run took 9.1 minutes beside another. The DC level is set by the
loop, so the switch and V-I figures enter it only through the amplifier's gain (design review
M2), and the bench prints EAOUT from both sides, which reads the drive chain. load_reg_pct is
about twice the stretch limit of 0.5 %, because skip mode regulates near V_SKIP, 16 mV above the
linear set point, as the plan's review predicted (R9). These parts of the model are taken as
designed and not characterised: the divider, R_C, C_C and EAOUT's 0.3 pF, C_FLY and C_OUT, the
skip comparator (no offset, 0.4 mV of hysteresis, 72 ns), the mode comparator's 0.3 µs decision
time, READY and the bias lines 1 µs after EN, 2 ns of dead time, and 0.9 pC drawn from VOUT for
each pumped cycle by the VMAX domain. The drive rails' sag from each switch's gate charge is not
modelled. From VOUT at 0 V with no load the model at tt overshoots to about 2.33 V, because C_C
starts the hand-over from the full-drive bound, and no figure of the model bench judges start-up.

**The quiescent operating point failed.** With EN high, gmin and source stepping failed on the
whole set of blocks and the transient fallback stopped on "timestep too small". The deck now
starts from EN low and reads the currents over the last 0.5 µs of a 3 µs transient. EAOUT is
still coming down from VIN through C_C on the clamp's tail then (about 1.17 V at tt), so the
figure is taken with EAOUT above its no-load level. A hold of EAOUT at the clamp's reference
stopped on "timestep too small" at 0.65 to 0.85 µs, so it was removed.

**The controller stayed unknown in the model's testbench.** With EN rising at 20 ns, before the
first rising clock edge, no flop of the controller was ever reset and PH1 and PH2 stayed X in
Icarus. The testbench now raises EN after four clock edges. The controller itself needs a reset
that does not rely on an EN edge (design review M1).

**The planted divider fault left the transistor window drifting.** The initial state holds VOUT
at 2.195 V and the tap at the designed ratio, so with the divider slip the pump had 16 mV to fall
after the release, and the window from 4.0 to 5.5 µs drifted by 5.6 mV. The bench failed on an
unsteady window instead of giving a figure. The deck now runs 2 µs more when its window's halves
differ by over 1 mV. The fault's runs take it at every corner, and so does the tt run without
the fault, whose window halves differed by over 1 mV at 5.5 µs.

**Planted fault.** The fault fault_circuit_model (`tests/faults/divider_model.patch`) draws the
second segment of the divider's bottom leg at 543.85 µm, its digits transposed from 534.85 µm.
The model keeps the divider as designed, and the transistor pump regulates 14 to 16 mV lower,
well inside the specification's 3 %. The model bench on a patched copy of the project
(`signoff sim` at each corner, schematic) gave vout_error_mv of 13.65 mV at tt (2.1789 against
2.1925 V), 13.28 mV at ss_cold and 14.52 mV at ff_hot, each above the 10 mV limit, with steady
transistor windows after the 2 µs extension.

**CPU time.** A run of the model bench took 3.8 to 9.4 minutes on the schematic, with two runs
side by side on a shared machine. The characterisation decks take about 1 minute in all and the
two model runs about 40 s in Icarus, and the rest is the transistor pump, 5.5 µs of pumping or
7.5 µs with the extension.

## CPU time

Two clean-clone CI runs of the same circuit on this host differ in the solver's chgtol alone. That
of commit e2f6309 (chgtol=1e-13, the sign-off's setting) spent 4,960 s in the spec check with up
to four other ngspice runs sharing the machine for most of it, and ended SIGNOFF OPEN after 96
minutes. That of commit b8b0f28 (chgtol at its default of 1e-14) had the machine to itself and
spent 6,008 s, with no whole-pump run stopping. The analysis times of its runs, read from each
run's log, were:

| Testbench (extracted power stage) | Runs | At tt | Longest | All runs | At 1e-13 (e2f6309, shared machine) |
|---|---|---|---|---|---|
| function (13 µs) | 13 | 16.4 min | 26.9 min (sample 2) | 273 min | 191 min, three runs stopped |
| regulation | 15 | | 19.4 min (ss_cold, 10 µA) | 157 min | 154 min |
| startup_ramp (23 µs) | 3 | 21.3 min | 21.4 min | 61 min | 41 min |
| startup (13 µs) | 3 | 16.6 min | 17.1 min | 50 min | 46 min |
| step (13 µs) | 3 | 14.0 min | 17.8 min (ss_cold) | 45 min | 43 min, tt stopped at 11.66 µs |
| overload (7.6 µs) | 3 | 9.1 min | 10.1 min | 28 min | 17 min, tt stopped at 6.79 µs |
| enable (12 µs) | 3 | 6.0 min | 7.0 min | 19 min | 14 min |

The whole-pump testbenches took 633 CPU minutes at the default chgtol, about 80 minutes on eight
cores before any packing loss, so the spec check cannot meet the 60 minutes of T5 by solver
settings alone. The function runs on the ten samples and the regulation runs, 430 of the 633
minutes, are where the runs must be shortened to what their steady rules need.

The figures of the run of commit 35c9c88 follow.

With the power stage extracted, the spec check of `signoff/emrip.toml` in `.ci/run` on a clean
clone of commit 35c9c88 took 4,130 s on this host (69 minutes, against the 60 minutes that the
extracted run may take), while for its first half one short diagnostic run of ngspice shared the
machine. `signoff/power_stage.toml` ran beside it. The analysis times of its runs, read from each
run's log, were:

| Testbench (extracted power stage) | Runs | At tt | Longest | All runs |
|---|---|---|---|---|
| function (13 µs) | 13 | 12.1 min | 17.2 min (mismatch sample 5) | 180 min |
| regulation | 15 | | 11.0 min (tt, 25 µA) | 105 min |
| startup (13 µs) | 3 | 8.8 min | 9.6 min | 28 min |
| startup_ramp (23 µs) | 3 | 12.6 min | 12.6 min | 24 min |
| step (13 µs) | 3 | 7.5 min | 10.0 min (ss_cold) | 25 min |
| enable (12 µs) | 3 | 5.1 min | 5.3 min | 16 min |
| overload (7.6 µs) | 3 | 5.4 min | 5.4 min | 16 min |

The whole-pump testbenches took 394 CPU minutes, against about 380 in the run of commit 9deced3,
because startup_ramp, overload and the restart under load added about 50. The error amplifier's
testbench, 13 runs, fell from about 4 to about 1 minute of wall time a run with the looser tolerances.

The figures of the run of commit 9deced3 follow.

With the power stage extracted, `.ci/run` on a clean clone of commit 9deced3 took 77 minutes on
this host, while up to three short diagnostic runs of ngspice shared the machine for parts of it. The spec check of
`signoff/emrip.toml` took 3,724 s (62 minutes, against the 60 minutes that the extracted run may
take), its planted faults 834 s, and `signoff/power_stage.toml` ran beside it and ended
SIGNOFF PASS within the spec check's time. The run of commit 21e8531 before it took 80 minutes
(spec check 3,693 s, faults 1,057 s). The analysis times of the extracted runs, read from each
run's log, were:

| Testbench (extracted power stage) | Runs | At tt | Longest | All runs |
|---|---|---|---|---|
| function (13 µs) | 13 | 17.7 min | 23.5 min (mismatch sample 5) | 198 min |
| regulation | 15 | | 13.0 min (ff_hot, 25 µA) | 123 min |
| step (13 µs) | 3 | 8.9 min | 10.7 min | 28 min |
| startup (13 µs) | 3 | 10.1 min | 10.1 min | 21 min (ff_hot stopped at 1.22 µs) |
| enable (10 µs) | 3 | 3.1 min | 3.5 min | 10 min |

Linear mode at 10 MHz halves the pumped edges of every linear window, which about offsets the
extraction, so the spec check took about as long as the last schematic one on this host (2,932 s
with nothing else running). The function runs on the ten samples are the largest share, and the
regulation runs at 10 to 50 µA, which pump at 20 MHz in skip mode, the next.

The figures before, on the schematic, follow.

`.ci/run` on a clean clone of commit b22f5e0 took 74 minutes on this host, and for its first
32 minutes up to four other ngspice runs shared the eight cores. The spec check of `signoff/emrip.toml`
took 3,551 s and its planted faults 857 s (the model bench at three corners, the loop at three
corners and the logic bench), while `signoff/power_stage.toml` ran beside it and ended SIGNOFF
PASS within the spec check's time. A second clean-clone run, of commit 61751fc with nothing else
on the machine, took 63 minutes, with the spec check at 2,932 s and the faults at 788 s. The analysis times of its runs, read from each run's log, are
below. The function run at tt took 601 s in a `signoff sim` run the same morning with about four
other runs on the machine, about 2.2 times the 4.6 minutes of the earlier CI host with the same
101,408 iterations, so this host is the slower kind that the kit notes name.

| Testbench | Runs | At tt | Longest | All runs |
|---|---|---|---|---|
| function (13 µs) | 13 | 15.5 min | 22.5 min | 215 min |
| regulation | 15 | | 9.6 min | 96 min |
| startup (13 µs) | 3 | 12.2 min | 12.2 min | 33 min |
| step (13 µs) | 3 | 8.6 min | 10.0 min | 27 min |
| enable (10 µs) | 3 | 2.0 min | 2.5 min | 6 min |
| model (characterisation, model and 100 µA pump, wall time) | 3 | 8.6 min | 8.6 min | 21 min |
| logic and flow (wall time) | 2 | 0.3 and 1.8 min | | 2 min |

The figures before, on the earlier host, follow.

Each testbench runs on one ngspice thread with klu, eight at a time. On the merged cut with the
tracking floor and the 2 ns step ceiling, `.ci/run` on a clean clone (commit dfd579b) took 26.5
minutes in all, and the spec check of `signoff/emrip.toml` 1,190 s, inside the 30 minutes. The
analysis times of its runs, read from each run's log, are below. The power stage's own
configuration took its DRC (29 s), extraction (71 s), LVS (71 s), the PDRV lag on the extraction
(287 s) and the planted layout fault (93 s).

| Testbench | Runs | At tt | Longest | All runs |
|---|---|---|---|---|
| function (13 µs) | 13 | 4.6 min | 6.1 min (mismatch sample 5) | 63 min |
| regulation (26 µs at no load, 10 µs below 40 µA, else 6 µs) | 15 | 2.3 to 3.2 min | 4.0 min | 39 min |
| startup (13 µs) | 3 | 5.5 min | 5.5 min | 15 min |
| step (13 µs) | 3 | 3.9 min | 4.7 min | 12 min |
| enable (10 µs) | 3 | 0.7 min | 0.9 min | 2 min |

Function on mismatch samples 5 and 3 (366 and 353 s) is still over the 6-minute cap (review
X10). The table below it is from the run before, `.ci/run` on a clean clone on 2026-12-19
(commit f6d31b4), read from each run's deck and post
log in its run folder, so they include no queueing. The spec check of `signoff/emrip.toml` took
2,193 s on eight cores, over the 30 minutes that a whole signoff run may take. The drawn power
stage's own configuration then took its DRC (98 s), extraction (138 s), LVS (141 s), the PDRV lag
on the extraction (533 s) and the planted layout fault (132 s), and ended SIGNOFF PASS. The whole
`.ci/run` took 49 minutes (298 CPU minutes).

| Testbench | Runs | Each | All runs |
|---|---|---|---|
| function (13 µs) | 13 | 6.2 to 10.0 min | 104 min |
| regulation (40 µs at no load, 10 µs below 40 µA, else 6 µs) | 15 | 3.8 to 12.1 min | 89 min |
| startup (13 µs) | 3 | 9.1 to 10.6 min | 30 min |
| step (13 µs) | 3 | 6.5 to 10.1 min | 24 min |
| enable (10 µs) | 3 | 2.9 to 3.7 min | 10 min |
| ota and skip_comparator | 26 | under 1 min | 18 min |
| mode_window, loop and bias | 19 | under 1 min | 3 min |

A pumped microsecond costs about 2,350 time points and an idle one about 1,250, because `.tran 1n`
capped every step at 1 ns. The whole-pump testbenches now let steps grow to 10 ns, and the
no-load regulation run holds VOUT inside the skip band and ends at 26 µs (see Simulation). Each of
these decks prints ngspice's `rusage` after its run, so its log in the run folder ends with the
analysis time, the iterations and the accepted and rejected time points. The table compares the
decks before and after at tt on the schematic. Each pair ran side by side, the new deck in
`signoff sim` and the old one in ngspice on the deck that signoff wrote, with the step ceiling and
the no-load hold undone, so both saw the same load on the machine.

| Testbench at tt | CPU time before / after | Iterations before / after | Figures before / after |
|---|---|---|---|
| function | 247 / 207 s | 117,872 / 102,695 | 10 µA 2.2114 / 2.2115 V, 100 µA 2.1911 / 2.1912 V, 8.66 / 8.93 mV pk-pk, drift 3.44 / 3.43 mV, 2 / 2 plateaus |
| regulation, no load | 295 / 104 s | 141,827 / 48,173 | 2.21311 / 2.21314 V, 37.085 / 37.091 µA |
| regulation, 10 µA | 169 / 144 s | 69,233 / 56,584 | 2.2114 / 2.2115 V, 70.17 / 70.20 µA |
| regulation, 25 µA | 232 / 197 s | 101,529 / 89,677 | 2.2065 / 2.2064 V, 121.87 / 121.88 µA |
| regulation, 100 µA | 144 / 131 s | 68,680 / 61,372 | 2.19452 / 2.19452 V, 7.86 / 7.87 mV pk-pk, 49.20 / 49.21 % |
| step | 250 / 200 s | 108,175 / 91,799 | 58.38 / 58.42 mV rising, 28.12 / 28.08 mV falling |
| startup | 308 / 272 s | 146,763 / 133,328 | 6.772 / 6.774 µs to 2.1902 V, VMAX margin −375.5 / −374.5 mV |
| enable | 93 / 48 s | 33,890 / 18,867 | 2.721 / 2.721 mV drop, 8.12 / 8.03 mV restart dip |

Every verdict is the same. The 100 µA ripple of the function plateau moved by 0.27 mV because its
window starts on the creeping plateau. At no load the pk-pk figure fell from 18.2 to 14.3 mV,
because the old window began in the rest after the lead-in's burst to 2.2262 V, and no row
judges it.

Scaled testbench by testbench from the CI run, with the regulation loads weighted by their CI times
at tt (25 µA taken as 10 µA and 50 µA as 100 µA), the spec check comes to about 222 CPU minutes
against 278, or about 29 minutes on eight cores against 2,193 s. This is under the 30 minutes, but
not the half that the extracted power stage needs (an extracted function run took about 20 minutes
with two runs side by side, about twice the schematic's time). Each run is short against the total
over eight cores, so the order of the runs does not set the wall time. CI ran each testbench 1.7 to
2.1 times slower than the side-by-side runs above, so function, step and startup would still take
about 6.4, 6.2 and 9.3 minutes there, over the 6-minute cap, because each pumps for 9 to 11 µs and
every pumped edge needs its 35 fine steps. The loop testbench takes about 5 s at each corner,
because its seeded operating point converges at once. `make held-guess` takes about 4 minutes for
its three corners in parallel.
