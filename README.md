# Emrip

Emrip is a regulated 2x charge pump for IHP SG13G2. It makes a 2.2 V rail at 0 to 100 µA from a
single cell of 1.35 to 1.6 V. One flying capacitor is charged from VIN and stacked on VIN, and two
loops share one error amplifier. At light load the pump runs in skip mode and gates whole clock
cycles. At heavy load it runs in linear mode, where the amplifier sets the on-resistance of the
bottom-plate switches through their gate drive. A current comparator chooses the mode from I_SUM,
the summed drive current, against K3·I_REF2. The technique follows "A multi-mode low ripple charge
pump with active regulation" (Ye Qiang et al., Journal of Semiconductors 30(12), 2009), sections
2.1 and 2.2, with the diodes replaced by switches and both capacitors on chip.

```
 VREF ─────────┬──────────────────────────────┐
               v                              v
 VOUT ─ divider ─ VFB ─> error_amp ─ EAOUT ─> vi_converter ─ I_SUM ─┬─> power_stage (PDRV, NDRV)
        └─ VFB_SKIP ─────────────────────> skip_comparator ─ PUMP_REQ ─┐
                                    vi_converter ─ I_SUM, K3·I_REF2 ─> mode_comparator ─ LINEAR ─┐
                                                            CLK, EN ─> controller <──────────┴─────┘
                                                                           └─ PH1, PH2 ─> power_stage ─> VOUT
```

## Results

Every row below is judged by `signoff run signoff/emrip.toml` in `.ci/run` on a clean clone on
2026-12-20 (commit 9deced3). The power stage is the extraction of its drawn layout in every
testbench of the whole pump, and the other blocks are transistor schematics with estimated wire
loads, simulated in ngspice at tt (1.5 V, 27 °C) unless a corner is named. The block rows (mode
window, bias, skip comparator, amplifier) run on the blocks' schematics alone. The model, logic and
flow rows come from the real-number model, the controller's RTL in Icarus and its routed netlist.
The run ended SIGNOFF FAIL with 24 of its 32 items met. Every miss but one stood in
`signoff/pending`. The exception is start-up, which the run before had met at every corner and
whose ff_hot run stopped here, after the mode comparator's keeper pair was taken out (see the design
notes, Power stage on the extraction). Its row is now on `signoff/pending`, a change that no CI
run has checked yet. The limits are the specification's.

| Row | Limit | Figure | Met |
|---|---|---|---|
| function_typ (steady plateaus in their own mode, tt) | 2 | 2 | yes |
| function (every corner) | 2 | 2 at tt and ff_hot, 1 at ss_cold (10 µA pumps every cycle at 2.1993 V) | no (ss_cold) |
| function_mismatch (10 samples) | 2 | 2 of 10 samples; samples 6 and 7 stopped on "timestep too small" | no |
| vout, 0 to 100 µA | 2.134 to 2.266 V | 2.193 to 2.214 V where steady; 50 µA at tt and ff_hot, 25 µA at ff_hot and 10 µA at ss_cold pump every cycle in skip mode with no burst | no |
| ripple at 100 µA | 15 mV | 11.5 mV, 12.4 mV at ss_cold, 10.0 mV at ff_hot | yes |
| no-load current (tt) | 40 µA | 37.2 µA over whole skip periods | yes |
| efficiency at 100 µA | 45 % | 53.7 %, 60.6 % at ss_cold, 48.4 % at ff_hot | yes |
| load step, 10 to 100 µA | 80 mV | 51.4 mV, 61.0 mV at ss_cold, 50.7 mV at ff_hot | yes |
| phase margin at 100 µA | 50° | 55.6° at tt, 57.1° at ss_cold, 55.3° at ff_hot | yes |
| start-up at 50 µA | 10 µs | 6.87 µs, 9.92 µs at ss_cold after an overshoot to 2.287 V and a dip to 2.136 V; the ff_hot run stopped on "timestep too small" at 1.22 µs | no |
| enable drop (EN low 2 µs, no load) | 10 mV | 2.94 mV, 2.91 mV at ss_cold, 3.23 mV at ff_hot | yes |
| model against transistors, VOUT at 100 µA | 10 mV | 2.32 mV, 0.51 mV at ss_cold, 0.51 mV at ff_hot | yes |
| load regulation, 0 to 100 µA (model, stretch) | 0.5 % | 1.01 %, 0.93 % at ss_cold, 0.92 % at ff_hot | no (gates nothing) |
| controller testbench failures | 0 | 0 | yes |
| unknown outputs after reset (Icarus) | 0 | 0 | yes |
| routing violations (OpenROAD flow) | 0 | 0 | yes |
| worst setup and hold slack, slow and fast, 5 % derate | 0 ns | 13.71 ns and 0.124 ns | yes |

In the same run every planted fault was caught: R_C cut to a tenth (phase margin), a divider
segment with its length's digits transposed (model_match), PH2 taken from the toggle flop alone
(the controller's testbench), and in the drawn stage's own run a dropped gate via (LVS). The
specification check took 3,724 s and the planted faults 834 s, and the whole `.ci/run` took
77 minutes, while a few short diagnostic runs shared the machine.

Linear mode switches at 10 MHz (a linear cycle starts at every second rising edge of the 20 MHz
clock and PH2 lasts a whole period), and skip mode keeps 20 MHz cycles. At 20 MHz the drawn
stage's VMAX domain cost about two points of efficiency at ff_hot, as the design notes (Power stage
on the extraction) explain.

The power stage is drawn (`layout/power_stage.py`, `make layout`). It is clean in the kit's
KLayout deck, matches its schematic in LVS, and meets its own rows on its extraction at every
corner in the same CI run, so `signoff run signoff/power_stage.toml` ends SIGNOFF PASS: the PDRV
drive lag (3.24 to 4.80° against 6°) and the largest junction forward bias at the level shifters
(0.190 to 0.224 V against 0.3 V). Magic's full rules still report MIM.e on every cap_cmim unit, as they
do on a bare cmim PCell of the kit.

![Power stage layout](doc/power_stage_layout.png)

The running pump's loop gain, measured on the schematic by transient injection at 0.5, 1 and
2 MHz (`make loop-running`) before the tracking floor and the 5.0 pF C_C, agreed with the
duty-scaled held-phase loop within 0.5 dB and 4.7°. It was not rerun on the present cut. The MIM area
of the IP is 98,599 µm² in nine cap_cmim instances, those of the power stage in units of 29.8 µm, under the 100,000 µm² share of the
kit's rule MIM.gR, as `tests/test_mim_area.py` computes from `circuit/`. The block testbenches
and their own rows are in `signoff/emrip.toml`, and doc/design_notes.md gives the figures behind
each entry.

## Setup

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its OSDI models, Verilator, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with its Python
module, Magic and Netgen, Python 3 with numpy and pytest (and matplotlib for `benches/plot_run.py`, the waveform viewer), and `signoff`, the project's sign-off command (`signoff help`). Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

Two commands set everything up:

| Command | What it does |
|---|---|
| `make typ` | builds the controller's co-simulation library and runs the function testbench at tt (1.5 V, 27 °C), printing VOUT, ripple and the active mode of each load plateau |
| `make test` | builds everything from source, runs the pytest suite, runs `signoff run` whole on `signoff/emrip.toml` and `signoff/power_stage.toml`, and prints `signoff/pending` |

`make layout` draws the power stage, runs Magic's DRC, the kit's KLayout deck, LVS and the
extraction, and runs the function testbench at tt. `make
held-guess` settles the held pump at every corner and rewrites the loop testbench's seed, which a
circuit change that moves the held state needs. `make loop` runs the held-phase loop testbench at tt, `make loop-running` injects into the running
pump at 0.5, 1 and 2 MHz, `make ledger` measures each block's supply current and each VMAX group's at 0 and 100 µA (at ff_hot unless LEDGER_CORNER names another corner),
`make step-mismatch` runs the load step on the mismatch samples at ss_cold and ff_hot, `make
logic` runs the controller's testbenches and its reset test in Icarus, `make flow` takes the
controller through the stock OpenROAD flow and prints its routing violations and worst slacks at
the slow and fast corners, `make model` characterises the blocks at tt, runs the real-number model
on those figures and compares its VOUT at 100 µA with the transistors', and `make sim BENCH=step
CORNER=tt` runs any one testbench at one corner. `make sweep-load` runs the regulation testbench
at 13 loads from 1 to 100 µA at tt and at three loads at ss_cold and ff_hot on the extracted power
stage, and `doc/sweep_load.py` writes the efficiency, ripple, VOUT and mode of every point, failures
included, to `doc/sweep_load.csv`. `make plots` draws the datasheet's curves from the last sign-off
run and that table, and `doc/results_table.py` prints the table of every row at every corner from
the last sign-off run. `.ci/run` installs what CI uses and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, and `emrip.spice`, the top level with the controller's co-simulation |
| `layout/` | the power stage's layout script, its Magic DRC run and the picture's renderer |
| `rtl/` | the controller, its PH2 select, and a wrapper that packs its pins into the two vectors that d_cosim passes |
| `model/` | the real-number SystemVerilog model of the pump, which runs the controller's RTL, and its Icarus testbench |
| `benches/` | ngspice testbenches and their Python post scripts, and in `benches/logic/` the controller's Icarus testbenches |
| `flow/` | the controller's OpenROAD flow settings, constraints and run script |
| `signoff/` | the sign-off configurations (the whole pump as models, the power stage as a drawn block), the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and of the MIM area, and the planted faults in `tests/faults/` |
| `doc/` | design notes, the design review, the load sweep's and the results table's generators, and the plot script in `doc/plots/` |
