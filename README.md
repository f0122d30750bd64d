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

Every row below is judged on the transistor schematic of the whole pump, simulated in ngspice by
`signoff run signoff/emrip.toml` in `.ci/run` on a clean clone on 2026-12-20 (commit b22f5e0),
at tt (1.5 V, 27 °C) unless a corner is named. The model, logic and flow rows come from the
real-number model, the controller's RTL in Icarus and its routed netlist. The run ends SIGNOFF
OPEN with 25 of its 32 items met, and every row that is not met stands in `signoff/pending`. The
limits are the specification's.

| Row | Limit | Figure | Met |
|---|---|---|---|
| function_typ (steady plateaus in their own mode, tt) | 2 | 2 | yes |
| function (every corner) | 2 | 2 at tt, ss_cold and ff_hot | yes |
| function_mismatch (10 samples) | 2 | 4 of 10 samples | no |
| vout, 0 to 100 µA | 2.134 to 2.266 V | 2.193 to 2.215 V where steady; 50 µA at tt and ff_hot is not steady in skip mode | no |
| ripple at 100 µA | 15 mV | 8.0 mV at tt, 7.2 mV at ss_cold, 5.8 mV at ff_hot | yes |
| no-load current (tt) | 40 µA | 36.9 µA over whole skip periods | yes |
| efficiency at 100 µA | 45 % | 49.9 %, 56.2 % at ss_cold, 45.2 % at ff_hot | yes |
| load step, 10 to 100 µA | 80 mV | 48.8 mV, 54.0 mV at ss_cold, 46.9 mV at ff_hot | yes |
| phase margin at 100 µA | 50° | 55.4° at tt, 57.0° at ss_cold, 55.3° at ff_hot | yes |
| start-up at 50 µA | 10 µs | 6.87 µs, 5.37 µs at ff_hot; the ss_cold run stopped on "timestep too small" | no (ss_cold) |
| enable drop (EN low 2 µs, no load) | 10 mV | 2.69 mV, 2.86 mV at ss_cold, 2.92 mV at ff_hot | yes |
| model against transistors, VOUT at 100 µA | 10 mV | 0.67 mV, 1.88 mV at ss_cold, 1.64 mV at ff_hot | yes |
| load regulation, 0 to 100 µA (model, stretch) | 0.5 % | 1.01 %, 0.93 % at ss_cold, 0.92 % at ff_hot | no (gates nothing) |
| controller testbench failures | 0 | 0 | yes |
| unknown outputs after reset (Icarus) | 0 | 0 | yes |
| routing violations (OpenROAD flow) | 0 | 0 | yes |
| worst setup and hold slack, slow and fast, 5 % derate | 0 ns | 13.96 ns and 0.117 ns | yes |

In the same run every planted fault was caught: R_C cut to a tenth (phase margin), a divider
segment with its length's digits transposed (model_match), PH2 taken from the rising-edge flop
alone (the controller's testbench), and in the drawn stage's own run a dropped gate via (LVS).
The specification check took 3,551 s and the planted faults 857 s, and the whole `.ci/run` took
74 minutes, while up to four other runs shared the machine for its first 32 minutes. A second
clean-clone run, of commit 61751fc with nothing else on the machine, gave the same figures in 63
minutes (specification check 2,932 s, planted faults 788 s).

The power stage is drawn (`layout/power_stage.py`, `make layout`). It is clean in the kit's
KLayout deck, matches its schematic in LVS, and meets its own row, the PDRV drive lag, on its
extracted netlist at every corner in the same CI run, so `signoff run signoff/power_stage.toml`
ends SIGNOFF PASS. Magic's full rules still report MIM.e on every cap_cmim unit, as they do on a
bare cmim PCell of the kit. The whole pump is not yet judged on the drawn stage. On the
extraction at 20 MHz, efficiency at ff_hot is 44.03 % against 45 %, and a trial cut with level
shifter keepers and linear mode at 10 MHz met efficiency (48.34 % at ff_hot) but not every row
that the schematic meets, as the design notes (Power stage on the extraction) and
`signoff/pending` (power_stage_layout) explain. Until then the power stage's wire-load estimates
sit in `circuit/emrip.spice`.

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
extraction, and reruns the function testbench at tt on the extracted power stage. `make
held-guess` settles the held pump at every corner and rewrites the loop testbench's seed, which a
circuit change that moves the held state needs. `make loop` runs the held-phase loop testbench at tt, `make loop-running` injects into the running
pump at 0.5, 1 and 2 MHz, `make ledger` measures each block's supply current and each VMAX group's at 0 and 100 µA (at ff_hot unless LEDGER_CORNER names another corner),
`make step-mismatch` runs the load step on the mismatch samples at ss_cold and ff_hot, `make
logic` runs the controller's testbenches and its reset test in Icarus, `make flow` takes the
controller through the stock OpenROAD flow and prints its routing violations and worst slacks at
the slow and fast corners, `make model` characterises the blocks at tt, runs the real-number model
on those figures and compares its VOUT at 100 µA with the transistors', and `make sim BENCH=step
CORNER=tt` runs any one testbench at one corner. `.ci/run` installs what CI
uses and calls `make test`.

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
| `doc/` | design notes and the design review |
