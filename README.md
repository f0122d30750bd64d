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
ngspice by `signoff run signoff/emrip.toml` on a clean clone on 2026-12-19 at tt (1.5 V, 27 °C) unless a corner is
named. The limits are the specification's. Only function_typ is met, so the run ends SIGNOFF OPEN
with every other row in `signoff/pending`.

| Row | Limit | Figure | Met |
|---|---|---|---|
| function_typ (plateaus in their own mode, tt) | 2 | 2 (10 µA: 2.157 V, skip; 100 µA: 2.185 V, linear) | yes |
| function (every corner) | 2 | 2 at tt and ss_cold; the ff_hot run stops with a time-step error | no |
| vout, 0 to 100 µA | 2.134 to 2.266 V | 2.134 to 2.189 V | no (ss_cold runs stop) |
| ripple at 100 µA | 15 mV | 214 mV | no |
| no-load current | 40 µA | 60.0 µA | no |
| efficiency at 100 µA | 45 % | 49.4 %, 43.8 % at ff_hot | no |
| load step, 10 to 100 µA | 80 mV | 99.3 mV rising, 56.0 mV falling, 217 mV at ss_cold | no |
| phase margin at 100 µA | 50° | 25.4° (37.0° duty-scaled), crossover 1.06 MHz | no |
| start-up at 50 µA | 10 µs | does not start from 0 V | no |

The divider taps are flat to 5 MHz within 0.19 dB and 1.1° at tt and 0.62 dB and 2.2° at ff_hot,
with both input stages attached (loop testbench). The held-phase loop has 54.8 dB of DC gain and
sits at EAOUT = 0.793 V and I_SUM = 0.274 µA at tt. The MIM area of the IP is 95,737 µm² in eight cap_cmim instances, under the 100,000 µm²
share of the kit's rule MIM.gR, as `tests/test_mim_area.py` computes from `circuit/`.

## Setup

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its OSDI models, Verilator, Python 3
with numpy and pytest, and `signoff`, the project's sign-off command (`signoff help`). Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

Two commands set everything up:

| Command | What it does |
|---|---|
| `make typ` | builds the controller's co-simulation library and runs the function testbench at tt (1.5 V, 27 °C), printing VOUT, ripple and the active mode of each load plateau |
| `make test` | builds everything from source, runs the pytest suite, runs `signoff run signoff/emrip.toml` whole and prints `signoff/pending` |

`make loop` runs the loop-gain testbench at tt, and `make sim BENCH=step CORNER=tt` runs any one
testbench at one corner. `.ci/run` installs what CI uses and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, and `emrip.spice`, the top level with the controller's co-simulation |
| `rtl/emrip_controller.sv` | the controller, with a wrapper that packs its pins into the two vectors that d_cosim passes |
| `benches/` | ngspice testbenches and their Python post scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and of the MIM area |
| `doc/` | design notes and the design review |
