# Design notes

Emrip is five hand-written analog blocks, a controller on VLOGIC and one drawn block, the power
stage. These notes give the reason for each size or setting that the netlists do not explain, and
each failure met while the pump was brought up, with its cause and fix. The figures of record are in
the datasheet (Figures), from the clean-clone CI run of commit 4d86a12, and every row still missed
stands in `signoff/pending`. Every other figure names its run and says whether it comes from the
extracted power stage ("extracted"), the schematic or the model. A `signoff sim` run is one
testbench at one corner. Earlier cuts and their figures are kept in git.

## Error amplifier

The amplifier is a single-stage OTA with a 240 µm² PMOS pair, a 192 µm² NMOS mirror and a constant
12 µA tail, for a gm of 91 to 103 µS. R_C is 131 kΩ and C_C is 5.0 pF, so the zero lies near 258 kHz
at tt. The tail does not follow the mode, because switched between 4 and 24 µA it kicked the divider
tap by 38 and 15 mV at the mode changes. While EN is low EAOUT parks at VIN, because parked at VSS,
which the V-I converter reads as full drive, a restart from 2.2 V overshot to 2.49 V.

**EN low is no power-down.** With the tail off, the park's current flows from EAOUT through XM2,
whose gate sits on VREF, and XM1 into the mirror diode XM3, and through XM4 to VSS. An operating
point of the top level with EN low and VOUT at 0 V (the circuit of commit 5c23633 with the
extracted power stage, run outside the testbenches) drew 24.7 µA from VIN at tt and 37.8 µA at
ff_hot, of the order of the running pump's no-load current, and with XMOFF removed the same point at tt
drew 1.7 nA. The datasheet's port table once said
that EN low powered every block down, and it now leaves the disabled supply current unspecified.

**EAOUT lags more than its budget.** The ota testbench gives 24.9, 23.3 and 27.5° at 1 MHz at tt,
ss_cold and ff_hot (CI run of commit e2f6309, schematic) against the lag budget's 12°. One zero and
one pole cannot lag less than about 2·sqrt(C_EAOUT/C_C) radians whatever R_C is, about 20° with
5.0 pF against the estimated 0.15 pF on EAOUT. The budget needs about four times the C_C that the
MIM leaves, or a smaller EAOUT, so eaout_lag is open (review_x4). The loop keeps its margin (see
Loop).

**C_C is 5.0 pF, not the 6.7 pF that the MIM allows.** The tail of the R_C·C_C zero set the drift of
the 100 µA plateau after the mode change, 3.9 mV at ss_cold with 6.7 pF against the 4 mV steady rule
and 0.0 mV with 5.0 pF (diagnostic runs of the function deck, schematic). R_C was left as it was. A
larger C_C needs a larger gm or a smaller R_C to keep that tail short.

**The offset is 1.9 mV at 3σ.** The pair (0.41 mV σ) and the mirror referred to the input (0.43 mV)
share it. A pair of twice the length left σ at 0.57 mV, and a longer mirror loses its headroom at
1.35 V or drops its pole below 5 MHz. The CI run of commit e2f6309 gives −1.63 to +1.9 mV
(schematic), so ota_offset_mismatch is open. With the skip comparator's 1.1 mV, V_SKIP − V_LIN would
need about 22 mV instead of 16 mV (review_x3).

**The amplifier wound up during an overload.** With VOUT far below V_LIN, EAOUT and the C_C node ran
to the bottom, and the pump stayed at full drive until the amplifier had carried them back. A bound
now holds the C_C node at the level where I_SUM is 75 to 80 % of full drive, while EAOUT stays free,
so the pump keeps full drive through the overload. The bound acts on the C_C node because an EAOUT
clamp must source the whole 12 µA tail, which needs its top above VIN at ss_cold, while the C_C node
needs only the 4.4 µA that R_C draws. It is a quarter-scale copy of the V-I input device against
about 40 nA, mirrored (x160) into the C_C node, for 0.08 µA. Bounds at 97 % and 88 to 94 % of full
drive gave 2.305 and 2.284 V at tt, because R_C alone must then carry EAOUT up to the 50 µA level.
After 1 mA for 1 µs the peak is 2.2630, 2.2146 and 2.2900 V at tt, ss_cold and ff_hot (CI run of
commit b8b0f28 at the default chgtol, extracted). A bound nearer the 100 µA level would reach the
loop at ss_cold, so overload_recovery is open after three attempts.

## V-I converter and mode window

I_REF2 is VREF forced by a small OTA across R1, two rppd segments of w=0.5u and l=480u, each of the
R_N/4 geometry, so I_REF2 is about 0.6 µA and tracks the replica resistors. It feeds a PMOS bank
and, through one PMOS copy, an NMOS bank of unit u = I_REF2/17, whose units are separate 0.3/17 µm
instances (about 1.4 % σ per ratio). I_SUM is formed twice: a small fast drive path feeds ISUM_N and
ISUM_P, and a matched mode path gives the 4·I_SUM that the mode comparator reads. The V-I devices of
both paths are 20/1 µm, because one W/L at two lengths made the paths differ by 10 %. I_REST is 17
bank units and the mode path's I_EA mirror 9.5/8 µm, each near 0.5 % σ, because the mode path's
I_SUM is about a quarter of I_REST + I_SKIP − I_EA and moves four times as much.

| Quantity | Instances | In units u |
|---|---|---|
| skip floor I_SKIP (mode path) | `XMfloor1` to `XMfloor6` | 6 |
| falling threshold, against 4·I_SUM | `XMfall1` to `XMfall20` | 5 |
| rising threshold, against 4·I_SUM | `XMfall*` and `XMrise1` to `XMrise8` | 7 |
| drive-path floor | `XMnarrow_b` plus `XMptat_b` less `XMvin_sink` | 6.6, 7.7 and 5.9 at tt, ss_cold and ff_hot, 4.8 at ff with 1.6 V and 0 °C, 8.7 at ss with 1.35 V and 70 °C |

The floor is a current limit, not a loop. In skip mode I_SUM = I_SKIP + max(0, I_REST − I_EA), and
in linear mode I_SUM = I_REST + I_SKIP − I_EA. In skip mode a shunt clamp on EAOUT holds EAOUT where
the linear-mode I_SUM would be 5 u, 1 u beyond the floor, so the amplifier cannot wind up and has
little to travel after a step to full load. The mode_window testbench gives this window (schematic).
The gaps are shares of I_SKIP and are those of the CI run of commit e2f6309.

| Corner | Falling (µA) | Floor (µA) | Rising (µA) | Floor gap | Linear gap |
|---|---|---|---|---|---|
| tt | 0.171 | 0.215 | 0.251 | 20.6 % | 17.0 % |
| ss_cold | 0.151 | 0.194 | 0.230 | 22.0 % | 18.8 % |
| ff_hot | 0.191 | 0.238 | 0.277 | 19.7 % | 16.3 % |
| tt, 10 samples | 0.162 to 0.186 | 0.193 to 0.230 | 0.238 to 0.273 | 15.7 to 22.5 % | 14.5 to 23.3 % |

The falling threshold reads 5 % below its ratio, because the decision node takes about 0.6 µs to
leave its linear-mode level on the testbench's ramp.

**The window holds in I_SUM but not in load terms on mismatch.** The drive path's copies into ISUM_P
and ISUM_N are 0.5 µm² devices in weak inversion, about 23 and 30 % σ, and the mode comparator reads
the other path. On the extraction no mismatch sample meets both plateaus, and in the CI run of
commit 4d86a12, where every sample ran to its end, nine met one plateau and sample 8 none. The plan's cure, the floor and both thresholds applied at the drive rails, is not
built (design review U1, F1, F7), so function_mismatch, review_x2 and review_z1 are open.

**The drive's mapping to load** places the window for the drive rails. Forced-mode copies of the
regulation testbench (LINEAR_V tied high for linear mode, or PUMP_REQ tied high with LINEAR_V low
for skip mode with every cycle pumped, `signoff sim` on the extraction of commit d410418, 6.5 µs
each, not committed) gave the NDRV drive above its replica, dN = NDRV − V(ndrv_rep), which is
4·I_SUM through R_N/4, averaged over the last 2 µs. "floor" marks a load that the skip floor
carried with VOUT above V_LIN, so the drive stayed at the floor:

| Mode, corner | 10 µA | 20 µA | 30 µA | 45 µA | 70 µA | 100 µA |
|---|---|---|---|---|---|---|
| linear, tt | 0.199 | 0.220 | | | 0.276 | 0.304 |
| linear, ss_cold | 0.204 | 0.220 | | | 0.279 | 0.314 |
| linear, ff_hot | 0.193 | 0.228 | | | 0.292 | |
| skip, tt | floor | floor | 0.258 (floor) | 0.279 | 0.304 (from 75 µA) | |
| skip, ss_cold | 0.246 | 0.261 | 0.275 | 0.292 | 0.326 (from 75 µA) | |
| skip, ff_hot | floor | floor | 0.273 | 0.291 | | |

The PDRV drive runs 3 to 4 % below dN at equal load. So a floor that carries 20 µA in skip mode at
ss_cold (about 0.27 V) and a rising level below the skip-mode drive at 70 µA at tt (about 0.30 V)
leave about 10 % between them. ss_cold and ff_hot both need 5 to 7 % more drive than tt, at 1.35 V
and 0 °C and at 1.6 V and 70 °C, so a level that follows the switches' k' alone would not move the
right way at both.

**Three cuts of the drive-rail decision are not released.** All follow the plan's F1 to F11: a
reference chain of a replica and rppd beside each drive replica, RC filters on NDRV and PDRV, a
slow floor amplifier on each rail that adds a one-sided current at the top of R/4, a mode
comparator on the filtered rails (both rails in the first two cuts, the N rail in the third), and no mode
path or tracking floor. The first cut was built on a branch that did not land, so only its figures
are kept here. In a `signoff run` on its extraction, stopped before its end, the function testbench
met both plateaus at tt and ff_hot and one at ss_cold, both on two of the eight samples that
finished, and the no-load current was 37.56 µA at tt. It was held back because of four faults:

| Fault | Seen in | Cause |
|---|---|---|
| the floors take 4 to 6 µs to settle after enable, so 10 µA pumps every cycle at ss_cold | function at ss_cold | each floor integrator slews 0.1 µA into 0.9 to 1.1 pF, and its park transmission gate barely conducts at 1.35 V |
| the 100 µA plateau of regulation still settles at 6 µs, so ripple and efficiency give no figure at tt and ss_cold | regulation at 100 µA | VOUT falls to 2.18 V while both comparators decide, then overshoots to 2.207 V and decays over about 2 µs |
| the floor loops keep 35.8 to 58.6° and no settled point at tt | a floor loop testbench | the output devices' gain against the integrating capacitors, which a series resistor with each capacitor would cure without the capacitance that slows the start |
| the 100 µA plateau drifts 4.5 to 27 mV on five samples at tt, and one sample goes linear in its 10 µA plateau | function on the samples | the fixed clamp's travel to the floor on a low copy, and the window's 3 % σ of position (design review F13, F15) |

The second cut is kept in git at commit 1fa0587 on main and taken back by commit a6dbbf9,
so the released circuit is that of the commit before it. Its changes against the released circuit:

| Block | Change |
|---|---|
| V-I converter | mode path, its thresholds and the tracking floor removed, and the amplifier testbench's VOUT set by alter after its sweep, whose fresh operating point fell back on a transient one; I_SKIP cut from 6 to 4.5 u; REF_N fed by four 1.8/10.6 µm PMOS copies of the bank, one switched out in linear mode (0.54 and 0.405 of I_REF2); REF_P sunk by nine bank units, two switched out in linear mode; REF_N held at VIN and REF_P at VSS until the bank is up; IB_MODE, 0.1 µA for the comparator |
| mode comparator | an NMOS pair (4/5.5 µm) on NDRV_F against REF_N and a PMOS pair on PDRV_F against REF_P, 0.3 µA tails, mirrors parked on while disabled, LINEAR_V while both rails pass their references |
| power stage | XMRN and XMRP widened to 200 and 96 µm for 5 mV at 3σ against quarter-width reference replicas (50 and 24 µm); eight-segment 1 MΩ chains with the floor tap one segment below the top; 300 kΩ filters into 0.5 pF accumulation PMOS capacitors; a floor amplifier per rail with a series-RC integrator, an edge clamp and a preset until READY and in linear mode; the drawing grows to 573 by 852 µm |

The wider replicas sit lower at the same current, by 22 to 28 mV (N) and 41 to 50 mV (P) in a DC
run at the three corners, so the levels in drive terms lie that much above the mapping's, and the
P chain is set about 20 mV further up than the N chain for it. Copies of 0.45/3 µm against the
3.6/3 µm bank diode carried 1.26 times their share, which put the N levels 23 % high and left S3
the weaker switch, so the 10 µA plateau skipped 31, 3 and 10 % of its cycles at tt, ss_cold and
ff_hot (`signoff sim`, extracted). With copies of half the diode's width it skipped 70, 58 and
57 %, function met both plateaus at tt and ff_hot, and at ss_cold the 100 µA plateau still drifted
5.5 mV, because LINEAR rose 0.75 µs after the step while the amplifier crossed the 3 u between
I_SKIP and the floor, and VOUT fell to 2.147 V first. Regulation at 100 µA gave 2.193 V, 11.18 mV
and 52.5 % at tt, 2.193 V, 11.66 mV and 48.2 % at ff_hot, and 2.193 V, 10.34 mV and 59.9 % at
ss_cold once the testbench's EAOUT hold was set to the linear-mode level of each corner, and the
no-load current was 36.47 µA at tt (all `signoff sim`, extracted). The function runs, the no-load run and
regulation at 100 µA at tt and ff_hot had the floor tap at 8/9 of a nine-segment chain, and the others the
committed 7/8. Its drawing with nine-segment
chains, before XTC7 and the 7/8 tap, passed the kit's KLayout deck and LVS (`signoff run
signoff/power_stage.toml --only drc,lvs`), and the committed drawing was not checked again.

It is held back because main's rows would not all hold on it:

| Fault | Seen in | Cause |
|---|---|---|
| mode_window stops on "timestep too small" at node vin at a mode edge at tt and ss_cold, with the phases held | mode_window, extracted and schematic | not traced; a 10 ns step ceiling moved the stop from the rising edge to the falling one at tt and ran ss_cold to its end |
| the floors still move by 3 to 7 mV between 3 and 4 µs at ss_cold and ff_hot | mode_window | the preset and the floor integrators settle slowly after READY with the phases held |
| 25 and 50 µA are unsteady at tt, ss_cold and ff_hot, and 10 µA at ss_cold has bursts 11.6 mV apart | regulation | the testbench's EAOUT holds follow the released circuit, and the band above the floor still runs on skip-mode bias (review_c3) |
| the fresh review's J2 to J5 | design review | levels fixed in drive terms, their spread, the N preset switches at ss_cold and the P falling level at ff_hot |

The loop, step, start-up, enable and model testbenches, the power stage's own rows and every
mismatch sample were not run on the second cut, and the mapping was not measured again on it.

The third cut is kept in git at commit e32a629 on main and taken back by commit a6de3cd. It is the
second cut with these changes:

| Change | Reason and result |
|---|---|
| the N rail decides alone (LINEAR_V while NDRV_F stands above REF_N), and mode_window judges its gaps on the N rail and prints the P rail's | with both rails deciding, the P rail set both thresholds at tt, and on samples 6 and 10 the floor gap was −1.6 and 3.2 % because the P rail ended linear mode while the N rail still stood above its floor |
| the floor loops of a floor-loop testbench (tone injection at the tops of R/4, row floor_loop_margin of 45°): 20 nA bleeds on both mirror sides, a 1 MΩ zero, a sensing clamp instead of the fixed edge clamp, preset diodes switched at the rails (J4) and the filters bypassed until READY | 64.2 to 76.1° at 0.26 to 0.32 MHz at the three corners (extracted, on the drawing before the ISUM tracks below were shortened); the floors settle 1.19 to 2.77 µs after READY against 1 µs, because the buffers drop to their skip-mode bias at READY while NDRV has not yet settled at ss_cold |
| the ISUM tracks kept short: the floor and chain rows moved under the buffers, R_N/4 and R_P/4 drawn over the buffer pairs, and the floor output devices beside the pairs | with the new rows between the buffers and R/4 the ISUM_P track carried 28 fF against 9.4 fF on the released drawing, and the PDRV lag was 6.46, 8.24 and 5.45° at tt, ss_cold and ff_hot (8.15, 10.21 and 6.81° with the second cut's floor loops, 43 fF); short tracks gave 5.16, 6.83 and 4.27° |
| 2.4 µA more tail in each buffer in linear mode, not 1.6 µA | the PDRV lag is then 4.32, 5.37 and 3.78° against 6° (`signoff sim` of power_stage_lag, extracted) |
| mode_window holds its steps to 10 ns and reads the floors from 8 to 10 µs | with 50 ns steps it stopped at the rising edge at tt and ff_hot; read from 3 to 4 µs the floors still moved by up to 14 mV |
| the model's no-load run lasts 60 µs, the enable testbench 13 µs, and the loop testbench reads I_SUM at the P copy | the floor tap's drive put the model's bursts about 15 µs apart at tt, and at ss_cold no cycle ran within 1.5 µs of the restart under load |

Its whole-pump runs at the three corners (`signoff sim` of the tree of commit e32a629, extracted)
are below. The loop testbench ran only before the floor loops were merged (54.7 to 56.0°), and
startup_ramp was stopped after about 9 CPU minutes a run, before its end, where the released
circuit's runs take 7.3 to 10.3 minutes (CI run of commit 74b3774).

| Testbench | tt | ss_cold | ff_hot |
|---|---|---|---|
| function, plateaus met | 2 (62 % skipped at 10 µA) | 1 (10 µA: one burst, drifting 19.1 mV) | 2 (55 %) |
| regulation at 100 µA: VOUT, ripple, efficiency | 2.1933 V, 10.31 mV, 52.1 % | 2.1932 V, 10.46 mV, 59.2 % | 2.1926 V, 9.16 mV, 47.3 % |
| no-load current | 36.58 µA | | |
| loads of regulation without a steady window | none | 0, 10 and 50 µA | 50 µA |
| step, rise and fall | 58.1 and 27.3 mV | no reference before the rise, fall 30.0 mV | 65.5 and 29.2 mV |
| startup | 6.28 µs | 8.08 µs | 6.39 µs |
| overload peak | 2.2258 V | no steady level before the overload | 2.2568 V |
| enable: first cycle, drop | 1.26 µs, 3.02 mV | 1.36 µs, 2.97 mV | 1.26 µs, 3.32 mV |

So besides mode_window the cut loses load_step at ss_cold, where the 10 µA reference before the
step does not settle, and the 10 µA plateau at ss_cold, which the second cut without XTC7 met
(`signoff sim`, extracted, 49 % of cycles skipped), and efficiency at
ff_hot falls from 48.5 to 47.3 % with the larger buffer tails.

It is held back because mode_window still stops on "timestep too small" on six of the ten
samples at tt: samples 6 and 8 at 6.07 and 4.48 µs, while the floors settle with EAOUT held high,
samples 7 and 9 at the rising edge (50.9 and 47.3 µs) and samples 4 and 5 at the falling edge
(97.6 and 94.9 µs), so mode_window_floor_gap_mismatch and mode_window_linear_gap_mismatch give no
figure (`signoff sim --samples 10` of commit e32a629, extracted), and the nominal run at ss_cold
stops at 17.1 µs, so mode_window_floor_gap gives no figure there either. The nominal runs at tt and
ff_hot and samples 1, 2, 3 and 10 gave 16.7 to 18.7 % of floor gap and 13.8 to 15.4 % of linear gap. On the cut before its
ISUM tracks were shortened and its buffer tails raised, samples 2, 4, 6, 8 and 9 stopped, so a
sample that stops on one drawing can run on the next. The stops are not traced. Copies of the tt deck with
1 ns steps showed each mode change kick the bias lines: LINEAR_V rose in about 5 ns, PDRV_F rose
19 mV through 5.5 fF of drawn coupling, vbp fell from 0.76 to 0.57 V as the P buffer's
source-switched tail (XPT2) turned on, and the chain-switch nodes were undriven for a few
nanoseconds. Switching XNT2 and XPT2 at their drains instead, a 2.3 fF capacitor from the comparator's
decision node to REF_N, or a Schmitt trigger of 0.3/1 µm devices as the comparator's first
inverter did not end the stops, and whether a run stops moved with changes that only shift the
step grid. In both stops that were written out node by node, the last step held the
comparator's first stage switching: at 1.37 µs on sample 8 the plain inverter's output rose from
0.13 to 0.42 V, and at 49.5 µs on sample 3, with the Schmitt trigger, its output snapped from 0.06
to 0.67 V, while the NOR gate's series node sat at −0.15 V. On the schematic power stage
(`-D power_stage_layout=`) every run stopped, the nominal runs at all three corners and all ten
samples, nine of the thirteen within 4 µs of enable, so the extraction's parasitic capacitance
makes the stops rarer, not more frequent. A copy of sample 2's schematic deck that ran only to
0.8 µs, and so took steps of at most 4 ns, passed the point at 0.763 µs where the whole run had
stopped, and at its end the P buffer's mirror node pdrv_b rose 0.38 V in three steps. The stops
therefore depend on the step that crosses a fast edge of a light node, and a cure must start from
those nodes rather than from one block.

With steps of at most 4 ns the extracted runs went further. At tt and ff_hot and on eight of the ten
samples they reached their ends, with 16.1 to 18.7 % of floor gap and 13.6 to 15.6 % of linear gap,
and samples 6 and 8 still stopped, at 8.40 and 30.26 µs. At ss_cold the run reached its end but
showed the N floor loop in a limit cycle with EAOUT held high: the N drive swung between about 80
and 360 mV with a period of 1.88 µs from about 2 µs on, and LINEAR_V rose for about 0.27 µs in each
period, so skip mode did not hold at ss_cold with the phases at rest. The floor-loop testbench's
64° there was read after 6 µs of pumping and with small tones, and it did not show this cycle.
At tt and ff_hot the floors stayed flat to 0.1 mV from 6 to 10 µs.

**The floor follows the need over corner, supply and temperature.** The drive that a load needs in
skip mode rises with temperature and is about 30 mV higher at ss than at ff at equal supply and
temperature (`doc/drive_mapping.csv`), and it barely moves with VIN. The drive-path floor is
I_SKIP = I_NARROW + I_PTAT − I_VIN. I_NARROW is a Widlar stage whose diode is two 0.3/0.4 µm
PMOS fed with 8 u and whose output device is 9.6/0.4 µm over 290 kΩ of rppd. With the bank's
currents the narrow device's V_SG less the wide one's rises with temperature and spreads about
40 mV over process, where a pair of wide devices barely spreads. I_PTAT is a second Widlar stage
of 1/2 and 8/2 µm over 820 kΩ fed with 4 u, and I_VIN, 0.3 of (VIN − V_GS)/2 MΩ, takes back the
12 % that the 1/0.5 µm copies into ISUM_P and ISUM_N gain from 1.35 to 1.6 V through their drains.
Both stages are fed from the bank, so each has one operating point and needs no start-up, and
their outputs are currents over rppd, so the floor's dN does not follow the resistor corner. DC
operating points of the V-I converter alone (ISUM_N held at 0.85 V, schematic, decks outside the
project) give these floors in dN, beside the released floor of commit 7022708:

| Point | Floor (mV) | Released floor (mV) | Floor (u) |
|---|---|---|---|
| tt | 266 | 262 | 6.6 |
| ss_cold | 267 | 240 | 7.7 |
| ff_hot | 263 | 268 | 5.9 |
| ff, 1.6 V, 0 °C | 222 | 276 | 4.8 |
| ss, 1.35 V, 70 °C | 312 | 244 | 8.7 |

From 1.35 to 1.6 V the floor moves −21 mV/V at ff and 70 °C and +16 mV/V at ss and 70 °C. Thirty
Monte Carlo samples of the same deck at tt give 6.2 % σ of the floor's I_SUM, against 4.0 % for
the released floor, while the copies into ISUM_N alone give 31 %. The mode path keeps its 6 u floor,
so in drive terms the window stays 1 u either side of the drive-path floor at every corner. The
1 u gap to the falling threshold on mismatch (review_z4) is not run.

**The crossings run as rows.** The three sign-off corners pair 1.6 V with 70 °C and 1.35 V with
0 °C, so the rows function_ff_cold, function_ss_hot, efficiency_ff_cold and efficiency_ss_hot run
ff with 1.6 V and 0 °C and ss with 1.35 V and 70 °C. At ff with 1.6 V and 0 °C the 100 µA plateau now
runs in linear mode, and the regulation testbench gives 48.29 %, and at ss with 1.35 V and 70 °C the
10 µA plateau skips with three bursts, while the 100 µA plateau after it drifts −9.6 mV against
4 mV (row function_ss_hot, clean-clone CI run of commit 716f970, extracted).

**A rising mode change kicked VOUT up by 25 mV,** because a switch that shorted the V-I node to the
summing diode pulled PDRV down by 0.23 V. Two PMOS switches now steer I_SKIP into the diode in skip
mode and into the V-I node in linear mode. An NMOS switch lost the floor at ss_cold.

**The drive-path floor takes over late after a step to full load,** about 0.3 µs at ss_cold and
0.4 µs at tt, while the V-I node charges to the common-gate device's V_SG. A follower that held it
there would need its gate above VIN. This is open.

**The floor and threshold units left their region.** An NMOS bypass of the floor lost its gate drive
as ISUM_M rose, so the bypass is a transmission gate. The threshold units sat in triode at 0.12 V
and read 15 % low, so their cascode gate comes from a unit diode at 4 u (about 0.35 V).

**The NMOS bank took 2.1 to 2.6 µs to settle,** and the mode comparator read the empty thresholds as
linear mode. A copy of about 4·I_REF2 (`XMboost`) charges the bank until a 14-unit sense device
outruns a 7-unit PMOS copy, a factor of two of margin each way, and IREF_M is held low meanwhile, so
the comparator reads skip mode. Once the bank is up the boost carries nothing.

**The bias core did not start while VIN ramped with EN high,** because its kick was armed by the ENA
edge (design review U10). A copy of the core's current (`XMsu_sense`) now races a weak sink gated by
EN (`XMsu_sink`), and the kick runs while the sink wins. A long PMOS pull-up held the kick off, and
a sense device on ref_gate made core and kick oscillate. I_REF2 is within 2 % in 0.575, 0.733 and
0.603 µs after EN at tt, ss_cold and ff_hot, and before VIN is up in the ramp (bias_ramp_startup_us
of 0), with 86.9 to 87.3° in its own loop (CI run of commit e2f6309, schematic). It settles at a VIN
of 1.063 to 1.235 V, and the start-up draws 9.4 to 37.9 nA once the core runs (`signoff sim` of the
bias testbench and an uncommitted meter in the same deck).

**The clamp's tail kicked the tap at a mode change** by 4.9 mV while it was switched at its source,
so its switch sits on the drain side of a 10 µm² tail. Floating in linear mode, the tail tipped the
loop testbench's operating point at ff_hot, so a 0.5/4 µm PMOS parks it at VIN (a 0.5/0.4 µm park
stopped a mode_window sample). The ota testbench's tap kick is 1.15 to 1.56 mV with the park, and
the effect at a falling mode change is not measured (review_z6).

### A cut of the static skip floor is not released

A cut of the plan's static floor (the plan's section "The mode decision and the skip floor") is
kept in git at commit 07a2859 on main and taken back by commit 1f9057d, because the held-phase loop
testbench gives 38.6° at tt against the specification's 50° and the model testbench fails, two
rows that the released circuit meets. Its design notes, in that commit, describe the circuit in
full. It has these parts:

- The floor and the minimum are static bank units at the tops of R/4: 27 u of I_MIN into ISUM_N
  through a 1:1 PMOS mirror and 25 u out of ISUM_P, and 8 u more on each rail in skip mode, cascoded.
  That is 0.286 and 0.293 V of floor on the N and P rails at tt (0.289 / 0.293 at ss_cold, 0.278 /
  0.289 at ff_hot) and 0.220 V of minimum, a law in I_REF2 alone (DC sweeps of EAOUT on the V-I
  converter and the mode comparator with the power stage's replica branches, schematic).
- The drive path's copies carry only the amplifier's part beyond a start of 3.5 u plus a trim in
  linear mode and 2 u more in skip mode. The trim keeps a spare copy at about 0.1 u while the
  amplifier rests on the clamp, fast down and slow up, and holds in linear mode. The drive path's
  I_REST comes from the NMOS bank through a PMOS mirror, and a follower catches the start node
  just below the pass device's onset.
- One ramp, ramp_n, steers the floor's surplus and the skip part of the start into dumps at the
  rising change, 10 to 90 % in about 0.45 µs, and returns at once at the falling change.
- The mode path has no floor. K_F is 10 units and K3 26 units against 4·A, read at 2.56 and 6.63 u.
- A clamp amplifier on EAOUT holds A at K_C = 6 u in skip mode, its reference a quarter-scale V-I
  replica fed from the same bank, preset at enable and trimmed from a copy of the mode path's A.
- The bank's diode, the mode path's I_REST and the drive path's I_REST feed are seventeen separate
  units each.
- The testbenches hold EAOUT at VIN until 1.5 µs instead of at the built clamp's reference, the
  regulation testbench runs 30 µs at no load and waits 4.5 µs after the load edge from 40 µA on,
  and mode_window is a whole-pump testbench of slow load ramps with rows on L_F, L_B and L_T.

A whole `signoff run signoff/emrip.toml` of the cut, in a work tree outside the project on the
extracted power stage, was stopped before its end and gave these figures. It ran the regulation
testbench with a wait of 2.5 µs after the load edge from 40 µA on, not the committed 4.5 µs:

| Testbench | tt | ss_cold | ff_hot |
|---|---|---|---|
| function, plateaus met | 2 | 2 | 2 |
| function on the ten samples at tt | 7 of 10 met both plateaus; in the 100 µA plateau samples 6, 9 and 10 drifted −8.9, +4.5 and +7.0 mV against 4 mV | | |
| regulation, VOUT at 0, 10, 25, 50 and 100 µA | 2.2161, 2.2152, 2.2101, 2.2040 and 2.1915 V | 2.2148 and 2.2116 V at 0 and 10 µA, 25 to 100 µA not steady in their windows | 2.2148, 2.2130 and 2.2102 V at 0 to 25 µA, 100 µA not steady, 50 µA not read |
| no-load current | 39.06 µA | | |
| ripple and efficiency at 100 µA | 11.75 mV, 52.7 % | no steady window | no steady window |
| step, rising and falling edge | 36.95 and 49.90 mV | 48.65 and 49.51 mV | 46.60 and 43.71 mV |
| loop, phase margin (raw, duty-scaled) | 38.6°, 45.4° | not read | not read |
| startup | 6.37 µs | 8.37 µs | not read |
| overload, recovery peak | 2.2150 V | no steady level before the overload | 2.2542 V |
| model | rests in linear mode at no load | rests in linear mode at no load | its OTA characterisation fell back on a transient operating point |

At 100 µA at ss_cold the load, which leaves the hold in skip mode, dips VOUT to 2.10 V before LINEAR
rises at 3.2 µs, and VOUT then still creeps about 3 mV a microsecond at 6 µs, so the window that opens
2.5 µs after the edge was not steady. With the committed wait of 4.5 µs, regulation at 100 µA gave
2.1895 V, 11.98 mV and 58.6 % at ss_cold and 2.1903 V, 9.11 mV and 47.6 % at ff_hot, and at 50 µA
2.1913 V at ss_cold (`signoff sim` of the cut's tree, extracted). The whole run was stopped before mode_window, enable, startup_ramp,
the block testbenches and the planted faults had given their figures. The run's folder is not kept.

So the static floor meets the main function where the released circuit does not: both plateaus at
ss_cold, and 7 of the 10 samples at tt against none. It is taken back for these reasons:

- *The held-phase loop sits at the copies' start.* With PH2 held and S3 at 200 µA, the drive that
  regulates is about the minimum alone, so the amplifier rests near the linear start (A at 4.2 u),
  where the pass device and the summing diode carry almost nothing, so their poles, which scale
  with that current, fall toward the crossover. The loop testbench's stages show it: from EAOUT to
  4·I_SUM the gain is the design's 7.9 µA/V, but the lag is 19° at 1 MHz and 26° at 2 MHz, against
  29 and 37° for the amplifier's stage, with the crossover near 1.4 MHz. The released circuit's
  V-I stage lags 2.8 and 5.2° there and stays flat in gain (CI run of commit 37cd66e). Copies of the
  cut with the linear start lowered by 2 u and by 3.5 u, and I_MIN lowered by 8 and 14 units on each
  rail so that the drive stays put, gave 46.3 and 47.9°, with the V-I stage still lagging 13.6 and
  12.7° at 1 MHz and its gain about 20 % high near 300 kHz (`signoff sim` of the loop testbench at tt
  on the cut's tree, extracted, not committed). Taking out the start node's follower changed
  nothing. So the copies' current explains part of the lag, and the rest, with the gain peak, is
  not traced. The running pump at 100 µA keeps about 2 u in the copies, about a quarter of the
  released circuit's 8.6 u, so by the same scaling its copies' poles are about four times lower too
  (not run on the running pump). Either the copies
  need a standing current that their mirrors do not copy, or the held testbench must sit where the
  running pump does, and neither is built.
- *The model has no static floor.* The model testbench fits a V-I curve to the drive in linear mode
  and judges the mode against the drive. With a static minimum the drive never falls below
  I_MIN/4, so the model never leaves linear mode at no load ("the pump rests in linear mode at no
  load" at tt and ss_cold, and the characterisation's operating point fell back on a transient one at
  ff_hot). The model needs the new drive law and a mode decision on A.

The failures on the way, each seen with `signoff sim` on the extracted power stage or in the DC
sweeps, with their cause and fix in the cut:

- *A band with no width.* With I_REST on the drive path copied from bank_p, the copies' start sat
  0.5 u above the mode path's clamp, because the PMOS copy ran 3 % above the mode path's 17 NMOS
  units, and bank_n settles about 3 µs more slowly than bank_p after enable, which moved the two
  paths another 0.7 u apart meanwhile. The drive path's I_REST came from seventeen bank units
  through a PMOS mirror, so both paths follow bank_n alike.
- *A start placed by design moved 0.4 u between corners* (6.15, 6.39 and 5.95 u at tt, ss_cold and
  ff_hot for a clamp at 6 u). A trim set it while the amplifier rests on the clamp. Its first
  form held its capacitor to VSS and was captured near 0 V when the preset let go, so the copies
  carried 0.5 to 0.9 u at the clamp and the band's top carried 100 µA in skip mode at tt (design
  review N1). Its capacitor then floated on the preset, the preset lay about 0.3 u above the clamp,
  and the fast side waited for the clamp's A read, because with EAOUT parked high after enable it
  had wound the start to nothing.
- *The start node fell to VSS* whenever the amplifier's part stood below the start, and the band's
  first microampere then took about 1.5 µs to recharge it. A follower held it about 0.1 V below the
  pass device's onset.
- *A 2 µs exchange ramp let the loop wind up.* With the floor's surplus still in place after
  LINEAR rose, VOUT overshot by about 30 mV and the amplifier pulled A below the linear start, into
  the copies' dead zone, so the 100 µA plateau at tt still moved 10 to 16 mV after 2.5 µs. With the
  ramp's capacitor at 0.12 pF the hand-over took about 0.45 µs and the plateau settled within
  the function testbench's 4 mV (design review N3 records what this costs on the samples).
- *The P rail carried the band's top.* With equal floors on both rails (0.286 and 0.293 V), the
  band at tt carried 100 µA in skip mode at about 2.19 V, because S3 needs 2 to 7 % less drive than
  S2. The P rail's minimum got two units fewer.
- *The rising threshold had 28 units,* two more than intended, so K3 stood 0.65 u high, the band
  carried the step for 2 µs and LINEAR came late at every corner.
- *Narrow PMOS units and short NMOS units do not copy the bank.* 0.3/4.25 µm PMOS units on bank_p
  carried about 1.25 times their ratio, and 0.3/4.25 µm NMOS units on bank_n 1.3 to 1.7 times, with
  the ratio moving with process, so the N rail's floor was NMOS bank units into a 1:1 PMOS mirror.
- *EAOUT released from the start followed VREF down.* VREF rises by about 40 mV while the input
  pairs come up, the amplifier pulled EAOUT to about 0.27 V, the pump read linear mode, and with
  the tap held only 0.4 mV above VREF EAOUT came back at about 4 mV/µs. The testbenches held
  EAOUT at VIN, its disabled level, until 1.5 µs and let the clamp set it.
- *The bank's diode shared one mismatch draw.* Written with m=17, XMbank_n, XMrest_m and the drive
  path's I_REST feed each varied like one 5.1 µm² unit, about 5 % from sample to sample, which moved
  the floor by about 16 mV σ. They became seventeen instances each.
- *The stronger floor spaces the bursts further apart.* At no load a burst lifts VOUT by about
  22 mV and the divider takes about 17 µs to bring it back, so the regulation testbench ran 30 µs
  at no load, and from 40 µA on it waited 2.5 µs, and after the 0 to 100 µA dip of about 90 mV at
  ss_cold 4.5 µs, after the load edge, because those loads leave the
  hold in skip mode and change mode first.
- *Two parts were built and not taken into the cut.* A floor line with a Widlar term and the bias core's
  V_GS/R current met the plan's temperature law and process term within 5 mV at the three corners
  and both cross points (block testbench, schematic), but took 3.8 to 6.3 µs to settle and left
  the whole pump's operating point with EN low unsolved at tt (floor_law). A second cut of the
  clamp, with a wide weak-inversion pair, 40 sink copies and a dominant pole at its gate, gave 125
  to 317 µA/V and 49.7 to 75° in its block testbench, but stopped the function testbench at tt on
  "timestep too small" at 2.24 µs (skip_clamp).

### A cut of a floor that follows temperature is not released

The drive floor of the released circuit is nearly flat over 0 to 70 °C, while the drive that a
load needs in skip mode with every cycle pumped rises about 0.74 mV/K (the plan's mapping table and
`doc/drive_mapping.csv`), because the low-density replica falls with temperature while the switch
near its working density barely moves. The need is also about 20 mV higher at ss and 15 mV lower at
ff than at tt, and falls only about 25 mV/V with VIN. The floor itself rises about 125 mV/V with
VIN, because the drains of the 1/0.5 µm copies into ISUM_P and ISUM_N follow VIN (about 12 % from
1.35 to 1.6 V). These figures come from DC operating points of the V-I converter alone with ISUM_N
held at 0.85 V and ISUM_P at VIN − 0.85 V (schematic, decks outside the project). At the sign-off
corners the two drifts cancel, because ss_cold pairs 0 °C with 1.35 V and ff_hot 70 °C with 1.6 V.
At the crossings they add, which is the failure of review_z3.

The cut (commit 7ccdd8f, taken back by d8261e6) sets I_SKIP = I_PTAT + I_TRACK − I_VIN in place
of the 6 u bank copy and the tracking pair. A ΔV_GS/R cell (10/1 and 80/1 µm over 624 kΩ of rppd,
about 0.11 µA a branch) gives the temperature term through a 2.75 times copy, 0.44 of the bias
core's V_GS/R current the process term, and 0.46 of (VIN − V_GS)/2 MΩ is sunk against the copies'
supply gain. Every term is a voltage over rppd, so the floor's dN does not follow the resistor
corner. A one-unit bank copy keeps the cell out of its zero state, and a copy of its current racing
a one-unit sink drives a weak pull-down on its mirror gate until it runs. The same DC operating
points give the floor in dN:

| Point | Released floor (mV) | Cut (mV) |
|---|---|---|
| tt | 262 | 265 |
| ss_cold | 240 | 266 |
| ff_hot | 268 | 265 |
| ff, 1.6 V, 0 °C | 276 | 226 |
| ss, 1.35 V, 70 °C | 244 | 309 |

With the regulation, model, mapping and ledger testbenches' EAOUT preset moved from
0.845 − 650·I_LOAD to 0.845 − 450·I_LOAD (with the old preset the 100 µA window at ss_cold drifted 6.2 mV, and
presets 10 to 30 mV higher brought it to 4.8 and 4.1 mV) and the model's no-load window lengthened from 30 to 60 µs (the stronger floor spaces its
bursts about 15 µs apart at tt), a whole `signoff run` of the cut's tree outside the project gave
these figures (extracted power stage), beside the CI run of commit 35c3716 and, for the crossings,
`signoff sim` of commit 5c23633 on the released circuit:

| Row | Cut | Released circuit |
|---|---|---|
| function, plateaus at tt / ss_cold / ff_hot | 2 / 1 / 2 | 2 / 1 / 2 |
| function_ff_cold | 2 | 1 |
| function_ss_hot | 1 | 1 |
| function_mismatch, samples meeting both | 0 of 10 | 0 of 10 |
| efficiency, tt / ss_cold / ff_hot | 52.82 / 60.10 / 49.21 % | 53.37 / 60.32 / 48.53 % |
| efficiency_ff_cold / efficiency_ss_hot | 48.27 / 59.23 % | 48.75 / 58.57 % |
| noload_current | 38.14 µA | 37.36 µA |
| load_step, worst | 57.5 mV at ss_cold | 63.3 mV at ss_cold |
| phase_margin, worst | 54.2° at ff_hot | 55.4° at ff_hot |
| fb_tap_flat and skip_tap_flat at ss_cold | no figure | met |

At ss_cold and at ss with 1.35 V and 70 °C the 10 µA plateau now skips with bursts, and the 100 µA
plateau then drifts 5.2 and 14.3 mV against 4 mV. The step from the 10 µA plateau leaves the
amplifier at its clamp, the mode path follows the drive path about 0.3 µs late and the comparator
takes about 0.2 µs more, so the band carries the load in skip mode at about 2.16 V for 0.4 µs and
winds the C_C node toward the skip-mode drive, which at ss lies about 60 mV above the linear
mode's. The first linear cycle then starts 175 ns after the last skip-mode PH2 (review_k1), and
the C_C node's return sets the drift. The released circuit at ss_cold never bursts at 10 µA, so
its step starts inside the band and changes mode after 0.44 µs.

It is taken back because the ota testbench at ss_cold loses its operating point: gmin and source
stepping fail, the transient fallback runs 17 times, and the servo leaves EAOUT at 1.05 V against
0.8 V, so fb_tap_flat_db, fb_tap_flat_deg, skip_tap_flat_db and skip_tap_flat_deg give no figure
there. Copies of the deck with the new sources replaced by ideal currents still needed the fallback
twice, and none with the released 0.72/2 µm share of the bias core's current, so the larger share
and the self-biased cell both take part. A fresh review of the cut (design review, E1 to E4) found
that the new terms alone have about 19 mV σ at ff with 1.6 V and 0 °C and that I_VIN over-corrects
at ff.

Failures on the way, each fixed or dropped in the cut:

- *Longer copies cost the loop.* 3/1.5 µm copies in place of 1/0.5 µm took the floor's supply term
  from about 125 to 40 mV/V, but moved the summing node's pole down and gave 47.1° at tt and
  50.5° at ff_hot in the loop testbench (`signoff sim`, extracted), so the supply term is taken
  back by I_VIN instead.
- *The PTAT cell started on its trickle in about 5 µs,* because 20/2 and 160/2 µm devices held
  0.9 pF at the gate node. Smaller devices and a boost into that node left about 2.6 µs at ss_cold,
  while XMpt_n2, held to the cell current by its resistor, pulled the mirror gate down from VIN.
  The race and pull-down brought it to about 2 µs.
- *An RC filter on the PTAT copy's gate* ended the mode_window stops below but left the regulation
  testbench's 100 µA window at ss_cold drifting 7.4 mV, with 16.3 mV of ripple.
- *A floor placed 13 mV higher at tt and ff_hot* (275 and 281 mV) spaced the 10 µA bursts so far
  apart at ff_hot that the step testbench's reference had two bursts starting 4.4 mV apart.
- *A clamp 0.5 u nearer the floor* took the drift at ss_cold from 5.7 to 4.2 mV, left the one at
  1.35 V and 70 °C at 8.2 mV, and raised the load step at ss_cold from 55 to 64 mV.
- *Mode_window samples stopped on "timestep too small" at the rising mode edge,* where both
  steering switches are off for a few nanoseconds and skip_d rose about 0.3 V. A 4/4 µm gate
  capacitor on skip_d ran all ten samples and cost 1.2 to 1.5° of phase margin.
- *The regulation testbench's 100 µA window at ss_cold drifted 6.2 mV* with the old EAOUT preset,
  and 2.4 mV with the new one.

The next attempt needs a floor whose operating point is unique without a start-up, such as a
Widlar pair fed from the bank with its large device at the switches' working density, which
gives the temperature and the process term together, the new terms' devices sized for about 5 mV
of σ, and a mode change at ss that does not wind the C_C node.

### A floor that follows temperature

The floor above replaces the tracking floor of commit 7022708 (6 u of I_REF2 plus 0.36 of the bias
core's V_GS/R current less 5 u), which stayed within about 5 mV over 0 to 70 °C and rose about
125 mV/V with VIN through the copies, so that at ff with 1.6 V and 0 °C a 100 µA load stayed in
skip mode and at ss with 1.35 V and 70 °C a 10 µA load ran in linear mode. It is the second
recorded attempt at a floor that follows temperature, after the cut of commit 7ccdd8f above, whose
self-biased PTAT cell it replaces with stages fed from the bank.

The clean-clone CI run of commit 716f970 (extracted power stage) gives these figures, beside those
of the tracking floor in the CI runs of commits 35c3716 and 7022708, whose circuit is the same:

| Row | Floor that follows temperature | Tracking floor |
|---|---|---|
| function, plateaus at tt / ss_cold / ff_hot | 2 / 1 / 2 | 2 / 1 / 2 |
| function, 10 µA plateau at ss_cold | four bursts | every cycle, no burst |
| function, 100 µA drift at ss_cold | −4.6 mV | within 4 mV |
| function_ff_cold | 2 | 1 |
| function_ss_hot | 1, 10 µA skips, 100 µA drifts −9.6 mV | 1, 10 µA linear |
| function_mismatch, samples meeting both | 2 of 10 | 0 of 10 |
| efficiency, worst of three corners | 48.63 % at ff_hot | 48.53 % at ff_hot |
| efficiency_ff_cold / efficiency_ss_hot | 48.29 / 59.72 % | 48.75 / 58.57 % |
| noload_current | 38.17 µA | 37.36 µA |
| load_step, worst | 57.8 mV at ss_cold | 63.3 mV at ss_cold |
| phase_margin, worst | 54.1° at ff_hot | 55.4° at ff_hot |
| vout, loads without a steady window | 3 of 15 | 2 of 15 |

The model's no-load load regulation, a stretch row, reads 1.03 % at ss_cold against 0.5 %.

Failures on the way, each fixed or dropped:

- *Cascoded copies held the floor within 3 mV over VIN but made the held loop oscillate.* With
  wide-swing cascodes on every copy and on their references the copies' gain no longer moved with
  VIN, but at 1.35 V the ISUM_P cascode left its region at full drive, and the held discharge phase
  at ss_cold ran a relaxation cycle of about 1.35 µs between 2.09 and 2.30 V (a transient of the
  held_settle testbench outside the project). A cascode bias 0.18 V lower settled the loop but let
  the copies follow VIN again, so the copies stay plain and I_VIN takes back their gain.
- *The ota testbench lost its operating point.* From scratch, Newton failed at some corners and
  samples, and the transient fallback ended while the C_C node still slewed, so EAOUT read 1.06 V
  against 0.8 V. The skip comparator's hysteresis loop is what Newton trips on: on a copy of the
  block deck with an earlier version of the floor, removing it let all 13 points (three corners
  and ten samples at tt) converge, and the released circuit itself fell back on 3 of the 13 in the
  same decks, though with EAOUT at its target. The testbench now starts Newton from the held pump's node voltages
  (`benches/ota_guess.spice`, written by `make held-guess`), which converged on 13 of 13 points
  with no fallback, and a second sweep of 2 mV in 20 µV steps places the balance, because the
  0.5 mV sweep alone left EAOUT 8 mV from its target on one sample at ss_cold.
- *The function testbench at tt stopped on "timestep too small" at 3.014 µs,* where the skip
  comparator's latch released PUMP_REQ at the instant the S4 and S1 shifters switched. Wire-load
  estimates of 2 fF on the latch's nodes ran it to its end.
- *The regulation testbench's windows no longer held.* With the EAOUT preset of 0.845 − 650·I_LOAD
  the 100 µA window at ss_cold drifted 4.2 mV, and with 0.845 − 450·I_LOAD the one at ff_hot drifted
  4.1 mV, so the preset is 0.845 − 550·I_LOAD. The stronger floor at ss_cold spaces the no-load
  bursts about 9.6 µs apart, so the no-load runs last 24 µs.
- *The model testbench showed two bursts at no load* in its 30 µs window at tt, so the window is
  60 µs.
- *Mode_window samples stopped on "timestep too small" at a mode change,* where skip_d moves while
  both steering switches are off. Without a capacitor on skip_d sample 3 stopped at 34.2 µs, with
  a 1/4 µm one samples 4 and 7 near 98 µs, and with the first cut's 4/4 µm one sample 5 at 37.2 µs.
  The 4/4 µm capacitor with steps held to 10 ns in that testbench ran all ten.

### A cut of an earlier mode change is not released

With the floor above, the 10 µA plateau skips at ss, and the step to 100 µA then starts from the
amplifier's clamp, so the plateau drifts −4.6 mV at ss_cold and −9.6 mV at ss with 1.35 V and
70 °C. A cut (commit d59d8e7, taken back by aebeb54) brought the mode change forward. On the first
cut's floor (commit 7ccdd8f, `signoff sim` of the function testbench at ss with 1.35 V and 70 °C,
extracted) EAOUT left the clamp 40 ns after the step and the drive path reached the pass device's
V_SG at 8.86 µs, but the copy of I_EA had held the mode path's rest_m at 1.21 V, and the surplus
brought it down to XMpass_m's source only at 9.18 µs. LINEAR rose at 9.37 µs, the first linear
PH2 came 175 ns after the last skip PH2, VOUT fell to 2.135 V and the C_C node wound 33 mV past its
final level. Four parts cut the delay there: a diode on rest_m that holds it 0.15 to 0.35 V above
its working level in skip mode, an I_EA mirror of 4.75/4 µm in place of 9.5/8 µm (about 1 % σ
in place of 0.5 %), a clamp 0.5 u beyond the floor in place of 1 u, and a controller that starts
the first linear cycle 75 ns after the last skip PH2 when PUMP_REQ is high at the change. The
diode alone gave 8.9 mV of drift, with the smaller mirror 5.7 mV, with the clamp too 7.1 mV and
with all four 3.2 mV, and the figure moves by 2 to 3 mV with the clock's alignment to the step.
In the clean-clone CI run of commit e2cd100, the same change on the released floor (extracted),
function met both plateaus at tt, ss_cold and ff_hot (−2.4 mV at ss_cold), function_ss_hot drifted
−4.7 mV, and the logic testbench, the flow and the three planted faults passed, but the startup
run at ss_cold ended with its final window drifting +4.1 mV against 4 mV, where the released
circuit's drifts +3.2 mV, so the startup row gave no figure there and the cut is taken back. Note
that the startup run's final window at ss_cold still creeps on the released circuit too.

## Mode comparator

The comparator reads the mode path's 4·I_SUM against the falling threshold in linear mode and the
rising one in skip mode, and passes LINEAR to VLOGIC through a down-shifter. A follower pair around
its first inverter keeps the decision node within a V_GS of the inverter's output, so it does not
slew half the supply on a small overdrive. IREF_M held low until the bank is up makes it read skip
mode at a restart, where it once read linear mode for 1.3 µs and pulled VOUT down 17 mV.

**The down-shifter's latch has no keeper.** The lv NMOS pair that cures the skip comparator's latch
stopped the mode_window run on sample 8 at 93.4 µs and a function run at 1.36 µs (CI run of commit
21e8531), so it was removed. Without it the startup run at ff_hot stopped at 1.22 µs as the latch
flipped (CI run of commit 9deced3), though the CI run of commit e2f6309 ran startup to its end at
every corner. Note that the kit draws each device's mismatch as the netlist is read, so a device
added or removed here changes the offsets of every later instance in a sample.

## Skip comparator

The first stage is a 600 µm² PMOS pair that drives 200 kΩ loads through PMOS cascodes with their
gates on VSS, a gain of about 12. The second stage has 16 µm² pairs and a 32 µm² mirror, and an NMOS
diode from TAIL2 holds OUT about a threshold below TAIL2. A decision stage, a small copy of the
mirror device against 0.5 µA, trips where OUT crosses the mirror's voltage, because without it the
request gate sat half on at 1.6 V and the comparator drew 13 µA. It draws 6.5 µA and stays biased in
both modes, because with its tail cut in linear mode the pair's channel charge moved the tap by 20
to 30 mV at each mode change. The leg gates sit on the diode and the mirror units are 4/1 and
8/1 µm, because a transmission gate and 2 pF of mirror gates left the tails unbiased for
microseconds at ss_cold. The lv down-shifter latch holds its released node with a cross-coupled lv
NMOS pair (0.3/0.13 µm), without which it reached −0.43 V and stopped a run.

Its enable kick, recovery, delay and threshold are in the datasheet (CI run of commit e2f6309,
schematic), and it draws 6.38 to 6.53 µA. On ten samples at tt the trip point's 3σ band is −1.07 to
+1.17 mV (σ 0.373 mV) and the kick 1.37 to 4.23 mV. Its overdrive steps run with 20 pF across R_TAP,
as the compensated divider gives. XCTAP is 1.5 pF with XCFF at 0.45 pF, because without XCTAP the
input gates set the taps and they rose by 5.4 dB at ff_hot. Both taps stay within 0.57 dB and 4.5°
to 5 MHz (same run).

**The delay is 72 to 74 ns against 45 ns.** It is about 22 ns in the first stage, 30 ns for the
second stage to carry OUT to the decision level and 6 to 14 ns in the decision stage. Three attempts
were recorded: twice the current (77 and 96 ns), a 400 kΩ clamp on OUT (83 and 80 ns), and the
cascodes with the OUT hold, which were kept. Halving each part needs about 13 µA in all, and the
no-load current leaves less than 3 µA below 40 µA, so skip_delay is open.

**The trip point's spread misses 1 mV at 3σ.** The pair gives 0.26 mV σ and the second stage's pair
and mirror 0.13 and 0.15 mV after the first stage's gain. A 1,200 µm² pair gave 0.287 mV but detuned
the divider (1.35 dB and 7.7° on VFB), so skip_threshold_mismatch is open after three attempts.

**The comparator kicked its tap by 0.38 V at enable.** As the tail and the pair's well rose, the
600 µm² gate took about 0.4 pC from the tap. No pre-bias can hold the tail at its working level
without current, so a timer (a quarter bias unit into a 120 µm² NMOS gate) holds the tap-side gate
on VREF for 1.3 to 1.8 µs after ENA, and an NMOS switch with a dummy then connects it to VFB_SKIP.
The charge now comes from VREF (see Start and restart). PUMP_REQ is high for about 60 ns at 0.3 µs
after ENA, because it is not parked during the hold.

**Recovery from a large overdrive needs no clamp.** After 20 mV held for 3.5 µs no node sits far
from its trip point, and recovery costs about 14 ns more than a 5 mV step. The late request of
design review U8 is therefore not the comparator's, and the whole pump's case is not run yet.

## Power stage

S1 to S4 are drawn 48, 64, 128 and 28 µm wide. NDRV and PDRV come from push-pull buffers referred to
replicas of S2 and S3. Their pairs are wide and short (16/0.45 µm and 16/0.4 µm), because at the
replicas' current density the tails collapsed below 0.17 µA of I_SUM. The reservoirs are 5 and 6 pF
with a 250 kΩ integrator resistor and 0.15 pF, and the linear-mode tail is 2 µA, because 10 pF and
360 kΩ lagged 7 to 8° at 1 MHz. R_N/4 and R_P/4 each lie in an n-well tied to its own drive rail,
because on a grounded well the drive lagged 4 to 5° there. The PDRV lag is 3.83, 4.80 and 3.24° at
tt, ss_cold and ff_hot against 6° (`signoff run signoff/power_stage.toml`, CI run of commit 9deced3,
extracted). VMAX comes from a selector driven by a hysteretic VOUT-against-VIN comparator, with a
passive pair that holds it near max(VIN, VOUT) until then. READY follows the comparator through a
timer (`XRTC`, 10 × 2 µm), and the start-up force (NDRV to VIN, PDRV to VSS) waits for READY,
because forced earlier the rails stayed wrong for 1.5 µs.

**Released shifter nodes were driven below VSS,** 0.3 to 0.5 V by the gate-drain charge of the 4 µm
pull-down and the latch PMOS, and runs stopped there. A 0.5/0.45 µm NMOS keeper on each latch node,
gated by the opposite node (XLK1 to XLK6, XRU5 and XRU6), holds it until the latch flips. The
shifter testbench runs the stage alone in linear mode at the default chgtol, and its row allows
0.3 V of forward bias from the third PH2 after READY. `signoff sim` gives 0.195, 0.206 and 0.224 V
at tt, ss_cold and ff_hot (extracted). The start-up figure (0.382 V at tt, VIN over s1_well) is
printed only, and VMAX on VIN is not run (review_q3). The keepers move the flip to 0.76 V of gate
drive at VMAX = 1.35 V and 0.91 V at 2.4 V, 0.17 V below VLOGIC = 1.08 V (an uncommitted DC sweep at
ss and 0 °C), and the flip delay with mismatch is not measured (review_q4).

**The READY timer keeps its drawn size.** A timer five times shorter brought the first cycle after a
restart to 0.56, 1.16 and 0.46 µs, but the first cycles then ran before the drive had settled and CB
rose 0.351 V above VIN at ss_cold (CI run of commit 35c9c88).

**S2 and S3 are short of saturation at ss_cold.** They need 0.174 and 0.187 V of the 0.29 V that
20 MHz left and keep about 0.87 and 0.81 of their saturated gain (a DC run). At 10 MHz C_FLY's droop
leaves them about 197 mV together at 100 µA (hand arithmetic), against the plan's 0.25 V, and no
testbench prints it (review_x7, review_q1).

**The floor misses 10 µA at ss_cold on the extraction.** The plateau runs every cycle at 2.1993 V,
where the schematic skips 61 % of cycles, so the floor's capacity falls from about 26 to about
10 µA. CT has 391 fF to VOUT and 336 fF to VSS and CB 169 fF to VSS, against estimates of 300 and
150 fF, but an uncommitted run without the CT-to-VOUT coupling still ran every cycle at 2.2047 V.
function at ss_cold and review_k2 are open.

The power stage testbench's I_SUM levels last 0.7 µs and are judged on their halves, because C_FLY
finds its voltage only through the switches' output conductance. Its transient decks run at
reltol=3e-4, because stepped runs stopped at switch edges.

## Power stage layout

`layout/power_stage.py` draws the stage with the kit's PCells, and `make layout` runs Magic DRC, the
kit's KLayout deck, LVS, the extraction and the function testbench at tt. The block is 505.9 by
734.8 µm. Devices are placed in rows from the bottom up. Sources, drains and taps come down to a
Metal3 track in the channel below their row and gates go up to one above it, a net on both sides of
a channel shares one track, and Metal4 risers beside the pins join signals across channels. VIN,
VSS, VOUT, VMAX and both plates run on wide Metal4 trunks.

From the bottom, the rows hold the enable, bias, VMAX comparator, start timer and READY shifter,
then the NDRV and PDRV buffers with each input pair drawn XNA, XNB, XNB, XNA, then the rppd
resistors with R_N/4 and R_P/4 over their pairs, the VMAX selector, S1's well switch and the
reservoirs. The switches follow in one row, S2 drawn S2, XMRN, XMRN, S2 with its replica and S3
likewise, and above them the S4, S1 and S3 paths (shifter with keepers, two buffers, driver) and the
VLOGIC timing. The MOS part of C_OUT, 34 fingers of 250/20 µm, lies under C_FLY and the MIM part of
C_OUT.

C_FLY is a grid of 60 cap_cmim units of 29.8 µm and the MIM part of C_OUT a grid of 45, each on one
Metal5 sheet with its top plates joined by 8 µm straps, because Magic's slot rule (Slt.c) refused
73 µm units. No signal runs over or under a MIM plate. The extraction puts CT at 1.09 pF, CB at
0.55 pF and VMAX at 0.78 pF, and adds 17 pF between VOUT and VSS to C_OUT. C_FLY off the C_OUT rows
cut CT only to 1.09 from 1.11 pF and grew the block by 197 µm.

**Each timing path is stacked over its own switch.** With the shifters in the lower rows and risers
across the tall resistor rows, the 14 VMAX-domain timing nets carried 427 fF, which took about
18.5 µA from VOUT at 20 MHz, and the extracted pump lost its bursts at 10 µA. Stacked, they carry
109 fF and the VLOGIC timing nets 146 fF. A gate and its own drain, two inputs of one gate, and VMAX
against CT, CB and S1's well stand 1.2 µm apart, because each pair switches against the other.

**Only the pins' wiring is estimated at the level above,** ISUM_N, ISUM_P, VOUT and READY, in the
top level and in the loop testbench's held pump. The extraction keeps the schematic's net names, so
inner estimates landed on the drawn nets and were counted twice, about 8 µA of the floor.

**Routing and extraction faults.** Ports ran to trunks and put 158 fF on ISUM_P (17.4° of PDRV lag),
so ports need no trunk and R_N/4 and R_P/4 sit over their pairs. Magic gives every gate finger a
device, so copies with m are drawn as a few tall fingers (258 MOS instead of 456 before the
keepers). The kit's lv pmos PCell draws each Metal1 strip twice, which shorted VLOGIC to READY in
LVS until the script kept each box once. LU.a found p+ diffusion over 20 µm from its tie, so long
devices are split into pieces of at most 16 µm, each with its tap.

**Magic reports MIM.e on every cap_cmim unit** (420 errors), as it does on a bare cmim PCell of the
kit, while the kit's KLayout deck passes the drawing. This is open (power_stage_magic_drc).

## Controller

`rtl/emrip_controller.sv` runs on VLOGIC from the 20 MHz CLK. Linear cycles run at 10 MHz, because
at 20 MHz the extracted stage's VMAX domain took 18.2 µA at ff_hot and 100 µA and the efficiency was
43.3 % (see Supply ledger and efficiency). Skip cycles keep 20 MHz, because the floor's load range
rests on their rate, and dividing in both modes left 100 µA in skip mode (review_q5).

| Register | Clock edge | Function |
|---|---|---|
| release_sync | rising | two-flop release of EN |
| pump_req_sync, linear_sync, ready_sync | rising | one synchronising flop each |
| slot | rising | toggles at every edge once released, and a linear cycle starts only where it is high |
| slow | rising | linear mode, follows linear_sync at an edge where phase_pos, phase_late and phase_neg agree |
| phase_pos | rising | toggles at the start of every cycle |
| phase_neg | falling | copy of phase_pos, which ends a skip cycle |
| phase_late | rising | copy of phase_pos at every edge that starts no cycle, which ends a linear cycle |

| Mode | Cycle starts at | PH2 high | Cycle |
|---|---|---|---|
| skip (PUMP_REQ without LINEAR) | any rising edge from the third after release | the clock-high half, 25 ns | 50 ns |
| linear (LINEAR) | the fourth rising edge after release and every second one after it | the next clock period, 50 ns | 100 ns |

PH2 = slow ? (phase_pos XOR phase_late) : (phase_pos XOR phase_neg), and PH1 = EN and not PH2, so
C_FLY charges from EN on. Every decision uses PUMP_REQ, LINEAR and READY as taken at the previous
rising edge, and no cycle starts without READY. At each edge at most one input of the XORs and their
select moves, so PH2 is glitch-free. The select follows the two XORs in a module that synthesis
keeps whole (`rtl/emrip_phase_select.sv`), because a select ahead of one XOR had both inputs high at
a mode change and a dip of the mux would pulse PH2. A linear cycle in progress runs its whole
period, so the first cycle of a new mode can come one to three edges late (review_k1).

**A controller that keeps cycles through a mode change was taken back.** It turned the select at
the edge after the last skip cycle, so the first linear PH2 came 25 ns after the last skip PH2
instead of 125 ns, dropped the slot flop, and timed the linear cadence from the mode change. The
logic testbench gained directed cases for each slot phase at both mode changes and a Yosys proof
that one input of the XORs and their select moves at a time, and found no failure, and the flow
met its slack. In function at tt VOUT stayed 12 mV higher after LINEAR rose, and step gave 51.8 mV
at tt (`signoff sim`, extracted). In a clean-clone run of the whole sign-off, stopped before its
end, the start-up at ss_cold ended with its last microsecond drifting 4.2 mV, so it gave no settle
time, and regulation at 100 µA at tt drifted 4.3 mV in its window, so ripple and efficiency gave
no figure there, while the same two testbenches with the released controller, and the capacitor XTC7 that
Simulation settings describes, gave 7.97 µs and a steady 11.55 mV (`signoff sim`, extracted). It is kept in git at commits 96e6e2a to e3b72b4 on
main and taken back by commit 0423ca1. Why the cadence moved those two windows is not traced.

**The flops need an EN edge to reset.** With EN rising before the first clock edge (EN tied high
while VLOGIC comes up) they stay unknown in Icarus and power up in any state. No power-on reset is
built (review_m1). When EN falls with both phase flops high, their resets reach Q 37 ps apart at the
slow corner (OpenSTA, no derate), under the XOR's 120 ps, so PH2 can show a runt that was not
simulated at the power stage.

`make logic` runs a checker on the controller's pins that rebuilds each cycle from the previous
edge's inputs, with coverage minima that count as failures. In `signoff sim signoff/emrip.toml
logic` at commit e556359 it found no failure and no unknown in 20,000 cycles of the controller alone
(8,053 run, 5,672 skipped, 1,077 held by READY) and inside the model, and the planted fault (PH2
from the toggle flop alone) gave 54,107. A zero-delay run cannot show a glitch, and no gate-level
run with SDF is made (review_k6). The checker tests `(ph1 ^ ph2) === 1'bx`, because `$isunknown` in
Icarus 13 returned 1 with both bits known.

`make flow` takes the controller through the stock OpenROAD flow (32 cells, 10 of them flops, on a
140 µm die for the power ring) and times the routed design with its SPEF and a 5 % derate. Every
flop is timed over one clock period, the stricter check, so no path is multicycle. At commit 82261c6
the worst setup slack was 13.711 and 14.463 ns and the worst hold slack 0.292 and 0.124 ns at the
slow and fast corners, with no routing violation. The routed netlist passes the testbench with cell
models that Yosys writes from the typical Liberty, because Icarus rejects the kit's specify blocks.

## Model

`model/emrip_model.sv` runs the controller's RTL (instance `controller`) and integrates the analog
state in 0.5 ns steps in Icarus. It takes VFB and VFB_SKIP from the divider as designed, drives
EAOUT from the amplifier's gm and output resistance into R_C·C_C, maps EAOUT to I_SUM through the
fitted V-I curve with the floor and the clamp, and sets the drive rails from I_SUM as the
architecture's equations do. The switch currents are solved across the plates of C_FLY in each
phase, which gives the charge of the reference's equations (4) to (23) cycle by cycle. The switch
law is the EKV form of the reference's square law, because the floor drives the switches near
threshold, where a square law gives 2.3 µA against the 19 µA that S2 carries. Every figure of the
model is a plusarg of the same name (`+s2_k=21.1e-3`), with tt defaults. The model bench (`make
model`) takes them at its own corner from four decks: the amplifier and the V-I converter
(`model_ota.sp`), the fit of S2 and S3 with the drive rails against I_SUM (`model_switch.sp`), the
quiescent current over the last 0.5 µs of 3 µs from EN low (`model_quiescent.sp`), and the
transistor pump at 100 µA (`model_pump.sp`).

The quiescent deck starts from EN low, because with EN high its operating point failed. The divider,
R_C, C_C, both capacitors, the skip comparator, the mode comparator's 0.3 µs, READY and 0.9 pC a
cycle from the VMAX domain are taken as designed, and the drive rails' sag is not modelled. The
transistor pump runs to 5.5 µs, and 2 µs more when its window's halves differ by over 1 mV. The CI
run of commit e2f6309 gives vout_error_mv of 2.30, 0.52 and 0.27 mV and load_reg_pct of 1.01, 0.93
and 0.93 % (datasheet). load_reg_pct is twice the stretch limit, because skip mode regulates near
V_SKIP (design review R9). The loop sets the compared DC VOUT, so the bench also prints EAOUT from
both sides, which reads the drive chain (design review M2). The model's testbench raises EN after
four clock edges, because without an EN edge the controller stays unknown (review_m1). The planted
fault `fault_circuit_model` draws one bottom segment of the divider at 543.85 µm instead of
534.85 µm, which the model does not follow, and on a patched copy (`signoff sim`, schematic) the
bench gave 13.65, 13.28 and 14.52 mV at tt, ss_cold and ff_hot.

## Whole pump

Every whole-pump testbench runs on the extracted power stage. In the CI run of commit e2f6309 the
function testbench meets both plateaus at tt and ff_hot, VOUT is 2.193 to 2.214 V where steady, and
the ripple at 100 µA is 11.49, 12.44 and 9.86 mV at tt, ss_cold and ff_hot, about twice the 20 MHz
figure, because the output goes unfed for a whole 50 ns PH1. The datasheet gives the load sweep and
the noise estimate.

A skip plateau counts when at least two bursts start in its window at VOUT levels within 4 mV of
each other, and it is averaged over whole burst periods. One skip period lasts about 2.2 µs at
10 µA, so that plateau lasts 6 µs. A linear plateau's halves, fitted line and quarters must agree
within 4 mV. A window in which every cycle runs is judged by the linear rule whatever the flag,
because between the floor's capacity and the rising threshold the pump regulates through the drive
above the floor. That band still runs on skip-mode buffer bias (review_c3), and 50 µA at ff_hot
drifted 4.4 mV in the CI run of commit 35c9c88. The reference windows of step, startup and enable
follow the same rules, and a figure read against a window that fails them is not printed.

### Simulation settings

Every deck runs with `method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 xtrtol=7
rshunt=1e12 klu`, set once in `signoff/emrip.toml`, for these reasons:

- xtrtol=7, because ngspice lowers trtol to 1 once an XSPICE device is present, and every clock edge
  then cost about 100 time points (1.7 times fewer with it).
- klu, because a function run stopped on "timestep too small" at 5.09 µs and klu ran it through with
  the waveform of a reltol=3e-4 run at about half its cost.
- gear, because trapezoidal integration stopped the 100 µA regulation run at 4.21 µs and started the
  start-up a cycle late.
- abstol and vntol at 100 pA and 10 µV, because at 1 pA and 1 µV the extracted pump took about 9.4
  Newton iterations a point and stopped at latch flips.
- chgtol=1e-13, which ngspice turns into 1e-16 C of truncation error a capacitor (reltol times
  chgtol), so the error alone never bounds a step across a latch flip. The default of 1e-14 C ran
  every whole-pump run to its end (CI run of commit b8b0f28) but took about 1.6 times the
  iterations in each function run, which the spec check cannot afford.
- A 2 ns ceiling on the time step (the fourth `.tran` argument), because the 1 ns print step capped
  every step, and a 10 ns ceiling stopped the no-load run and startup.

**Runs stopped at the level shifters' flips.** At chgtol=1e-13 five runs stopped on "timestep too
small" (function on mismatch samples 3, 5 and 10, step and overload at tt, CI run of commit
e2f6309). ngspice on a copy of the function deck of sample 3 at tt, with every node written, showed
the cause. The VLOGIC inputs of the three VMAX shifters carry no extracted capacitor above 9 fF, so
after PH2 fell at 2.3359 µs one 0.46 ns step took s4_on from 1.20 to 0.12 V and shift4 from 2.19 to
0.91 V. 2.2 ns later one 0.55 ns step took phase1_off from 1.20 to 0.55 V while shift1_b began to
fall, and the next step was cut to 2.5e-21 s without converging. Sample 5 and the overload run
stopped at the same point of the cycle. Each of the six shifter inputs now carries a 2/1 µm lv MOS
capacitor (XTC1 to XTC6, 25 fF above 0.4 V and 5 fF at 0 V), drawn beside the gate that drives it.
The steps stay near 0.5 ns, but on sample 3 one step now crosses at most 0.58 V of s4_on, not
1.08 V. Sample 3, the overload and the step then ran to their ends at tt (51.8 mV, 2.2628 V), and the step
and overload at ss_cold and ff_hot too (63.3 and 50.5 mV, 2.2144 and 2.2897 V), all `signoff sim`
or ngspice on the decks that it wrote, extracted. Sample 5 then stopped earlier, at 1.12348 µs, where
one 2 ns step took the skip comparator's OUT_FULL from 1.36 to 0.94 V. A 4/1 µm capacitor on
OUT_FULL ran the sample through but stopped the skip comparator's own testbench at 49.35 µs at the
same edge, so the down-shifter's inputs REQUEST and REQUEST_B each carry a 4/1 µm hv MOS capacitor
instead. That ran sample 5 past 3 µs and the comparator's testbench to its end at every corner and on
its ten samples, with skip_delay 72.0 to 75.6 ns and skip_recovery 85.8 to 94.0 ns (`signoff sim`,
schematic). In the CI run of commit 4d86a12 every whole-pump run reached its end at every corner
and on the ten samples. The cure changes the trajectory, not the solver's rule, so a flip elsewhere can still stop a
run, and `make soak` is the long run that shows it: the load ramps from 0 to 100 µA over 25 µs and
back (62.5 µs on the extracted stage). On the circuit of commit 089ac27 (`signoff sim`, extracted)
it reached its end at tt, ss_cold and ff_hot, in 1,735, 1,602 and 1,493 s of analysis (404,554,
444,375 and 405,994 iterations), with VOUT between 2.1867 and 2.2225 V, 2.1827 and 2.2103 V, and
2.1839 and 2.2235 V after the hold's release. The waveforms were plotted and read. At tt the pump
went linear at 70.4 µA rising and back to skip mode at 21.6 µA falling, and at ff_hot at 72.2 and
16.6 µA. At ss_cold it went linear at 28.8 µA and back at 8.2 µA, and after the load fell to zero
it pumped every cycle with VOUT still climbing at the end, the floor's miss of the function row at
ss_cold. A stop at 49.66 µs at tt that the pending list carried before came from a run whose folder
had flattened a drawing made before XTC1 to XTC6 (its extraction held 507 devices against the
committed drawing's 513, with no 2/1 µm lv capacitor): it was started by hand with `signoff sim`
while build/gds still held the older drawing. `make soak` redraws the stage first.

**A stop at the S4 buffer inside the range is not cured.** The function testbench at ff with VIN = 1.35 V and
0 °C stopped on "timestep too small" at 2.788 µs (`signoff sim`, extracted, ff_hot with temp=0 and
vdd=1.35). ngspice on a copy of its deck, with every node written from 2.72 µs, showed the cause.
PH2 fell at 2.7858 µs, and one 0.35 ns step at 2.7879 µs took s4_hv, the output of the S4 shifter's
buffer (XBN4 and XBP4), from 2.20 to 0.69 V and shift4 from 2.21 to 0.44 V. The next step was cut to
2.5e-21 s without converging. s4_hv carries 5.3 fF of extracted capacitance. A 2/1 µm hv MOS capacitor on it (XTC7, about 10 fF
above 1 V and 4 fF at 0 V), drawn after XBP4, ran the point through. At
the same edge one step then takes at most 1.28 V of s4_hv, not 1.52 V, but over the whole run one
step still takes up to 1.60 V, so the capacitor moves the trajectory rather than bounding every
step. S4 turns off 0.2 ns later, 2.36 ns after PH2 falls and 3.4 ns before S1 turns on, and turns on
within 0.07 ns of its earlier time. The same capacitor on shift4 also ran this point through, but it
stopped ss at 1.35 V and 70 °C at 3.418 µs, where one step at the S4 turn-on took s4_hv from 0 to
1.28 V. With XTC7 the function testbench reached its end at every cross point of the range
(`signoff sim`, extracted, with the named corner's resistor, MIM and VLOGIC settings and the VIN and
temperature given).

| Corner | VIN | Temperature | VOUT at 10 µA | VOUT at 100 µA | plateaus_ok | Failed checks |
|---|---|---|---|---|---|---|
| ff_hot | 1.35 V | 0 °C | 2.2102 V | 2.1925 V | 2 | none |
| ff_hot | 1.6 V | 0 °C | 2.2129 V | 2.1976 V | 1 | 100 µA mode (skip) |
| ff_hot | 1.35 V | 70 °C | 2.2009 V | 2.1917 V | 1 | 10 µA bursts and burst_levels (every cycle pumped) |
| tt | 1.6 V | 0 °C | 2.2131 V | 2.1964 V | 1 | 100 µA mode (skip) |
| tt | 1.35 V | 70 °C | 2.2079 V | 2.1924 V | 0 | 10 µA mode and burst_levels, 100 µA drift (−4.9 mV) and quarters |
| ss_cold | 1.6 V | 0 °C | 2.2110 V | 2.1930 V | 2 | none |
| ss_cold | 1.35 V | 70 °C | 2.1956 V | 2.1929 V | 1 | 10 µA mode (linear) and burst_levels |

The runs at ff with 1.6 V and 0 °C and at ss with 1.35 V and 70 °C are the points that review_z3
names, and their misses stay open there. The other misses are not traced yet.


XTC7 is kept in git at commit 5efc4f6 on main and taken back by commit 2b73b6d, because it moved
a stop into the start of the model testbench's transistor pump and of regulation at 100 µA at
ss_cold (a clean-clone run of the whole sign-off ended SIGNOFF FAIL, with model_match, ripple and
efficiency giving no figure there): at 0.5295 µs one 2 ns step took the
skip comparator's REQUEST from −0.01 to 0.90 V and OUT_FULL from 0.72 to 0.13 V, and the next step
never converged. The stop at ff with 1.35 V and 0 °C therefore stands on the released circuit, after
one recorded attempt, and the cross-point runs above are of the circuit with XTC7.
On the second cut of the drive-rail decision, without XTC7, the same point stopped at 7.738 µs at
the same node (one 0.35 ns step took s4_hv from 2.21 to 0.67 V after a PH2 fall), and the other six
cross points ran to their ends. With XTC7 on that cut it ran to its end with both plateaus, the
model testbench and regulation at 100 µA at ss_cold ran to their ends, and function at ss_cold met
one plateau, its 100 µA plateau drifting 4.8 mV (`signoff sim`, extracted, runs not kept).

**Testbench lengths.** Each deck saves only the vectors that it writes, which took 21 to 30 % off
the analysis time at tt with the same iterations. The regulation runs end once their windows hold
two bursts: at no load the second burst in the window starts by 16.61, 16.16 and 15.51 µs at tt,
ss_cold and ff_hot, so the run ends at 18 µs, and at 10 and 25 µA a period lasts 1.1 to 1.5 µs, so
7.5 µs holds two. The function testbench keeps 13 µs, because with its 10 µA plateau ended at 8 µs
mismatch sample 10 (first burst at 5.81 µs, period about 2.3 µs) lost its second burst, and with its
100 µA plateau cut to 4 µs the drift at ff_hot grew from −0.3 to −1.7 mV. The startup testbenches
keep their length because at ss_cold VOUT still rises 3.2 and 0.5 mV over their last microsecond,
and the enable testbench because its reference window at ss_cold needs the pump to have stopped
running, which it does at about 2.7 µs.

The operating point is found with EN low, and 100 Ω bench switches hold VOUT, VMAX, EAOUT, the
divider tap and both plates of C_FLY in place of `.ic`, which left ngspice without an operating
point. The plates are let go at 2 ns and the rest at 2.5 µs, once the bias and the VMAX comparator
are up, and from 1.5 µs the EAOUT hold follows the clamp's reference by its tt offset. The tap hold
stays until VREF no longer lifts the taps at enable (review_u9). The no-load run holds VOUT at
2.211 V, inside the skip band, and its plateau finder judges load changes against at least 1 nA. The startup testbench
brings the cell up from 0 V in 0.2 µs before EN rises at 0.5 µs, because KLU failed the operating
point at ss_cold with the cell up. The mode_window testbench runs at reltol=1e-4, because two
samples stopped at the rising mode edge. The drive path's instance order is kept, because listing
`XMpass_d` after the steering switches moved a stop at an S3 shifter flip.

### Start and restart

From EN rising with a 50 µA sink the pump settles within 2 % in 6.27, 7.97 and 5.87 µs at tt,
ss_cold and ff_hot, and with EN tied high while VIN ramps from 0 in 10 µs it settles 3.46, 5.76 and
1.89 µs after VIN is up (CI run of commit e2f6309, extracted). In `signoff sim` runs after the C_C
node's bound VOUT dips by 7 and 60 mV at tt and ff_hot as full drive hands over to the loop, then
creeps up by about 50 mV over 7 µs while the C_C node climbs from its bound. At 10 MHz one
full-drive cycle moves VOUT about 68 mV at ff_hot, so the hand-over must begin a cycle's step below
V_LIN (review_q6).

**Start-up paused and then crept** (no cycle from 4.4 to 5.25 µs at tt in the CI run of commit
9deced3, extracted), because the skip comparator's tail kicked both taps by about 0.24 V. The
tap-side gate switch removed the pause, and the C_C node's bound the overshoot that followed.

**CT rises above VMAX during start-up.** While VMAX still sits on VIN, the startup testbench printed
a VMAX margin of −376 mV at tt and −400 mV at ff_hot on the second cut's schematic, with S4's drain
junction about 0.32 V forward. No row judges it yet (review_x6, design review F3). A cut of the cure
was built and taken back. It is described under "A cut of the VMAX junction cure is not released"
below.

**VREF still lifts the taps at enable.** The skip comparator's pair takes about 1.9 pC from VREF,
which rises by about 38 mV behind the SoC's 10 kΩ for 0.5 µs, and the amplifier's pair lifts both
taps by about 12 mV, which settle in about 2 µs. Without the tap hold the extracted function run at
tt failed its 10 µA plateau (bursts 7.5 mV apart). A 2,000 µm² PMOS on VREF did not help, because at
0.3 V its gate is not in accumulation, and a few mV would need about 50 pF against the 1,400 µm² of
MIM left. This is open (review_u9). The enable testbench now counts the charge at each restart:
0.45 to 0.52 pC flows into VREF and 0.10 to 0.20 pC out within 1 µs, and VREF rises by up to 24.8 to
36.1 mV and dips by up to 17.8 to 50.1 mV (CI run of commit 35c3716, extracted). A restart after 2 or
0.5 µs of EN low takes less than the first enable from the operating point, which took 1.24 to
2.24 pC with VREF up to 40.7 mV for about 0.6 µs, read from the same waveforms by a script outside
the project, close to the 1.9 pC above.

**The first cycle after a restart comes late.** After 0.5 µs of EN low under 50 µA it comes 1.06,
1.16 and 1.16 µs after EN (CI run of commit e2f6309, extracted) against the project's 0.3 µs. At tt
LINEAR rises 0.92 µs after EN while the skip comparator still holds its gate on VREF, and the bias
core needs 0.57 to 0.73 µs, so a faster bias start, a shorter hold and a shorter READY timer are
needed together. Meanwhile VOUT falls to 2.087 V at tt, below 2.134 V, and no row judges it. While
EN is low, VOUT loses 2.97, 2.88 and 3.19 mV in 2 µs at no load (same run).

### A cut of the VMAX junction cure is not released

A cut of the cure that the plan gives in design review H2 is kept in git at commit 138a742 on main
and taken back by commit b163135. It has these parts:

- S4 sits in a well of its own. A 10 µm switch ties the well to CT through S3's window, a weak tie
  with a static gate holds it on VOUT otherwise while the pump runs, and another on VMAX while it
  does not. The ties take their gates from inverters that run from the well itself.
- S1's well gets a 4 µm switch to CT through S3's window and a weak tie to VIN while the stage is
  disabled.
- VOUT is pre-charged from VIN through a 40/0.4 µm switch while a flag marks VOUT below VIN − 0.11
  to 0.13 V (a DC sweep of the flag's devices alone), and the stage holds READY low meanwhile.
  The pre-charge also needs VMAX on VIN.
- The selector moves VMAX to VOUT at VIN + 0.09 to 0.13 V rising and VIN + 0.05 to 0.09 V falling
  (VOUT swept at 0.1 V/µs, schematic), with 0.6 pF across its level-shift resistor.
- The startup, startup_ramp, overload, step and power_stage_startup testbenches print the largest
  forward bias of VIN and VOUT into the VMAX well, of CT, VOUT and VMAX into S4's well, and of CT and
  VIN into S1's well, with a row of 0.3 V each. The start-up testbench judges it once its 0.2 µs cell
  ramp is over and the cell-ramp testbench from VIN = 0.8 V, above every corner's |V_T|.

The drawings of the variants up to the one with CT-side switches in linear mode only passed the
kit's KLayout deck and LVS (`signoff run signoff/power_stage.toml --only drc,lvs`). The committed
cut's drawing was not checked again. Its largest junction forward bias at tt, ss_cold and ff_hot was as follows
(`signoff sim`, extracted). The variants differ only in the well switches.

| Variant | startup | power_stage_startup | overload | step | load_step at ss_cold |
|---|---|---|---|---|---|
| released circuit, S4 in the VMAX well (max(CT, S1's well, VOUT) − VMAX, `signoff sim` of commit c6f7dc0, design review F3) | 0.64 V at ss_cold, 0.91 V at ff_hot | | 0.91 V at ff_hot | | met, 63.3 mV |
| CT-side switches of 12 µm in every mode, S4's well tied to VOUT and S1's to VIN in phase 1 | 0.22, 0.20, 0.24 V | 0.24, 0.21, 0.25 V | 0.22, 0.27, 0.19 V | 0.23 V, no figure, 0.19 V | no steady reference |
| no CT-side switches, weak static ties | 0.79, 0.68, 0.76 V | 0.79, 0.70, 0.79 V | 0.49 V, stopped, 0.52 V | 0.34, 0.41, 0.34 V | met, 62.6 mV |
| CT-side switches in linear mode and at full drive only | 0.21, 0.21, 0.24 V | 0.22, 0.22, 0.24 V | 0.34, 0.40, 0.32 V | 0.33 V, no figure, 0.38 V | no steady reference |
| committed cut (10 and 4 µm CT-side switches in every mode, weak static ties) | 0.30, 0.23, 0.38 V | 0.23, 0.20, 0.37 V | 0.32, 0.40, 0.31 V | 0.33 V, not run, 0.32 V | not run |

Start-up took 6.27, 7.68 and 4.77 µs in the committed cut, and the enable testbench's restart
figures stayed as released in an earlier variant. startup_ramp was stopped before its end on every
variant, so the cell-ramp row has no figure. It is taken back for two reasons:

- **The skip floor at ss_cold has almost no margin.** On the released circuit the load step's first
  plateau (10 µA) skips cycles in two bursts. Every CT-side switch, timed from the VMAX domain,
  takes its gate charge from VOUT in every cycle, and with 12 µm switches (about 0.15 pC a cycle by hand
  arithmetic) or
  even with the switches gated off in skip mode the plateau ran every cycle and drifted 3 to 18 mV,
  so load_step at ss_cold lost its steady reference. A tie of S1's well to VIN in phase 1 cost about
  4 µA more (hand arithmetic), because it swings the well's capacitance between VIN and CT in every
  cycle.
- **S1's well stays behind CT** in skip mode at ss_cold while VOUT is held (0.40 V between 0.03 and
  1.42 µs in the overload testbench), and it falls below VIN while the pre-charge holds phase 1
  (0.30 to 0.38 V at tt and ff_hot), because its cross-coupled pair conducts only past |V_T|.

These failures were seen on the way to the cut, each with its fix in the cut:

- S4's well on CT while S4 conducts and on VMAX otherwise, with no pre-charge. From VOUT = 0, CT
  swings inside each PH2 from about 2 VIN down to VOUT, across VMAX, and the VMAX-side switch's p+
  took 0.71 V (stage alone, tt, schematic). Pumping now starts only once VOUT is within about
  0.12 V of VIN.
- A pre-charge flag whose 64 µm² PMOS sat in a VOUT well on the selector's reference. Its gate
  charge dragged the reference 0.4 V above VIN as VOUT rose, which made both the flag and the
  selector late. The flag got a reference of its own and a 16 µm² PMOS in the VMAX well.
- The well returned to VMAX at the end of S4's window. At full drive S4 opened before S3 let go of
  CB, and CT floated 0.43 V above the well until S1 closed (startup, ss_cold, extracted).
- The well on CT through S4's whole window. At S4's turn-on the switch pulled the well down to CT
  before S4 lifted CT to VOUT, and VOUT's junction took 0.50 to 0.55 V (stage alone, extracted).
- A fast pre-charge turn-on stopped the startup run at tt on "timestep too small" at 1.40 µs. A
  slow pull-down on the switch's gate cured it.

A cure needs either well switches whose gate charge the skip floor can spare at ss_cold, or more
floor capacity there. A gate that holds a PMOS off against CT must swing up to the high side, so
timing the switches from VLOGIC would not save that charge. S1's well also needs a tie to VIN while
the pump does not run that does not swing in every cycle, for example one with a static gate like
S4's ties (review_f3, review_f9, review_h2, review_p1).

### Load step

The step testbench holds VOUT at 2.218 V, so the hold ends in a skip rest, and runs 10 µA from 2.51
to 6.5 µs, 100 µA to 11.3 µs and 10 µA to 13 µs. With the shifter inputs' capacitors every run
reaches its end, and the rising edges give 51.8, 63.3 and 50.5 mV and the falling edges 26.6, 29.3
and 33.7 mV at tt, ss_cold and ff_hot (CI run of commit 4d86a12, extracted). The first linear cycle can start 125 to 175 ns after the last skip PH2 (hand
arithmetic), which no run has shown with the edge moved (review_k1).

`make step-mismatch` on the schematic, before the extraction and the 10 MHz linear mode, kept every
edge that gave a figure within 80 mV (26.3 to 62.6 mV at ss_cold, 27.4 to 59.6 mV at ff_hot), but
7 samples at ss_cold and 6 at ff_hot had no steady reference for one edge or both, and sample 1 at
ff_hot stopped at 11.54 µs. No run on the extraction is recorded.

### Loop

The loop testbench holds PH2 at the 100 µA operating point and injects between VOUT and the divider.
With the held pump on the extraction and only the pins' wiring estimated, `signoff sim` gives 55.85,
57.45 and 55.38° at tt, ss_cold and ff_hot, against 50°. On the schematic with C_C of 5.0 pF, before
the C_C node's bound (which moved the margin at ss_cold by 0.1°), the testbench crossed at 1.21,
1.21 and 1.01 MHz with 9.8 dB or more of gain margin. There VFB to EAOUT lagged 28.6 to 31.4°
against its 12°, while EAOUT to 4·I_SUM (2.7 to 3.3°), 4·I_SUM to PDRV (2.9 to 5.3°) and PDRV to
S3's gate (0.1°) stayed inside their lines and S3's gate to VOUT led an integrator by 2.1 to 2.8°.

C_FLY is held at 1.31 V, above the running pump's 1.169 V (fly_v at tt, schematic), and a lower hold
raises the margin, but the held testbench leaves out the running pump's 50 ns sampling delay, so it
reads higher than the running pump, whose margin falls below 50° at ff_hot. The held
bench carries the full gm of S3, so its crossover is about twice the running pump's. `make
loop-running` agreed with the duty-scaled held loop within 0.5 dB and 4.7° at tt before C_C was cut
to 5.0 pF, a running crossover near 0.6 MHz with about 60°. The project's `make loop-running` has
not been rerun since, nor at 10 MHz, and the budget has no line for the 50 ns sampling delay
(review_k4).

**The held testbench was said to read low.** An earlier version of these notes said that the
testbench reads lower than the running pump at tt and ff_hot. An injection in series between VOUT
and the divider input of the switching pump at 100 µA, 0.35 to 2 MHz on the extracted power stage,
reported with the correction and not repeated here, crossed at 0.51 MHz with about 44° at ff_hot
and at 0.6 MHz with about 52° at tt, while the held testbench gives 55.4° and 55.9°. The held
testbench has none of the running pump's sampling delay, about 9° at 0.5 MHz for 50 ns. The
phase_margin row is the held discharge phase's, as `make loop` defines it, and it is met.

**The held operating point does not converge unseeded,** and ngspice took the end of its transient
fallback as the point. `make held-guess` settles the held pump from EN low for 25 µs at each corner
and writes the seed. The post script refuses a point whose VFB is over 2 mV from VREF. The seed
names only the 219 named nodes, because a redrawn stage renames the extraction's `xps.net_` nodes
and ngspice then refused it. A circuit change that moves the held state needs `make held-guess`
again. LINEAR_V is held high, because with PH2 held the floor alone could carry the load.

### Supply ledger and efficiency

The no-load current is 37.35 µA at tt, and the efficiency at 100 µA is 53.67, 60.56 and 48.77 % at
tt, ss_cold and ff_hot (CI run of commit e2f6309, extracted). `make ledger` meters every block and
each VMAX group of the power stage, at ff_hot unless `LEDGER_CORNER` names another corner. At commit
7055d9e on the extraction it gave:

| Extracted, ff_hot | 100 µA | No load |
|---|---|---|
| VIN (µA) | 281.8 | 41.11 |
| VLOGIC (µA) | 6.91 | 0.69 |
| VMAX, shifters and READY (µA) | 5.49 | 0.48 |
| VMAX, their buffers (µA) | 2.91 | 0.25 |
| VMAX, S1 and S4 drivers (µA) | 2.48 | 0.22 |
| rising edges that start a cycle (%) | 50 | 4.3 |
| charge delivered / taken back a cycle (pC) | 11.27 / 1.21 | 2.60 / 1.90 |

At 20 MHz in both modes the same ledger put 18.18 µA on VMAX at 100 µA, for 43.34 %. Every
microampere drawn from VOUT costs two from VIN. At no load a pumped cycle delivers only 1.37 times
what it takes back, against the plan's factor of 2, because skip cycles keep the VMAX charge of
20 MHz (review_k2). The controller's co-simulation draws nothing from VLOGIC, so its own power is
not in these figures. By block, the ledger at tt (`signoff sim` on the schematic, 2026-12-19) put
12.96 µA of the no-load current in the amplifier, 7.90 µA in the V-I converter, 6.78 µA in the skip
comparator and 1.19 µA in the mode comparator, and the total stays over its 28 µA target
(review_c5).

At no load at tt, `make ledger LEDGER_CORNER=tt` on the extraction (commit d410418) gave 38.77 µA
from VIN: 13.01 µA in the amplifier, 8.15 µA in the V-I converter, 6.78 µA in the skip comparator,
1.19 µA in the mode comparator and 9.73 µA in the power stage, with 4.3 % of the rising edges
starting a cycle and 2.29 pC delivered against 1.65 pC taken back a cycle.

## CPU time

The clean-clone `.ci/run` of commit 35c3716 took 37.7 minutes on this 8-core host with nothing
else running. Its spec check took 1,846 s and the planted faults 391 s, while
`signoff run signoff/power_stage.toml` ran beside them and ended SIGNOFF PASS. Every whole-pump run
reached its end. The table gives the analysis time that each run's ngspice log reports
(`doc/run_times.py`), eight runs side by side, on the extracted power stage at chgtol=1e-13.

<!-- generated by doc/run_times.py from the CI run of commit 35c3716 -->
| Testbench | Runs | At tt | Longest | All runs | Stopped |
|---|---|---|---|---|---|
| function | 13 | 4.6 min | 7.1 min (tt_sample_2) | 75 min | none |
| regulation | 15 | 3.1 min | 3.3 min (ss_cold_iload_1e-05) | 35 min | none |
| step | 3 | 3.5 min | 4.6 min (ss_cold) | 12 min | none |
| overload | 3 | 2.5 min | 2.6 min (ff_hot) | 8 min | none |
| startup | 3 | 4.3 min | 4.7 min (ff_hot) | 13 min | none |
| startup_ramp | 3 | 6.1 min | 8.7 min (ff_hot) | 21 min | none |
| enable | 3 | 1.9 min | 2.3 min (ss_cold) | 6 min | none |
| all | 43 | | | 170 min | |

The same circuit spent 226 and 205 CPU minutes in the whole-pump runs of the CI runs of commits
4d86a12 and 74b3774, so the host's speed varied by about a third between runs, which was not traced.

The block testbenches (ota, skip_comparator, mode_window, bias and loop, 45 runs) and the model,
logic and flow commands are not in the table, because their decks print no analysis time. CI stops
at 120 minutes and hosts differ by up to two times, so the spec check keeps about a factor of two
in hand. The clean-clone run of commit c6f7dc0 spent 374 CPU minutes in the whole-pump runs with
five of them stopping. Since then each deck saves only the vectors that it writes, which took 21 to
30 % off the analysis time at tt in `signoff sim` pairs with the same iterations, and the
regulation runs are shorter. The rest of the difference was not traced.
