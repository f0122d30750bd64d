Design review
=============

The plan was reviewed against the specification before the first schematic, by reviewers who
worked concrete cases through it by hand arithmetic. Every finding below was taken into the plan.
The last column names the test or run that covers it now; the rows of ``signoff/pending`` say
which of those runs still miss their limit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 600 pF of cap_cmim is about 430,000 µm², beyond the kit's recommended per-chip rule
       MIM.gR (174,800 µm²). Under that rule C_OUT would shrink to 150 pF, and ripple and the
       load step would fail.
     - serious
     - MIM below 100,000 µm² in the IP, every unit below 5,625 µm² (MIM.g). C_FLY is 80 pF of
       cap_cmim, C_OUT 60 pF of cap_cmim plus about 540 pF of hv NMOS gate capacitance.
     - ``tests/test_mim_area.py`` sums the cap_cmim area of ``circuit/*.spice``. The drawn power
       stage's DRC follows with the layout.
   * - R2
     - With NDRV = I_SUM·R_N the whole load range sits in the top 14 % of I_SUM, so mirror
       mismatch puts the skip floor above the falling threshold. After a 100 to 10 µA edge the
       pump stays linear and VOUT climbs to about 2.9 V.
     - serious
     - Drive referred to a replica threshold, so I_SUM sets the overdrive. Thresholds and floor
       are ratios of one I_REF2 mirror bank, the floor at about 0.6 of the falling threshold,
       and the EAOUT clamp acts in skip mode only.
     - ``mode_window`` at tt (rows mode_window_floor_gap and mode_window_linear_gap), the
       falling edge of ``step`` (linear_after_fall), and the row function_mismatch.
   * - R3
     - The divider tap (1 to 2 MHz), a 1 MΩ R_P (1.3 MHz) and a 1 µA follower against its
       reservoir (0.4 MHz) all sit near a 1 MHz crossover, leaving 0 to 25° of phase margin.
     - serious
     - C_FF across the divider's top, four-fold I_SUM copies into R/4, followers at about
       10 µA in linear mode, and every pole at least five times the crossover.
     - ``loop`` at tt (row phase_margin), and ``loop`` printing the flatness of VOUT to VFB and
       VFB_SKIP to 5 MHz with both input stages attached.
   * - R4
     - A cross-coupled VMAX selector has V_SG = VOUT − VIN, about its threshold. VMAX sags
       about 0.6 V below VOUT, the S1 and S4 junctions conduct, and S1 leaks CT back to VIN.
     - serious
     - Two selector switches with rail-to-rail gates from a hysteretic VOUT-against-VIN
       comparator, a reservoir of at least 20 pF, S1's well on max(VIN, CT), and S4's
       on-window enclosing S3's.
     - vmax_margin_mv printed by ``regulation``, ``step`` and ``startup``.
   * - R5
     - S1's well on VMAX costs it 0.84 V of back-bias, so S1 grows to about 95 µm. Each pumped
       cycle then spends more charge than it delivers, and the no-load current reaches 32 to
       40 µA.
     - serious
     - S1's well on max(VIN, CT), a 4 MΩ divider with C_FF, and a charge ledger for each
       pumped cycle.
     - ``regulation`` at 0 µA printing iin_ua and skipped_pct (row noload_current).
   * - R6
     - Gate charge of S1 and S4 comes from VOUT at a cost of 2·VIN. With the follower bias of R3
       and the switching-node parasitics, the efficiency at 100 µA and 1.6 V is 43 to 48 %.
     - serious
     - S1's well switch, mode-switched follower and comparator bias, C_FLY at 80 pF, a 4 MΩ
       divider, and every charge from VOUT counted at 2·VIN. 10 MHz stays the fallback.
     - eff_pct of ``regulation`` at tt and at ff_hot (row efficiency).
   * - R7
     - At a 0.7 MHz crossover with ff_hot's 450 pF the droop is 38 mV, and with threshold
       spacing, finite gain and offsets the step reaches about 95 mV at 3σ.
     - serious
     - 3σ offsets of 1.0 mV at VFB, 16 mV between the thresholds, C_OUT of 600 pF and a
       crossover of at least 1.0 MHz on the running pump.
     - ``step`` at tt (row load_step).
   * - R8
     - With PH2 held at a 100 µA load S3 carries 102 µA instead of its running 204 µA, and an
       inductor resonant with C_FLY inside the sweep notches the gain.
     - moderate
     - S3 biased at its PH2 current, C_FLY held at its running average voltage behind an
       inductor resonant below the sweep, injection between VOUT and the divider, and pm_deg
       printed raw and scaled by the PH2 duty, the worse judged.
     - ``loop`` prints EAOUT for comparison with ``regulation`` at 100 µA. The transient
       injection on the running pump is not built yet and is listed as pending.
   * - R9
     - The skip-mode average sits 16 mV above the linear set point, so VOUT moves 0.7 % from 0
       to 100 µA, above the 0.5 % stretch.
     - moderate
     - None within the untrimmed budget. The stretch row stays printed and gates nothing.
     - Row load_regulation, once the model exists.
   * - R10
     - A self-biased reference with two V_GS in its loop needs about 1.9 V at ss_cold.
     - moderate
     - One V_GS in the loop, with a start-up.
     - ``startup``, which starts the reference from EN (row startup).

Review of the first transistor cut
----------------------------------

The first cut changed the plan in six places: the mode-window ratios, PH1 following EN, the skip
comparator biased in both modes, the amplifier's tail, the follower biases and the polarity of
the NDRV follower. A reviewer who was given only the specification, the plan and the list of
changes worked cases through them by hand arithmetic, with no simulation. The second transistor
cut answers C1, C2 and C4 in its blocks. A finding whose covering run still misses stays in
``signoff/pending`` under its own key.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At +20 % of I_REF2 the rising threshold (0.293 µA) leaves 100 µA only 9 % of margin
       (1.6σ of mirror mismatch), and at −20 % the falling threshold (0.174 µA) leaves 10 µA
       only 4 %. No ratio gives 3σ at both ends while I_REF2 carries a V_GS.
     - serious
     - I_REF2 is VREF across two rppd segments of the R_N/4 geometry. The floor and both
       thresholds are unit instances of one NMOS bank, sized for about 1.4 % σ per ratio, with
       the floor between the thresholds.
     - ``mode_window`` at every corner and on ten mismatch samples (rows mode_window_floor_gap,
       mode_window_linear_gap and their mismatch rows). The window in load terms still needs
       ``function`` and ``step`` on the new power stage.
   * - C2
     - With VMAX on VIN at 1.35 V, the NDRV follower's gate needs two V_GS plus I_SUM·R_N and a
       current source, so NDRV clips below V_GS,RN, S2 stays off and a cold start can lock.
     - serious
     - Both drive buffers run from VIN, and NDRV is forced to VIN (PDRV to VSS) while READY
       is high and the VMAX comparator selects VIN.
     - ``power_stage_startup`` from VOUT at 0 V at every corner (the power stage alone), then
       ``startup`` on the whole pump (row startup).
   * - C3
     - Between the floor capacity and the rising threshold (about 22 to 45 µA at tt) the linear
       loop runs on skip-mode follower biases, whose poles fall to 0.5 and 1.5 MHz.
     - moderate
     - Not made yet. Proposed: raise the follower biases whenever I_SUM is above I_SKIP.
     - ``regulation`` at 25 and 50 µA (rows vout and ripple). A loop run at 35 µA is not built.
   * - C4
     - At EN low the unpowered VMAX selector rests on VIN, so S4 and S1 drain a charged VOUT
       into VIN, and S4's well junction is forward biased. The testbenches meet the same fault
       at enable and hold VMAX for 2.5 µs.
     - moderate
     - An unbiased cross-coupled PMOS pair holds VMAX near max(VIN, VOUT). Both selector
       switches stay open until READY, and the controller holds PH2 low until READY.
     - ``power_stage_startup`` prints the time from ENA to READY and the VMAX margin, and
       ``enable`` runs EN low for 2 µs from a steady 2.2 V (row enable_drop).
   * - C5
     - The extra bias raises the no-load budget from 24 to about 32 µA, over the 28 µA target.
     - minor
     - Not made yet. Proposed: lower the skip-mode amplifier tail once the step allows it.
     - ``regulation`` at 0 µA (row noload_current).

Review of the first transistor cut and of the revised plan
----------------------------------------------------------

The first cut's netlists and its function run at tt were read and its waveform plotted (V1 to
V8), and the revised plan was worked through by hand arithmetic (W1 to W8). Two further cases
came from a second reading of the plan and the specification (S1 and S2). The second transistor
cut takes each of them into its blocks and testbenches. Where the covering run still misses, the
row stays in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The function run counted a 10 µA window that held 0.3 µs of silence and then every cycle
       pumped, with VOUT still moving, as a good skip plateau.
     - serious
     - A plateau counts only in steady state. A linear plateau's halves, fitted line and
       quarter averages must agree within 4 mV. A skip plateau must hold at least two bursts
       that start in its window, at VOUT levels within 4 mV of each other, and its VOUT is
       averaged over whole burst periods. The 10 µA plateau lasts 6 µs so that its window can
       hold two bursts.
     - ``function`` (rows function_typ, function, function_mismatch), and
       ``tests/test_function_post.py`` with a ramping, an all-pumped, a silence-then-pumped and
       a ringing record, each of which must fail.
   * - V2
     - Skip mode started to pump only near 2.16 V against V_SKIP = 2.208 V.
     - serious
     - The skip comparator was not at fault: the input pairs' channel charge lifted the shared
       tap by 66 mV as their tails came up, and by 15 to 38 mV when the amplifier's tail
       switched with the mode. The amplifier now runs a constant bias, the comparator stays
       biased, and the testbenches hold the tap with VOUT until the bias has settled.
     - ``skip_comparator`` (rows skip_threshold, skip_threshold_mismatch, skip_delay) and
       ``function``.
   * - V3
     - With every cycle pumping at the floor, VOUT still fell at 10 µA, because the floor sat
       below the falling threshold.
     - serious
     - The floor lies between the thresholds, as a current limit on each V-I stage.
     - ``mode_window`` (rows mode_window_floor_gap, mode_window_linear_gap), ``function``.
   * - V4
     - Mode-window ratio devices of 10 to 50 nA in weak inversion, and copies written with m
       that share one mismatch draw.
     - serious
     - Unit instances of one NMOS bank in strong inversion, each written on its own line.
     - ``mode_window`` on ten samples (rows mode_window_floor_gap_mismatch,
       mode_window_linear_gap_mismatch), ``function_mismatch``.
   * - V5
     - The pump did not start from 0 V with S2's drive under VMAX, and the ideal bench load
       drove VOUT to −0.46 V.
     - serious
     - Drive buffers on VIN with full drive forced while VMAX sits on VIN, and a transistor
       sink in the startup testbench.
     - ``power_stage_startup`` and ``startup`` (row startup).
   * - V6
     - Five poles at five times the crossover cost 57°, and the first cut kept 25°.
     - serious
     - A total lag budget at the held-phase crossover. The loop testbench prints each stage's
       lag at its crossover.
     - ``loop`` (row phase_margin, lag_*_deg figures), ``ota`` (row eaout_lag),
       ``power_stage_lag`` (row pdrv_lag of the power stage's own configuration).
   * - V7
     - The mode-window testbench printed no figure.
     - moderate
     - The V-I converter and the mode comparator alone, with EAOUT ramped slowly through
       100 kΩ each way and the floor read in skip mode.
     - ``mode_window``.
   * - V8
     - 60 µA at no load with 94 % of cycles pumped.
     - moderate
     - The floor moved up, and a supply ledger was built.
     - ``regulation`` at 0 µA (row noload_current) and ``make ledger``.
   * - W1
     - Matched ratio devices on the summing nodes put poles near 0.9 MHz into the loop.
     - serious
     - A small fast drive path and a separate matched mode path.
     - ``loop`` (lag_vi_deg), ``mode_window`` on the samples.
   * - W2
     - The OTA's mirror node had no line in the lag budget, about 12° at 1 MHz.
     - serious
     - About 6 µA a side, constant in both modes; the offset is 1.9 mV at 3σ.
     - ``ota`` (rows eaout_lag, ota_offset_mismatch), ``loop``.
   * - W3
     - One-way followers returned the switches' gate charge only through their bias.
     - serious
     - Push-pull buffers for NDRV and PDRV, with mode-switched bias.
     - ``power_stage_lag``, ``function`` at 10 µA.
   * - W4
     - 600 pF at a 0.5 MHz running crossover gave about 83 mV of load step.
     - serious
     - C_OUT of about 830 pF (60 pF of MIM and hv NMOS gate capacitance).
     - ``step`` (row load_step), ``make step-mismatch``.
   * - W5
     - S2 and S3 could not both stay saturated at 100 µA and 1.35 V.
     - moderate
     - Both switches doubled. At ss_cold they still need 0.36 V against 0.29 V, and keep 0.87
       and 0.81 of their saturated gain.
     - ``loop`` and ``regulation`` at ss_cold.
   * - W6
     - VMAX could sag 0.45 V in the first microsecond after a restart at 1.6 V.
     - moderate
     - The passive VMAX pair, selector switches held open until READY, and the controller
       waiting for READY before PH2.
     - ``enable`` (rows enable_drop, vmax_margin_mv at every corner).
   * - W7
     - Steady plateaus broke the run-time cap.
     - moderate
     - Initial conditions on VOUT, VMAX, EAOUT, the C_FLY plates and the divider tap. The
       function run still takes about 12.5 µs of simulated time.
     - The CPU table in the design notes.
   * - W8
     - The efficiency ledger did not match the first cut and had no VLOGIC line.
     - moderate
     - A per-block ledger from VIN and VLOGIC at 0 and 100 µA.
     - ``make ledger``, ``regulation`` (row efficiency).
   * - S1
     - With I_SKIP at 0.6 of the falling threshold, the floor carried about 11 µA at a 30 µA
       boundary, so 10 µA could run every cycle in skip mode and still pass the function check.
     - serious
     - The floor lies above the falling threshold, and a skip plateau must show bursts that
       start and stop in its window.
     - ``mode_window``, ``function``.
   * - S2
     - Blocks that each met a pole at five times the crossover left about 19° of margin.
     - serious
     - The same total lag budget as V6.
     - ``loop`` (row phase_margin and the per-stage lags).

Review of the second transistor cut
-----------------------------------

A fresh reviewer read only the specification and the plan with a list of the second cut's
changes, and worked cases by hand arithmetic (no simulation). Its ten findings are below, each
with what the schematic runs at tt showed where one was made. A finding that is not fixed stands
in ``signoff/pending`` under its key.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The doubled S2 and S3 could leave 70 and 100 µA in skip mode, because the thresholds are
       fixed overdrives above the replica.
     - serious
     - Wrong for this cut. The power stage testbench on the doubled switches needs 0.310 µA of
       I_SUM for 100 µA at tt, above the 0.251 µA rising threshold, and ``function`` runs
       100 µA in linear mode. The loop testbench still holds LINEAR_V, because with PH2 held
       the floor can carry the load, which the running pump never asks of it.
     - ``power_stage``, ``function``, ``regulation`` at 100 µA (linear = 1).
   * - X2
     - I_SUM is about a quarter of I_REST + I_SKIP − I_EA, so a mismatch between the drive and
       mode paths' V-I devices moves the mode path's reading by several times as much, and
       ``mode_window`` reads the mode path alone.
     - serious
     - Open. Proposed: feed the mode comparator and the clamp from a fifth copy of the drive
       path's own summing mirror.
     - ``function_mismatch`` and ``mode_window`` on the samples (review_x2 in the pending list).
   * - X3
     - The load step pays for a clamp 3 u beyond the floor, the skip comparator's and the
       synchroniser's latency, and a 16 mV set-point gap that the amplifier's 1.9 mV offset
       now needs to be about 20 mV.
     - serious
     - The clamp now sits 1 u beyond the floor, which cut the rising step at tt from 46.5 to
       35.5 mV. The latency and the offset are open.
     - ``step`` (row load_step), ``make step-mismatch`` (review_x3).
   * - X4
     - The R_C·C_C zero and EAOUT's pole cannot fit 9° with 6.7 pF of C_C and about 0.2 pF on
       EAOUT.
     - serious
     - Open. Proposed: move C_OUT's MIM into MOS capacitance and give C_C about 30 pF. Note
       that C_C is now 5.0 pF, because the R_C·C_C tail after a load step must be over within
       the function testbench's settling time, so a larger C_C needs a larger gm or a smaller
       R_C to keep that tail.
     - ``ota`` (row eaout_lag), ``loop`` (row phase_margin, 58.7° at tt).
   * - X5
     - The constant 12 µA amplifier, the 6.5 µA comparator and the clamp put the no-load
       current near its limit by arithmetic.
     - moderate
     - Near the limit as found: at no load the pump draws 36.4 µA from VIN at tt over whole
       skip periods, under the 40 µA limit and over the 28 µA target. The amplifier alone
       draws 13.0 µA. Open as C5.
     - ``regulation`` at 0 µA (row noload_current), ``make ledger``.
   * - X6
     - During start-up CT rises about 0.9 V above VMAX while VMAX sits on VIN, so S1 conducts
       back into VIN and S4's junction conducts into its well.
     - serious
     - Open. ``startup`` prints a VMAX margin of −376 mV at tt and −400 mV at ff_hot.
     - ``startup`` (vmax_margin_mv), review_x6.
   * - X7
     - S2 and S3 still need about 0.31 V of saturation voltage at ss_cold against 0.29 V.
     - moderate
     - Open, as W5.
     - ``loop`` and ``regulation`` at ss_cold.
   * - X8
     - The switches' gate charge sags NDRV and PDRV by 26 and 38 mV against 5 and 6 pF, and the
       skip-mode bias cannot restore them within a phase.
     - moderate
     - Measured, not changed. In a function run at tt with the drive rails saved, NDRV falls by
       34 mV and PDRV rises by 43 mV over the first three cycles of every burst, the buffers catch
       up by about the fifth cycle, and each later cycle dips 15 to 20 mV and recovers within it.
       The sag only lengthens the burst, and with the tracking floor the 10 µA plateau skips in
       bursts at every corner, so no change is made.
     - ``function`` at every corner (row function).
   * - X9
     - The bench holds hide the tap and VREF kicks at enable.
     - moderate
     - The tail mirrors now charge in about 1 µs, so the kick lasts about 0.6 µs at ss_cold (VREF
       up to 18 mV) and ends inside the testbench hold. No pre-bias is built, because a tail
       with no current cannot be held at its working level and a tail parked at VIN gives back
       more charge than it takes now.
     - ``startup``, ``enable`` (open with U9 under review_u9).
   * - X10
     - The longest runs break the 6-minute cap.
     - moderate
     - Open, reduced. The whole-pump testbenches let steps grow to 10 ns, and the no-load
       regulation run holds VOUT inside the skip band and ends at 26 µs instead of 40 µs. At tt
       this cuts the no-load run by 65 %, enable by 49 % and function, step and startup by 12 to
       20 %, and the spec check comes to about 29 minutes on eight cores. Function, step and
       startup still pump for 9 to 11 µs and stay near or over the cap in CI.
     - The CPU table in the design notes, from each deck's ``rusage`` lines.

Faults found at the corners and in the drawn power stage
--------------------------------------------------------

These came from the ss_cold, ff_hot and extracted runs of the second cut, read from their
waveforms. The fix of Y4 changes the plan's drive floor, and it was reviewed afresh with the
changes that came with it (below).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 35 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The skip comparator's tails took their bias through a transmission gate that neither
       device turns on near 0.65 V at ss_cold, so the comparator stayed unbiased for
       microseconds after enable.
     - serious
     - The gate is removed and the tails take their bias from the diode.
     - ``skip_comparator`` and ``bias`` at ss_cold.
   * - Y2
     - I_REF2 alone charged the NMOS threshold bank in 2.1 to 2.6 µs. Until then the thresholds
       were empty, the mode comparator read linear mode, and every ss_cold run from EN low
       stopped with "timestep too small" at 1.06 µs.
     - serious
     - A boost of about four times I_REF2 runs until a sense device carries half its share, and
       IREF_M is held low meanwhile so the comparator reads skip mode. The bank is up in 0.93 to
       1.02 µs.
     - ``bias`` (bank_startup_us), ``function`` at ss_cold.
   * - Y3
     - The cross-coupled level shifters on VMAX have no load on their inner nodes in the
       schematic. At a PH2 edge at ss_cold the released node is pushed 0.2 to 0.45 V below VSS,
       its drain junctions conduct at 0 °C, and the run stops with "timestep too small" (1.61 µs
       in ``step`` and ``enable``).
     - serious
     - Wire-load estimates of 10 fF on each shifter node and 4 fF on each series node, below
       the 11 to 20 fF and 4.6 to 6.0 fF that the drawn stage gives, now sit with the power
       stage's other estimates in the level above. With them the enable testbench at ss_cold
       runs through (2.88 mV drop). The function testbench at tt stopped at 2.69 µs once the
       estimates left the power stage, at 9.04 µs with them back in the level above, and ran
       through once the shifter nodes had theirs too.
     - ``step``, ``enable``, ``regulation`` at ss_cold (rows load_step, enable_drop, vout).
   * - Y4
     - The skip floor carries only about 10 µA at ss_cold, so the 10 µA plateau runs every cycle
       at the floor and never skips.
     - serious
     - The drive path's floor now adds 0.36 of the bias core's VGS/R current less about 5 u of
       I_REF2, which gives 7.2, 6.8 and 6.3 u at ss_cold, tt and ff_hot while the mode path
       keeps 6 u. A plain 7 u floor skipped at ss_cold but held 100 µA in skip mode at ff_hot.
       The 100 µA drift that the stronger floor had raised came from a kick at the rising mode
       change and the R_C·C_C tail, cured by steering the floor current and by a C_C of 5.0 pF.
     - ``function`` at every corner (row function).
   * - Y5
     - The held-phase loop testbench has no DC solution at ss_cold and ff_hot (and at tt once the
       control blocks changed). ngspice then takes the end of its 2 ns transient fallback as the
       operating point, and the AC sweep described a pump at VOUT 0.87 to 1.05 V.
     - serious
     - The held pump is settled from EN low by the held_settle testbench at each corner, and
       ``make held-guess`` writes its end state as the seed of the loop testbench. The loop's
       post script refuses an operating point whose VFB is more than 2 mV from VREF.
     - ``loop`` at every corner (row phase_margin), tests/test_post.py.
   * - Y6
     - On the extracted power stage the 10 µA plateau at tt holds 2.206 V in skip mode but skips
       no cycle. The drawn stage gives 402 µA of full drive against 506 µA and needs 0.256 µA of
       I_SUM for 10 µA against 0.236 µA. The lumped CT, CB, gate and rail loads of the
       extraction added to the schematic do not reproduce it.
     - serious
     - Partly fixed. The VMAX-domain timing nets carried 427 fF, mostly wire length across the
       tall resistor and reservoir rows and complementary pairs on neighbouring tracks. The
       stacked drawing puts each shifter, buffer and driver in a short row over its switch and
       cuts them to 109 fF, and the stage then needs 0.220 µA of I_SUM for 10 µA. The extracted
       function run at tt still takes the power stage's inner wire-load estimates on top of the
       extraction, and with them 10 µA runs every cycle. Without them 10 µA skips in bursts and
       the 100 µA plateau drifts 4.2 mV against 4 mV. The whole pump's rows stay on the
       schematic.
     - ``make layout`` (the extracted rerun of ``function`` at tt), ``power_stage`` on the
       extracted stage, power_stage_layout.

Review of the tracking floor and the cascoded skip comparator
-------------------------------------------------------------

A fresh reviewer read only the specification, the plan, a description of five changes (the drive
floor that tracks the corner, the steered floor current, C_C of 5.0 pF, the parked clamp tail and
the cascoded skip comparator) and the circuit files, and worked cases by hand arithmetic with the
kit's mismatch and corner models (no simulation). Its six findings are below, with what the spec
run on the merged cut (``signoff run signoff/emrip.toml --only spec``, schematic) showed where it
bears on one. A finding that is not fixed stands in ``signoff/pending`` under its key.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 35 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - In skip mode the drive floor is open loop. XMsum_d against the four XMisum_p gives about
       23 % sigma on ISUM_P and about 30 % on ISUM_N at 0.24 µA, 55 to 70 mV sigma of switch
       overdrive, against the 32 mV that the tracking adds at ss_cold. About half the ss_cold
       samples would fall back to the old floor and about one ff_hot sample in nine would hold
       100 µA in skip mode.
     - serious
     - Open. The function testbench meets both plateaus on 4 of 10 samples at tt, 1 at ss_cold
       and 3 at ff_hot, the others running linear at 10 µA, short of bursts or in skip mode at
       100 µA. Larger or common-centroid copies of the summing diode are the next step.
     - ``function`` on the mismatch samples at ss_cold and ff_hot (1 and 3 of 10 pass), review_z1.
   * - Z2
     - C_C of 5.0 pF puts the zero near 243 kHz at tt and 300 kHz at ff_hot, where the plan's lag
       budget gives it 6°, and the reviewer's budget put the duty-scaled margin near 48° at
       ff_hot.
     - serious
     - The loop testbench measures 55.4° at tt, 57.0° at ss_cold and 55.3° at ff_hot, against
       50°, so the margin holds with 5° to spare. The zero's share is larger than the plan's,
       as eaout_lag shows (23.4 to 27.6° against 12°).
     - ``loop`` at every corner (row phase_margin), ``ota`` (row eaout_lag).
   * - Z3
     - The tracking current follows VGS/R, which rises when devices are slow or cold, and has no
       VIN term, while the three sign-off corners move process, temperature and VIN together.
       ff at 1.6 V and 0 °C gets about 6.7 u with more k' than ff_hot, and ss at 1.35 V and
       70 °C about 6.8 u with less k' than ss_cold.
     - moderate
     - Open. The specification's corners are the three of the lock, and the two crossed corners
       are not run.
     - ``function`` and ``regulation`` at the crossed corners as a make target, not built yet
       (review_z3).
   * - Z4
     - The drive floor must exceed the drive path's I_SUM at the falling threshold, and with the
       mode path's own fixed floor that 1 u gap has about 0.6 u sigma, so about one sample in
       twenty would leave linear mode with less drive than it needs and chatter between modes.
     - moderate
     - Open, with X2. The mode_window testbench reads only the mode path.
     - ``regulation`` at 25 and 50 µA on the mismatch samples, not run yet (review_z4).
   * - Z5
     - The skip comparator's larger loads lift NODE_A and NODE_B to about 0.43 V at ss_cold, which
       leaves its second-stage tail source about 0.1 V.
     - moderate
     - The skip_comparator testbench at ss_cold gives a trip mid-point of −0.03 mV and 73.5 ns,
       against 72.0 ns at tt, so the tail still works there. VIN − TAIL2 is not printed.
     - ``skip_comparator`` at ss_cold (rows skip_threshold, skip_delay).
   * - Z6
     - The clamp tail parked at VIN shares its charge with clamp_drain at a falling mode change,
       which can lift bank_gate by 10 to 20 mV through XMclamp_tail's overlap and move VFB_SKIP
       by a few mV as skip mode starts.
     - minor
     - Open. The ota testbench's tap kick rose from 0.73 to 0.87 mV to 1.15 to 1.56 mV with the
       park.
     - the falling edge of ``step`` at ff_hot with bank_gate saved, not run yet (review_z6).

Faults found while building the real-number model
-------------------------------------------------

These came from building the model bench (``benches/model.py``), its Icarus runs of the model
around the controller RTL, and its runs at tt, ss_cold and ff_hot on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The controller's flops reset only while EN is low at a clock edge or on a falling EN. In
       Icarus, with EN low from time zero and rising 20 ns later, before the first rising clock
       edge, every flop stayed unknown and PH1 and PH2 were X for the whole run. In silicon the
       same holds for EN tied high while VLOGIC comes up (the startup testbench's VIN ramp with
       EN already high): the flops power up in any state, so PH2 can toggle before READY.
       Verilator's co-simulation starts every flop at zero and hides this.
     - serious
     - Open. The model's testbench holds EN low over four clock edges. The controller needs a
       reset that does not depend on an EN edge, such as a power-on reset on VLOGIC.
     - The controller's reset test in Icarus (row logic_reset) releases EN after at least one
       clock edge with EN low, so it does not cover this case yet (review_m1).
   * - M2
     - The row model_match compares DC VOUT at 100 µA, which the loop sets from VREF, the divider
       and the amplifier's balance. Drive errors reach it only through the amplifier's gain
       (gm·Ro of about 540 at tt), so a 100 mV error in EAOUT moves the compared VOUT by about
       1.4 mV. A slip in R_P/4 or in a switch, which the model takes from its characterisation
       anyway, leaves the figure within 1 mV.
     - moderate
     - The model bench also prints EAOUT from the model and from the transistors
       (model_eaout_v, transistor_eaout_v), which reads the drive chain, and the planted fault
       is a divider slip, which the model takes as designed.
     - ``model`` at every corner (row model_match) and its planted fault fault_circuit_model.

Review of the third cut on the drawn power stage
------------------------------------------------

These findings of the review of the third cut concern the drawn power stage, efficiency and the
sign-off run time. The figures in the fix column are from ``signoff sim`` runs on the extracted
power stage, one run a corner, as the design notes give them under Power stage on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U2
     - 45.2 % at ff_hot on the schematic against 45 %, and 44.03 % on the extraction with the
       inner estimates removed. The VMAX domain takes 19.4 µA from VOUT at 100 µA.
     - serious
     - Fixed. The extracted ledger put 18.2 µA on VMAX at 20 MHz, more than twice what 46 %
       allows, so linear mode switches at 10 MHz and skip mode keeps 20 MHz. Efficiency at
       100 µA is 53.71, 60.58 and 48.40 % at tt, ss_cold and ff_hot.
     - row efficiency on the extraction at every corner, ``make ledger`` at ff_hot.
   * - U3
     - The power stage's layout key is empty, so every row is judged on the schematic.
     - serious
     - Fixed. The key names the GDS that ``make test`` draws, and only the stage's pin wiring is
       estimated. Every row that the schematic met is met on the extraction, except function at
       ss_cold, where the 10 µA plateau runs every cycle at the floor's drive (2.1993 V) because
       the drawn plates take more of the floor's charge per cycle than the estimates did.
     - every row in CI on the extraction; function at ss_cold stands in ``signoff/pending``.
   * - U4
     - The VMAX-domain shifter nodes swing 0.2 to 0.45 V below VSS as a released pull-down's gate
       falls, and the ss_cold and extracted ff_hot runs stopped there.
     - serious
     - Fixed. An NMOS keeper gated by the opposite node holds each released shifter node, and a
       cross-coupled lv NMOS pair holds the skip comparator's down-shifter latch. The
       largest junction forward bias on the extraction is 0.190, 0.202 and 0.224 V, and the
       extracted function run at tt reaches its end. The later stops at the S4 shifter's flip
       (function on mismatch samples 2, 3, 5 and 10, step and overload at tt, at one run or
       another) came from the solver, not from the nodes: at chgtol=1e-13 a step of 0.58 ns
       crossed the whole flip and the next one never converged. With chgtol at its default the CI
       run of commit b8b0f28 ran every whole-pump testbench to its end, and the shifter figures
       are 0.195 to 0.224 V, but that run's spec check took 6,008 s, so the sign-off keeps
       chgtol=1e-13 until the runs are shortened (T5).
     - row shifter_junction_bias of ``signoff/power_stage.toml`` (0.3 V) at every corner on the
       extraction.
   * - U7
     - With VOUT held far below V_LIN, EAOUT and the C_C node run to the bottom, and the pump
       stays at full drive until the amplifier has carried them back. The recovery overshot to
       2.47 V at tt, and after 1 mA for 1 µs the C_C node fell to 0.134 V while VOUT passed
       2.23 V still rising.
     - serious
     - Open at ff_hot. The C_C node is bounded where I_SUM is 75 to 80 % of full drive, while
       EAOUT stays free, so the pump keeps full drive through the overload. After 1 mA for
       1 µs the peak is 2.2599, 2.2125 and 2.2883 V at tt, ss_cold and ff_hot on the
       extraction. Bounded at 97 % of full drive it still reached 2.305 V at tt, because R_C
       alone must then carry EAOUT to the 50 µA level.
     - ``overload`` at every corner (row overload_recovery, 2.266 V).
   * - T3
     - S1 and S4 gates, the buffer nets and three shifter latches swung to 2.19 V at 20 MHz take
       about 16 µA from VMAX with no contention, so contention-free shifters alone reach about
       45.5 % on the schematic.
     - serious
     - Confirmed on the extraction (18.2 µA on VMAX at 20 MHz, of which the S1 and S4 drivers
       take 4.5 µA), and fixed with U2 by the 10 MHz linear mode.
     - ``make ledger`` at ff_hot, row efficiency.
   * - T5
     - The extracted sign-off run needs about 56 minutes on the earlier host, against the 60
       minutes budgeted.
     - moderate
     - Open. In the CI run of commit 9deced3 the extracted spec check took 3,724 s, 62 minutes
       against 60. The solver's looser absolute tolerances cut the error amplifier's testbench
       from about 4 to 1 minute a run, but startup_ramp, overload and the enable testbench's
       restart added about 50 CPU minutes, and the CI run of commit 35c9c88 took 4,130 s. The
       function runs on the ten samples take the largest share. The default chgtol, which ends
       the stops at the S4 shifter's flip, raised it to 6,008 s in the CI run of commit b8b0f28.
     - the CPU table of the design notes and the CI run's wall time (review_q2).

Review of the 10 MHz rate and the shifter keepers
-------------------------------------------------

Efficiency at ff_hot on the extracted power stage (44.03 % at 20 MHz) led to two circuit changes
that were tried on the extraction: the pump at 10 MHz, the controller dividing the 20 MHz bench
clock by two, and a cross-coupled hv NMOS keeper on each VMAX-domain level shifter. A fresh
reviewer read only the specification, the plan and a description of both changes with the first
extracted figure at 10 MHz (48.26 % at ff_hot and 100 µA, 9.9 mV pk-pk), and worked cases by hand
arithmetic, with no simulation. The keepers are in the circuit of record, and the controller
divides only in linear mode, because dividing in both modes moved the mode window (Q5). The
findings that stay open have their keys.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At 100 µA and ss_cold, C_FLY droops by about 137 mV in a 100 ns cycle (153 mV with the
       wcs MIM), and S1 and S4 carry about 240 µA in 46 ns, so S2 and S3 share about 197 mV
       against the 0.25 V sum of saturation voltages that the plan asks for. Their triode gain
       falls to about 0.45 to 0.53 of the saturated one, the running crossover to 0.69 to 0.82
       of its target, and the load step's total to 79 to 87 mV against 80 mV.
     - serious
     - Open. The floor keeps its 20 MHz drive, which cuts the deficit at the step. The
       extracted step at ss_cold gives 61.0 mV rising and 29.1 mV falling and the loop 57.1°,
       inside their limits, but no testbench prints S2's and S3's headroom yet.
     - ``step`` and ``loop`` at ss_cold, ``regulation`` at 100 µA printing S2's and S3's
       headroom (review_q1).
   * - Q2
     - 222 CPU minutes of schematic runs, 1.4 to 2 times as much extracted and 2.2 times as much
       on a slower host come to 684 to 977 CPU minutes, 85 to 122 minutes on eight cores
       before the build, DRC, LVS and extraction, against the 120 minutes at which CI stops.
     - serious
     - Open. The CPU time of each testbench is measured extracted on the host that runs CI
       before the extraction lands. On this host the extracted step took 315 to 352 s at
       10 MHz, the extracted regulation run at 100 µA 502 s at 20 MHz (about 1.45 times the
       schematic's cost per iteration), and the schematic function run 601 s at tt. The clean
       clone's CI run of the schematic took 74 minutes here.
     - The CPU table of the design notes and the CI run's own wall time (review_q2).
   * - Q3
     - With VMAX on VIN at 1.35 V and VLOGIC at 1.08 V, a keeper has at most about 0.6 V of
       overdrive (about 10 kΩ), and for a short part of the flip neither the keeper nor the
       latch PMOS drives the released node, so a 0.45 V kick shrinks only to 0.2 to 0.35 V
       against the 0.3 V rule.
     - moderate
     - Open. The shifter testbench holds VMAX on VOUT, and its start-up figure (0.382 V at tt,
       VIN over s1_well just after ENA) is printed only. Release each shifter input about 0.5 ns
       before the other pulls, or slow the pull-down's gate edge, if the VMAX = VIN run misses.
     - The power stage's junction-bias testbench on the extraction at VMAX = VIN, VLOGIC of
       1.08 and 1.32 V, ss_cold and ff_hot (review_q3).
   * - Q4
     - With keepers the released node flips only once the other output falls to about 1.05 to
       1.1 V instead of about 1.5 V, where the fully on latch PMOS carries about 1.25 times the
       current that the pull-down must sink with 0.3 to 0.38 V of overdrive at VLOGIC = 1.08 V.
     - minor
     - Open. A DC sweep of one latch at ss and 0 °C (not committed) put the flip at 0.76 V of
       gate drive at VMAX = 1.35 V and 0.91 V at 2.4 V, 0.17 V below VLOGIC = 1.08 V, so the
       pull-downs keep their size until the flip delay with mismatch is measured.
     - The junction-bias testbench printing each shifter's flip delay at ss_cold with
       mismatch (review_q4).
   * - Q5
     - At 10 MHz each cycle delivers about twice the charge, so I_SUM at 10, 70 and 100 µA falls
       by 6 to 9 %, and a rising threshold 10 % below I_SUM at 70 µA at 20 MHz is only about
       4 % below it.
     - minor
     - Confirmed worse than estimated: at 10 MHz in both modes the extracted 100 µA plateau of
       ``function`` stayed in skip mode at tt and ff_hot, and R_N/4 and R_P/4 cut to 0.9 or
       0.8 of 250 kΩ moved 100 µA to linear mode but left 10 µA pumping every cycle at ff_hot.
       Skip mode therefore keeps 20 MHz and only linear mode divides, which leaves the
       window in load terms as it was at 10 µA. It is not yet placed again at 70 and 100 µA
       for the 10 MHz linear mode.
     - ``mode_window``, ``function`` and ``regulation`` at 10 and 70 µA at every corner
       (review_q5).
   * - Q6
     - At ff_hot one full-drive cycle at 10 MHz moves about 68 mV on 840 pF (about 38 mV at
       20 MHz), so one late cycle at the start-up hand-over lands about 24 mV above the 2 %
       band.
     - minor
     - Open. Hand over at least one cycle's step below V_LIN, or taper full drive.
     - ``startup`` at ff_hot, peak VOUT and settling (review_q6).
   * - Q7
     - The plan's budget table, its controller section and its ripple, full-drive, latency and
       efficiency figures describe 20 MHz only.
     - minor
     - Open. Linear mode now switches at 10 MHz, and the controller's testbench and the model
       follow it, but the plan still describes 20 MHz only.
     - The controller's testbench and the model (review_q7).

Review of the 10 MHz linear mode as built
-----------------------------------------

A fresh reviewer read only the specification, the plan and a description of the built changes
(linear mode at 10 MHz with skip cycles at 20 MHz, the shifter keepers, the comparators' NMOS
pairs and the extracted figures of Power stage on the extraction in the design notes), and worked
cases by hand arithmetic, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At a load step from skip mode, the mode flag changes only at the second edge after the
       last skip cycle starts, no cycle starts there, and the first linear slot can come one
       edge later. VOUT then goes unfed for 125 to 175 ns instead of 50 ns, 9 to 15 mV more
       droop at 100 µA, and the extracted runs at each corner saw one slot phase only.
     - serious
     - Open. The extracted load step gives 51.4, 61.0 and 50.7 mV rising at tt, ss_cold and
       ff_hot against 80 mV. Start the first linear cycle at the edge where the flag changes,
       with the slot set there.
     - a logic testbench case with PUMP_REQ and LINEAR rising together at both slot phases,
       and ``step`` at ss_cold with the edge moved by 0, 50, 100 and 150 ns (review_k1).
   * - K2
     - At ss_cold the extracted 10 µA plateau runs every cycle at 2.1993 V, so the floor
       carries at most about 10.6 µA there with the divider, and each pumped cycle delivers
       only about 1.5 times what it takes back, against the plan's factor of 2. The plate
       parasitics explain about 0.39 pC of the 1.1 pC a cycle lost against the schematic.
     - serious
     - Open. Raise the floor's overdrive at ss with the mode-window gaps rechecked, move C_FLY
       off the MOS part of C_OUT (the 391 fF to VOUT), or cut the VMAX charge per cycle.
     - ``function`` at ss_cold (the row function in ``signoff/pending``), and ``regulation`` at
       0 and 10 µA on the mismatch samples printing the charge delivered and taken back per
       cycle (review_k2).
   * - K3
     - At 100 µA and ss_cold in linear mode, C_FLY droops by about 146 mV in a 100 ns cycle
       (162 mV with a MIM 10 % low) and S1 and S4 take about 76 mV each, which leaves S2 and S3
       about 180 mV against the plan's 233 mV and its 0.25 V for both saturation voltages.
       The loop testbench holds C_FLY at its average and overstates their gain.
     - moderate
     - Open with Q1. Widen S2 and S3 (their gate charge per second halves at 10 MHz), or budget
       the triode gain.
     - ``regulation`` at 100 µA at ss_cold printing the least V_DS − V_DSsat of S2 and S3, and
       ``loop`` with C_FLY held at its end-of-PH2 voltage (review_q1).
   * - K4
     - The running pump at 10 MHz adds T/2 = 50 ns of sampling delay, about 10.8° at 0.6 MHz,
       which the plan's lag budget has no line for. With the 55.3° of the held-phase testbench at
       ff_hot, the running margin comes to about 53.4° with C_C's zero at f_h/10 and 45.7° at
       f_h/5.
     - moderate
     - Open. Keep the zero at or below f_h/10 and add the sampling delay to the lag budget.
     - ``make loop-running`` at ff_hot and ss_cold on the 10 MHz controller, judged at the
       lower margin (review_k4).
   * - K5
     - The keepers cut a phase shifter's flip margin at VMAX = 2.4 V from 0.41 to 0.17 V
       against VLOGIC = 1.08 V, before the keeper's own 44 mV of 3σ mismatch, and VMAX near
       2.4 V occurs in overshoot. The shifter testbench holds VMAX on VOUT at 2.19 V and judges
       from the third cycle after READY, so it sees neither VMAX on VIN nor the first cycles.
     - minor
     - Open with Q3 and Q4. Lengthen the keepers so that the flip stays near 0.8 V, and confirm
       that they still hold the kick.
     - the shifter testbench from EN at VMAX = 1.35 and 2.4 V with mismatch, printing each
       shifter's delay and the dead time (review_q3, review_q4).
   * - K6
     - At a mode change the toggle equals both copies, so with the toggle high a mux between
       the copies ahead of one XOR had both inputs high, and an AND-OR mux can dip for a gate
       delay as its select moves, which pulses PH2.
     - minor
     - Fixed. The select follows the two XORs, whose outputs are both low at a mode change, in
       a module that synthesis keeps whole (rtl/emrip_phase_select.sv). The routed netlist
       holds one sg13g2_mux2_1 fed by two sg13g2_xor2_1.
     - the controller's testbench and reset test on the RTL and the routed netlist (zero
       delay); a gate-level run with SDF through both mode changes is not run (review_k6).

Review of the third cut's start and restart runs
------------------------------------------------

These findings of the review of the third cut concern starting, restarting and recovering. The
figures in the fix column are from ``signoff sim`` runs of the block testbenches on the schematic
and of the whole-pump testbenches on the extracted power stage, one run a corner, as the design
notes give them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U5
     - At tt VOUT reached 2.12 V at 4.2 µs, no cycle ran from 4.9 to 5.6 µs while VOUT fell to
       2.05 V, and VOUT crept to 2.19 V by 12 µs, so 6.87 µs was read on the creep. At ss_cold
       VOUT overshot past 2.25 V.
     - moderate
     - Fixed. The pause and the creep were the skip comparator's tap kick at enable (U9), which
       read VOUT high for microseconds, and the overshoot was the amplifier's wind-up (U7). With
       the comparator's gate switch and the C_C node bound the start settles within 2 % at 6.17,
       7.97 and 5.87 µs at tt, ss_cold and ff_hot with no overshoot, and with EN tied high while
       VIN ramps at 3.46, 5.76 and 1.97 µs after VIN is up. VOUT still dips by up to 60 mV at the
       hand-over (ff_hot) and creeps by about 50 mV as the C_C node leaves its bound.
     - row startup and row startup_vin_ramp at every corner on the extraction.
   * - U6
     - At 50 µA the pump stays in skip mode, runs every cycle and regulates on skip-mode buffer
       bias, and the skip rule rejected its window for having no burst.
     - moderate
     - Partly fixed. A window in which every cycle runs is judged by the linear steady rule,
       whatever the flag, with test records of a steady and of a drifting window. The linear
       bias in that band is not built (review_c3).
     - row vout at 25 and 50 µA at every corner, and the regulation and startup post tests.
   * - U8
     - After VOUT had stood about 130 mV above V_SKIP for about 2 µs (18 mV at the comparator),
       PUMP_REQ rose about 1 µs after VOUT fell back through V_SKIP, and VOUT reached 2.07 V at
       100 µA, below 2.134 V. The testbench's delay is for a 5 mV step only.
     - serious
     - The comparator alone recovers from 20 mV held for 3.5 µs in 85.8, 92.0 and 85.8 ns at tt, ss_cold
       and ff_hot, and none of its nodes sits far from its trip point, so no clamp was added.
       The 1 µs in the whole pump has another cause, which is not found yet.
     - row skip_recovery (100 ns) at every corner, and the whole pump's overshoot case, which
       is not run yet.
   * - U9
     - As the input pair's tail comes up at enable, its gate charge kicks VFB_SKIP, which settles
       through about 0.5 MΩ, and a kick of about 0.2 V held the pump off for microseconds. The
       whole pump's testbenches hide it by holding the taps until 2.5 µs.
     - serious
     - Partly fixed. The skip comparator holds its tap-side gate on VREF by a timer until the
       tails are up and then switches it to VFB_SKIP, so the tap moves by 1.48, 1.51 and 1.84 mV
       in the comparator's own testbench at tt, ss_cold and ff_hot (0.38 V before). In the whole
       pump the pair's charge now lifts VREF by about 38 mV behind the SoC's 10 kΩ, which lifts
       both taps by about 12 mV through the amplifier's pair, so the testbenches still hold the
       tap. The restart under 50 µA takes 1.06 µs to its first cycle at tt on the extraction,
       against 0.3 µs (0.56 µs with a READY timer five times shorter, which let the first
       cycles run before the drive had settled).
     - row skip_enable_kick (5 mV) at every corner, row enable_first_cycle, and review_u9 in
       ``signoff/pending``.
   * - U10
     - At ss_cold, with VIN ramped from 0 to 1.35 V in 10 µs, EN high and a 44 kΩ load, the
       core's mirror_gate sat within about 0.1 V of VIN and fell only by leakage. The core
       started about 19 µs after VIN was up, and no pump cycle ran until then. The kick ran from
       the ENA edge, which rose along with VIN while VIN was too low.
     - serious
     - Fixed. A copy of the core's current races a weak sink gated by EN, and the kick charges
       ref_drain while the sink wins. I_REF2 is within 2 % before VIN is up at every corner
       (ramp_startup_us of 0, against 3.39 µs at tt and 13.6 µs at ss_cold with the old kick),
       bias_startup_us is 0.575 to 0.733 µs, and the start-up draws 9.4 to 37.9 nA once the core
       runs.
     - row bias_ramp_startup of the bias testbench at every corner. The startup testbench has no
       VIN ramp yet.
