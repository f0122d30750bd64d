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

Every figure below is from the transistor schematic (no layout is extracted yet), simulated in
ngspice by `signoff run signoff/emrip.toml` on 2026-12-19 at tt (1.5 V, 27 °C) unless a corner is
named. The limits are the specification's. The run ends SIGNOFF OPEN, with every row that is not
met in `signoff/pending`. The pump does not yet regulate at ss_cold, whose runs stop or lose
regulation after enable.

| Row | Limit | Figure | Met |
|---|---|---|---|
| function_typ (steady plateaus in their own mode, tt) | 2 | 2 (10 µA: 2.2134 V, skip; 100 µA: 2.1916 V, linear) | yes |
| function (every corner) | 2 | 2 at tt, 1 at ff_hot, ss_cold stops | no |
| function_mismatch (10 samples) | 2 | 2 of 10 samples | no |
| vout, 0 to 100 µA | 2.134 to 2.266 V | 2.193 to 2.218 V at tt where steady | no |
| ripple at 100 µA | 15 mV | 5.6 mV at tt | no (ff_hot and ss_cold) |
| no-load current (tt) | 40 µA | 36.4 µA over whole skip periods | yes |
| efficiency at 100 µA | 45 % | 50.3 %, 47.2 % at ff_hot | no (ss_cold) |
| load step, 10 to 100 µA | 80 mV | 41.8 mV, 51.8 mV at ff_hot | no (ss_cold) |
| phase margin at 100 µA | 50° | 58.7° (65.1° duty-scaled) | no (ss_cold, ff_hot) |
| start-up at 50 µA | 10 µs | 7.17 µs, 5.93 µs at ff_hot | no (ss_cold) |

The load-step, start-up and enable figures are read against windows that the tt waveforms show
are not yet steady, as the design notes explain, so they stay pending as well. The running pump's
loop gain, measured by transient injection at 0.5, 1 and 2 MHz (`make
loop-running`), agrees with the duty-scaled held-phase loop within 0.5 dB and 4.7°. The MIM area
of the IP is 99,836 µm² in nine cap_cmim instances, under the 100,000 µm² share of the kit's rule
MIM.gR, as `tests/test_mim_area.py` computes from `circuit/`. The block testbenches and their
own rows are in `signoff/emrip.toml`, and doc/design_notes.md gives the figures behind each
entry.

## Setup

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its OSDI models, Verilator, Python 3
with numpy and pytest, and `signoff`, the project's sign-off command (`signoff help`). Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

Two commands set everything up:

| Command | What it does |
|---|---|
| `make typ` | builds the controller's co-simulation library and runs the function testbench at tt (1.5 V, 27 °C), printing VOUT, ripple and the active mode of each load plateau |
| `make test` | builds everything from source, runs the pytest suite, runs `signoff run` whole on `signoff/emrip.toml` and `signoff/power_stage.toml`, and prints `signoff/pending` |

`make loop` runs the held-phase loop testbench at tt, `make loop-running` injects into the running
pump at 0.5, 1 and 2 MHz, `make ledger` measures each block's supply current at 0 and 100 µA,
`make step-mismatch` runs the load step on the mismatch samples at ss_cold and ff_hot, and
`make sim BENCH=step CORNER=tt` runs any one testbench at one corner. `.ci/run` installs what CI
uses and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, and `emrip.spice`, the top level with the controller's co-simulation |
| `rtl/emrip_controller.sv` | the controller, with a wrapper that packs its pins into the two vectors that d_cosim passes |
| `benches/` | ngspice testbenches and their Python post scripts |
| `signoff/` | the sign-off configurations (the whole pump as models, the power stage as a drawn block), the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and of the MIM area |
| `doc/` | design notes and the design review |
