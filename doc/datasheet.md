# Emrip datasheet

Emrip is a regulated 2x charge pump for IHP SG13G2. It makes a 2.2 V rail at 0 to 100 µA from
one cell of 1.35 to 1.6 V, for a sensor front end or a memory-in-pixel display. One 80 pF flying
capacitor is charged from VIN in phase 1 and stacked on VIN in phase 2 into about 840 pF of output
capacitance, all on chip. At light load the pump runs in skip mode and gates whole 20 MHz clock
cycles. At heavy load it runs in linear mode at 10 MHz, where an error amplifier sets the
on-resistance of the bottom-plate switches through their gate drive. A current comparator chooses
the mode from I_SUM, the summed drive current, against K3·I_REF2, and the pin LINEAR reports it.

## Ports

| Port | Kind | Description |
|---|---|---|
| VIN | supply | the cell, 1.35 to 1.6 V |
| VSS | ground | |
| VOUT | output | 2.2 V, 0 to 100 µA |
| VLOGIC | supply | 1.2 V ±10 % logic rail from the SoC |
| VREF | input | 0.300 V reference from the SoC, loaded by gates, which move charge on it at each enable (below) |
| CLK | input, VLOGIC | 20 MHz, 50 % duty |
| EN | input, VLOGIC | high runs the pump; low opens every switch, but the error amplifier still draws current from VIN, so the disabled supply current is not specified |
| LINEAR | output, VLOGIC | high in linear mode |

At each enable the input pairs of the amplifier and the skip comparator come up and move charge
on VREF. Behind the SoC's 10 kΩ with 1 pF, the enable testbench gives the following (CI run of
commit 35c3716, extracted power stage). The testbench prints the figures of the two restarts, after
2 and 0.5 µs of EN low, within 1 µs of each, and gives the worse. The first enable, from the
operating point with every block off, and the disable were read from the same waveforms by a
script outside the project.

| VREF | tt | ss_cold | ff_hot |
|---|---|---|---|
| into VREF at the first enable, within 1.5 µs | 2.02 pC | 2.24 pC | 1.24 pC |
| largest rise at the first enable | 40.7 mV | 40.2 mV | 38.7 mV |
| into VREF at a restart | 0.49 pC | 0.45 pC | 0.52 pC |
| out of VREF at a restart | 0.12 pC | 0.10 pC | 0.20 pC |
| largest rise at a restart | 24.8 mV | 34.6 mV | 36.1 mV |
| largest dip at a restart | 34.0 mV | 17.8 mV | 50.1 mV |
| out of VREF when EN falls, within 1 µs | 0.33 pC | 0.32 pC | 0.37 pC |

## Operating conditions

| Condition | Range |
|---|---|
| VIN | 1.35 to 1.6 V |
| VLOGIC | 1.08 to 1.32 V |
| temperature | 0 to 70 °C |
| load | 0 to 100 µA |
| corners signed off | tt (1.5 V, 27 °C), ss_cold (ss, 1.35 V, 0 °C, high resistance and MIM), ff_hot (ff, 1.6 V, 70 °C, low resistance and MIM) |

The crossings that those corners leave out, ff with 1.6 V and 0 °C and ss with 1.35 V and 70 °C,
are run as rows of their own, and the mode is right at both: 100 µA runs in linear mode and 10 µA
in skip mode. At ss, at both temperatures, a step from 10 µA in skip mode to 100 µA still leaves
VOUT drifting after the change to linear mode, by up to 9.6 mV over the plateau's window against
4 mV (rows function and function_ss_hot, pending, clean-clone CI run of commit 716f970, extracted
power stage).

Tie EN low until VLOGIC and CLK are up. EN may also be tied high while the cell comes up, and the
pump then starts once VIN is high enough for its bias core (about 1.0 V at ss_cold in the
startup_ramp run of the CI run of commit 35c9c88, extracted). After EN falls, VOUT is held by its
own capacitance and loses 2.9 to 3.2 mV in 2 µs at no load (enable_drop, same run, extracted).
A restart under load is slow: after EN is low for 0.5 µs under 50 µA, VOUT falls to about 2.09 V
at tt before the pump catches up (`signoff sim`, extracted).

## How it differs from a discrete pump

The design follows a regulated pump with active regulation from the literature ("A multi-mode
low ripple charge pump with active regulation", Journal of Semiconductors 30(12), 2009, sections
2.1 and 2.2) with three changes that suit a single cell on chip:

- The diodes became switches. S1 to S4 are thick-oxide MOS switches driven through level shifters,
  so no diode drop is lost, and the regulated bottom-plate switches S2 and S3 take their gate
  drive from the amplifier.
- The capacitors are on chip. C_FLY is 80 pF of MIM and C_OUT about 60 pF of MIM plus 780 pF of MOS
  gate capacitance, so no external part is needed and the ripple depends on the switching rate.
- The ranges suit a single cell: VIN from 1.35 to 1.6 V, VOUT at 2.2 V, loads to 100 µA, and a
  no-load draw under 40 µA.

## Controller power

The controller runs on VLOGIC. In the whole-pump testbenches it is co-simulated as logic and draws
nothing from VLOGIC, so the efficiency row leaves it out. The flow testbench (`make flow`) runs the
routed netlist for 4 µs at 20 MHz in Icarus and prices that activity in OpenROAD at each Liberty
corner of the cell library.

| Controller at 20 MHz | typical, 1.2 V | slow, 1.08 V | fast, 1.32 V |
|---|---|---|---|
| linear mode, every cycle run (100 µA) | 21.6 µW | 17.7 µW | 26.7 µW |
| skip mode, no cycle requested (no load) | 16.5 µW | 13.4 µW | 20.2 µW |

In linear mode at the typical Liberty the ten flops take 66 % of it and the clock tree 19 %, so
skip mode with no cycle requested still takes about three quarters as much. The slow and fast
Liberty files stand for the VLOGIC of ss_cold and ff_hot, although they are characterised at 125
and −40 °C, not at those corners' temperatures. Added to the input power at 100 µA, the controller
lowers the efficiency from the row's 53.37, 60.32 and 48.53 % to about 50.7, 57.5 and 45.8 % at
tt, ss_cold and ff_hot, so ff_hot keeps 0.8 points above the specification's 45 % (efficiency row
and controller power from the CI run of commit 4d86a12, extracted power stage and routed netlist,
added by hand arithmetic). With the same controller power at ff, efficiency_ff_cold's 48.29 % at
1.6 V and 0 °C (CI run of commit 716f970, extracted power stage) comes to about 45.6 % by the same
hand arithmetic. The no-load supply current from VIN does not include it, because VLOGIC
is a separate rail.

## Noise (an estimate from .noise)

ngspice has no periodic noise analysis, so the noise below is an estimate. `make noise` holds the
pump in its discharge phase at the 100 µA operating point, as the loop testbench does, closes the
loop through the divider and runs `.noise` on VOUT from 1 kHz to 10 MHz, half the clock. The
switching is not in it: the noise that the clock folds down and the ripple are not counted. The
SoC's 10 kΩ reference source is counted, the reference's own noise is not. Figures are from
`signoff sim` of the noise testbench as committed in 8094043, on the circuit of commit cdaaa12 with
the extracted power stage.

| VOUT noise | tt | ss_cold | ff_hot |
|---|---|---|---|
| density at 10 kHz | 679 nV/√Hz | 673 nV/√Hz | 697 nV/√Hz |
| density at 100 kHz | 549 nV/√Hz | 494 nV/√Hz | 624 nV/√Hz |
| density at 1 MHz | 483 nV/√Hz | 399 nV/√Hz | 602 nV/√Hz |
| rms, 1 kHz to 100 kHz | 196 µV | 187 µV | 210 µV |
| rms, 1 kHz to 10 MHz | 792 µV | 732 µV | 881 µV |

The low-frequency density is set mostly by the divider (hand arithmetic). Its source resistance at
the tap, 3.45 MΩ in parallel with 0.547 MΩ or 0.47 MΩ, gives 88 nV/√Hz at 27 °C, and the loop
carries it to VOUT by the divider's ratio of 7.3, about 650 nV/√Hz against the 679 nV/√Hz at tt. Above the loop's crossover near 1.2 MHz the density falls, to 21 nV/√Hz at 10 MHz at tt.

## Figures

Every figure below comes from the clean-clone sign-off run of commit 716f970 on 2026-12-23
(`signoff run signoff/emrip.toml` in `.ci/run`). The whole-pump rows run on the extracted layout of
the power stage ("extracted"), the block rows on the blocks' schematics ("schematic"), and the
model, logic and flow rows on the real-number model, the controller's RTL and its routed netlist.
A cell gives the worst figure over the row's loads or samples. Rows marked pending are not met
yet and stand in `signoff/pending` with their reasons. The table is generated by
`doc/results_table.py`.

<!-- generated by doc/results_table.py from the clean-clone run of commit 716f970, verdict OPEN -->
| Row | Limit | tt | ss_cold | ff_hot | From | Verdict |
|---|---|---|---|---|---|---|
| function_typ | ≥ 2 count | 2 |  |  | extracted | met |
| function | ≥ 2 count | 2 | 1 | 2 | extracted | missed (pending) |
| function_mismatch | ≥ 2 count | 0 (worst of 10), each of 10 samples |  |  | extracted | missed (pending) |
| vout | ≥ 2.134 and ≤ 2.266 V | 2.194 to 2.212 (worst of 4), 1 of 5 gave none | 2.194 to 2.212 (worst of 4), 1 of 5 gave none | 2.192 to 2.213 (worst of 4), 1 of 5 gave none | extracted | not measured (pending) |
| ripple | ≤ 15 mV | 10.89 | 13.01 | 8.813 | extracted | met |
| noload_current | ≤ 40 uA | 38.17 |  |  | extracted | met |
| efficiency | ≥ 45 % | 53.05 | 60.33 | 48.63 | extracted | met |
| load_step | ≤ 80 mV | 53.29 | 57.82 | 52.76 | extracted | met |
| phase_margin | ≥ 50 deg | 54.64 | 56.65 | 54.09 | extracted | met |
| startup | ≤ 10 us | 6.171 | 7.87 | 5.884 | extracted | met |
| load_regulation | ≤ 0.5 % | 0.9307 | 1.026 | 0.9139 | model | stretch, printed only |
| model_match | ≤ 10 mV | 2.063 | 0.6087 | 0.1094 | model | met |
| logic_bench | ≤ 0 count | 0 |  |  | RTL | met |
| logic_reset | ≤ 0 count | 0 |  |  | RTL | met |
| flow_violations | ≤ 0 count | 0 |  |  | routed netlist | met |
| flow_setup | ≥ 0 ns | 13.71 |  |  | routed netlist | met |
| flow_hold | ≥ 0 ns | 0.1235 |  |  | routed netlist | met |
| function_ff_cold | ≥ 2 count |  |  | 2 | extracted | met |
| function_ss_hot | ≥ 2 count |  | 1 |  | extracted | missed (pending) |
| efficiency_ff_cold | ≥ 45 % |  |  | 48.29 | extracted | met |
| efficiency_ss_hot | ≥ 45 % |  | 59.72 |  | extracted | met |
| overload_recovery | ≤ 2.266 V | 2.265 | 2.221 | 2.29 | extracted | missed (pending) |
| mode_window_floor_gap | ≥ 10 % | 20.65 | 22.07 | 19.61 | schematic | met |
| mode_window_linear_gap | ≥ 10 % | 17.03 | 18.87 | 16.3 | schematic | met |
| mode_window_floor_gap_mismatch | ≥ 10 % | 18.51 (worst of 10), each of 10 samples |  |  | schematic | met |
| mode_window_linear_gap_mismatch | ≥ 10 % | 14.82 (worst of 10), each of 10 samples |  |  | schematic | met |
| bias_startup | ≤ 1 us | 0.5617 | 0.7219 | 0.5746 | schematic | met |
| bias_ramp_startup | ≤ 1 us | 0 | 0 | 0 | schematic | met |
| iref_stability | ≥ 60 deg | 86.92 | 87.26 | 86.86 | schematic | met |
| skip_threshold | ≥ -1 and ≤ 1 mV | -0.035 | -0.0309 | -0.04223 | schematic | met |
| skip_threshold_mismatch | ≥ -1 and ≤ 1 mV | -1.07 to 1.17 (3 sigma of 10) |  |  | schematic | missed (pending) |
| skip_delay | ≤ 45 ns | 72.01 | 76.01 | 73.66 | schematic | missed (pending) |
| skip_recovery | ≤ 100 ns | 87.05 | 94.01 | 85.76 | schematic | met |
| skip_enable_kick | ≤ 5 mV | 1.489 | 1.479 | 1.839 | schematic | met |
| eaout_lag | ≤ 12 deg | 24.89 | 23.29 | 27.53 | schematic | missed (pending) |
| ota_offset_mismatch | ≥ -1 and ≤ 1 mV | -1.63 to 1.9 (3 sigma of 10) |  |  | schematic | missed (pending) |
| fb_tap_flat_db | ≤ 1 dB | 0.2049 | 0.5528 | 0.5644 | schematic | met |
| fb_tap_flat_deg | ≤ 5 deg | 4.268 | 4.136 | 4.502 | schematic | met |
| skip_tap_flat_db | ≤ 1 dB | 0.1008 | 0.3576 | 0.5652 | schematic | met |
| skip_tap_flat_deg | ≤ 5 deg | 0.5296 | 1.13 | 2.079 | schematic | met |
| enable_drop | ≤ 10 mV | 2.937 | 2.887 | 3.204 | extracted | met |
| enable_first_cycle | ≤ 0.3 us | 1.061 | 1.161 | 1.161 | extracted | missed (pending) |
| startup_vin_ramp | ≤ 10 us | 3.462 | 5.763 | 1.866 | extracted | met |

The circuit of that run is the circuit as it stands, and every whole-pump run reached its end at
every corner and on the ten mismatch samples.

## Curves

The plots are drawn by `doc/plots/make_plots.py` (`make plots`) from the same sign-off run (commit
4d86a12) and from the load sweep in `doc/sweep_load.csv` (`make sweep-load` on commit 52e24fc,
extracted power stage).

![VOUT and efficiency against load](plots/vout_efficiency.png)

VOUT and efficiency against load. Up to 40 µA at tt the pump runs in skip mode and gates cycles,
so VOUT sits up to 20 mV above its linear-mode level, and the efficiency falls at light load
because the pump's own draw (about 37 µA at no load) stays. From 50 µA at tt it runs in linear
mode. The plot draws every point that gave a figure, and `doc/sweep_load.csv` says for each one
whether its window was steady. Four points were not: 40 µA at tt, 10 µA at ss_cold and 50 µA at
ff_hot drift by more than 4 mV, and the run at 20 µA at tt stopped on "timestep too small" at
0.33 µs.


![Ripple at 100 µA](plots/ripple.png)

VOUT over the last 0.5 µs at 100 µA in linear mode. Each 10 MHz cycle feeds VOUT in PH2 and leaves
it to the load for the rest of the period.

![Load step](plots/load_step.png)

The load stepped from 10 to 100 µA and back with 10 ns edges, crossing the mode boundary.

![Loop gain](plots/loop_gain.png)

Loop gain and phase of the linear loop at 100 µA, measured by injection on the transistors with
the pump held in its discharge phase. The held testbench leaves out the running pump's sampling
delay, so the switching pump has less margin than this figure, below 50° at ff_hot (about 44° at
0.51 MHz from an injection on the switching pump at 100 µA, extracted power stage, a run outside
the project's testbenches that the design notes' Loop section describes).

![Start-up](plots/startup.png)

Start-up from EN rising at 0.5 µs with a 50 µA sink.

## Layout

![Power stage layout](power_stage_layout.png)

The power stage (switches, drivers, level shifters, C_FLY and C_OUT) is drawn by
`layout/power_stage.py`, 505.9 by 734.8 µm. It is clean in the kit's KLayout deck and matches its
schematic in LVS. The other blocks are schematics.
