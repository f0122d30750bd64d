Design review
=============

The plan and each transistor cut were reviewed before the work that followed them, by reviewers
who had no part in them and who worked concrete cases through, mostly by hand arithmetic. The Y
and M entries were found in the runs themselves. Each entry gives the failing case, its severity,
the fix or the reason for none, and the run or test that covers it. Most open entries stand in
``signoff/pending``, under their own key (``review_x2`` for X2) or under the row that they miss.
In an entry marked "not built yet" the fix or its covering run does not exist yet. The entries
that judged the drive-rail decision are superseded by the static floor's plan, as the section on
commit 9818602 lists, and are off that list. Figures name their run, and "extracted" means the
drawn power stage's extraction. The design notes give the reasons behind each fix.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 600 pF of cap_cmim is about 430,000 µm², beyond the kit's per-chip rule MIM.gR
       (174,800 µm²). Under it C_OUT would be about 150 pF, and ripple and load step fail.
     - serious
     - Fixed. MIM under 100,000 µm² in the IP and every unit under 5,625 µm² (MIM.g). C_FLY is
       80 pF of cap_cmim, C_OUT about 60 pF of cap_cmim and 780 pF of MOS gate capacitance.
     - ``tests/test_mim_area.py`` (98,599 µm²), the drawn stage's DRC.
   * - R2
     - With NDRV = I_SUM·R_N the load range uses the top 14 % of I_SUM, so mismatch puts the floor
       above the falling threshold, and after a 100 to 10 µA edge VOUT climbs to about 2.9 V.
     - serious
     - Fixed. The drive is referred to a replica threshold, and the floor and both thresholds are
       ratios of one I_REF2 bank, with the floor between the thresholds (V3).
     - mode_window rows, the falling edge of ``step``, function_mismatch (open, U1).
   * - R3
     - The divider tap, a 1 MΩ R_P and a 1 µA follower put poles at 0.4 to 2 MHz, near a 1 MHz
       crossover, which leaves 0 to 25° of margin.
     - serious
     - Fixed. C_FF across the divider, four-fold copies into R/4, push-pull buffers and a total lag
       budget (V6). The margin is 55.85, 57.45 and 55.38° (``signoff sim``, extracted).
     - row phase_margin, rows fb_tap_flat and skip_tap_flat.
   * - R4
     - A cross-coupled VMAX selector works at zero overdrive, so VMAX sags about 0.6 V below VOUT,
       the S1 and S4 junctions conduct and S1 leaks CT back to VIN.
     - serious
     - Fixed. Two selector switches driven by a hysteretic VOUT-against-VIN comparator, a passive
       pair until it is up, S1's well on max(VIN, CT), and READY before the first PH2.
     - vmax_margin_mv of ``regulation``, ``step`` and ``startup``. CT above VMAX is X6 and F3.
   * - R5
     - S1's well on VMAX costs it 0.84 V of back-bias, each pumped cycle spends nearly what it
       delivers, and the no-load current reaches 32 to 40 µA.
     - serious
     - Fixed. S1's well on max(VIN, CT), a 4 MΩ divider and a charge ledger. No load draws
       37.35 µA at tt (CI run of commit e2f6309, extracted).
     - row noload_current, ``make ledger``.
   * - R6
     - The gate charge of S1 and S4 comes from VOUT at 2·VIN, and the efficiency at 100 µA and
       1.6 V comes to 43 to 48 %.
     - serious
     - Fixed with U2. Linear mode at 10 MHz gives 53.67, 60.56 and 48.77 % at tt, ss_cold and
       ff_hot (CI run of commit e2f6309, extracted).
     - row efficiency, ``make ledger``.
   * - R7
     - At a 0.7 MHz crossover with ff_hot's 450 pF the droop is 38 mV, and the step reaches about
       95 mV at 3σ.
     - serious
     - Fixed. 16 mV between the set points and about 840 pF of C_OUT. The step is 52.3, 61.9 and
       50.2 mV at the default chgtol (CI run of commit b8b0f28, extracted).
     - row load_step, open because the run at tt stops at chgtol=1e-13.
   * - R8
     - With PH2 held at 100 µA, S3 carries 102 µA instead of its running 204 µA, and an inductor
       resonant inside the sweep notches the gain.
     - moderate
     - Fixed. S3 at its PH2 current, C_FLY held behind an inductor resonant below the sweep,
       injection between VOUT and the divider, and pm_deg raw and duty-scaled.
     - ``loop``. ``make loop-running`` agreed within 0.5 dB and 4.7° at tt before C_C was cut to
       5.0 pF and is not rerun (K4).
   * - R9
     - The skip-mode average sits 16 mV above the linear set point, so VOUT moves 0.7 % from 0 to
       100 µA against the 0.5 % stretch.
     - moderate
     - None within the untrimmed budget. The model gives 1.01, 0.93 and 0.93 % (CI run of commit
       e2f6309).
     - row load_regulation, printed only.
   * - R10
     - A self-biased reference with two V_GS in its loop needs about 1.9 V at ss_cold.
     - moderate
     - Fixed. One V_GS in the loop, with a start-up.
     - rows bias_startup and startup.

Review of the first transistor cut
----------------------------------

C1 to C5 came from a review of the first cut's changes to the plan, and V1 to V8 from its netlists
and its function run at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At +20 % of I_REF2 the rising threshold leaves 100 µA only 9 % of margin, and at −20 % the
       falling one leaves 10 µA 4 %, while I_REF2 carries a V_GS.
     - serious
     - Fixed. I_REF2 is VREF across two rppd segments of the R/4 geometry, and the levels are
       units of one NMOS bank (about 1.4 % σ a ratio).
     - mode_window rows at every corner and on ten samples.
   * - C2
     - With VMAX on VIN at 1.35 V the NDRV follower clips below V_GS,RN, so S2 stays off and a cold
       start can lock.
     - serious
     - Fixed. Both buffers run from VIN, and NDRV is forced to VIN (PDRV to VSS) while VMAX sits
       on VIN.
     - ``power_stage_startup``, row startup.
   * - C3
     - Between the floor's capacity and the rising threshold the linear loop runs on skip-mode
       buffer bias, whose poles fall to 0.5 and 1.5 MHz.
     - moderate
     - Open. Raise the buffers' bias whenever I_SUM is above I_SKIP. 50 µA at ff_hot drifted
       4.4 mV (CI run of commit 35c9c88, extracted).
     - row vout at 25 and 50 µA. A loop run at 35 µA is not built (review_c3).
   * - C4
     - At EN low the unpowered selector rests on VIN, so S4 and S1 drain VOUT into VIN.
     - moderate
     - Fixed. A passive pair holds VMAX near max(VIN, VOUT), and the selector and PH2 wait for
       READY. VOUT loses 2.97, 2.88 and 3.19 mV in 2 µs (CI run of commit e2f6309, extracted).
     - row enable_drop.
   * - C5
     - The extra bias raises the no-load budget from 24 to about 32 µA, over the 28 µA target.
     - minor
     - Open. 37.35 µA at tt (CI run of commit e2f6309, extracted), the amplifier about 13 µA of it.
     - row noload_current, ``make ledger`` (review_c5).
   * - V1
     - A 10 µA window of silence and then every cycle pumped counted as a skip plateau.
     - serious
     - Fixed. A plateau counts only in steady state, and a skip plateau needs two bursts within
       4 mV averaged over whole periods.
     - ``function``, ``tests/test_function_post.py`` with records that must fail.
   * - V2
     - Skip mode pumped only near 2.16 V against V_SKIP = 2.208 V.
     - serious
     - Fixed. The input pairs' tails kicked the shared tap as they came up. The amplifier's tail is
       constant and the comparator stays biased. The kick at enable is U9.
     - rows skip_threshold and function.
   * - V3
     - Every cycle pumped at the floor and VOUT still fell at 10 µA, because the floor sat below
       the falling threshold.
     - serious
     - Fixed on the schematic. The floor lies between the thresholds and tracks the corner. On the
       extraction ss_cold misses (K2).
     - mode_window rows, row function.
   * - V4
     - Ratio devices of 10 to 50 nA in weak inversion, and copies written with m share one draw.
     - serious
     - Fixed for the bank, whose units are separate strong-inversion instances. The drive path's
       copies are U1.
     - mode_window mismatch rows (15.7 and 14.5 % at worst), function_mismatch (open).
   * - V5
     - The pump did not start from 0 V, and the ideal bench load drove VOUT to −0.46 V.
     - serious
     - Fixed. Full drive while VMAX sits on VIN, and a transistor sink in the testbench.
     - row startup (6.27, 7.97 and 5.87 µs, CI run of commit e2f6309, extracted).
   * - V6
     - Five poles at five times the crossover cost 57°, and the first cut kept 25°.
     - serious
     - Fixed. A total lag budget at the held-phase crossover, and the loop testbench prints each
       stage's lag.
     - row phase_margin, row eaout_lag (open, X4), row pdrv_lag of the power stage.
   * - V7
     - The mode_window testbench printed no figure.
     - moderate
     - Fixed. The V-I converter and the mode comparator alone, with EAOUT ramped slowly each way.
     - mode_window rows.
   * - V8
     - 60 µA at no load with 94 % of cycles pumped.
     - moderate
     - Fixed. The floor moved up and a ledger is kept. 37.35 µA at tt (C5).
     - row noload_current, ``make ledger``.

Review of the revised plan
--------------------------

W1 to W8 came from a review of the revised plan with the first cut's figures, and S1 and S2 from a
second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Matched ratio devices on the summing nodes put poles near 0.9 MHz into the loop.
     - serious
     - Fixed. A small fast drive path and a separate matched mode path. Their disagreement is X2.
     - row phase_margin, mode_window on the samples.
   * - W2
     - The OTA's mirror node had no line in the lag budget, about 12° at 1 MHz.
     - serious
     - Fixed in the budget. 6 µA a side, constant. The offset is 1.9 mV at 3σ (open).
     - rows eaout_lag and ota_offset_mismatch, ``loop``.
   * - W3
     - One-way followers returned the switches' gate charge only through their bias.
     - serious
     - Fixed. Push-pull buffers for NDRV and PDRV.
     - row pdrv_lag of the power stage, ``function`` at 10 µA.
   * - W4
     - 600 pF at a 0.5 MHz running crossover gave about 83 mV of load step.
     - serious
     - Fixed. About 840 pF of C_OUT.
     - row load_step, ``make step-mismatch``.
   * - W5
     - S2 and S3 could not both stay saturated at 100 µA and 1.35 V.
     - moderate
     - Open with X7. Both switches doubled, and at ss_cold they keep 0.87 and 0.81 of their
       saturated gain.
     - ``loop`` and ``regulation`` at ss_cold (review_x7).
   * - W6
     - VMAX could sag 0.45 V in the first microsecond after a restart at 1.6 V.
     - moderate
     - Fixed. The passive pair, and READY before the first PH2.
     - ``enable`` (vmax_margin_mv), row enable_drop.
   * - W7
     - Steady plateaus broke the run-time cap.
     - moderate
     - Fixed with T5 and Q2. The longest run took 10.7 minutes in the CI run of commit 4d86a12.
     - the CPU table of the design notes.
   * - W8
     - The efficiency ledger did not match the first cut and had no VLOGIC line.
     - moderate
     - Fixed. A ledger from VIN and VLOGIC by block and by VMAX group.
     - ``make ledger``, row efficiency.
   * - S1
     - With I_SKIP at 0.6 of the falling threshold, 10 µA could pump every cycle in skip mode and
       still pass the function check.
     - serious
     - Fixed. The floor lies above the falling threshold, and a skip plateau must show bursts.
     - mode_window rows, row function.
   * - S2
     - Blocks that each met a pole at five times the crossover left about 19° of margin.
     - serious
     - Fixed with V6.
     - row phase_margin and the per-stage lags.

Review of the second transistor cut
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The doubled S2 and S3 could leave 70 and 100 µA in skip mode, because the thresholds are
       fixed overdrives above the replica.
     - serious
     - None needed. The power stage testbench on the stacked drawing's extraction needs 0.322 µA
       of I_SUM for 100 µA at tt, above the 0.251 µA rising threshold, and 100 µA runs linear.
     - ``power_stage``, row function.
   * - X2
     - A mismatch between the drive and mode paths' V-I devices moves the mode path's I_SUM
       several times as much, and mode_window reads the mode path alone.
     - serious
     - Open. The plan now senses the drive rails instead (F1, F7), which is not built yet.
     - function_mismatch, mode_window on the samples (review_x2).
   * - X3
     - The load step pays for a clamp 3 u beyond the floor, the comparator's and synchroniser's
       latency, and a 16 mV set-point gap that the amplifier's offset needs to be about 20 mV.
     - serious
     - Open. The clamp sits 1 u beyond the floor. The latency and the gap are not changed.
     - row load_step, ``make step-mismatch`` (review_x3).
   * - X4
     - The R_C·C_C zero and EAOUT's pole cannot fit their lag line with the C_C that the MIM
       leaves and about 0.15 pF on EAOUT.
     - serious
     - Open. EAOUT lags 24.9, 23.3 and 27.5° against 12° (CI run of commit e2f6309, schematic).
       C_C is 5.0 pF so that the R_C·C_C tail settles within the function testbench.
     - row eaout_lag, row phase_margin (review_x4).
   * - X5
     - The constant 12 µA amplifier, the 6.5 µA comparator and the clamp put the no-load current
       near its limit.
     - moderate
     - Open as C5. 37.35 µA against 40 µA.
     - row noload_current, ``make ledger``.
   * - X6
     - During start-up CT rises about 0.9 V above VMAX while VMAX sits on VIN, so S1 conducts back
       into VIN and S4's junction into its well.
     - serious
     - Open. The margin was −376 mV at tt and −400 mV at ff_hot (schematic). F3 is the same fault
       after an overload.
     - ``startup`` (vmax_margin_mv), review_x6.
   * - X7
     - S2 and S3 need about 0.31 V of saturation voltage at ss_cold against 0.29 V.
     - moderate
     - Open, as W5.
     - ``loop`` and ``regulation`` at ss_cold (review_x7).
   * - X8
     - The gate charge sags NDRV and PDRV by 26 and 38 mV, which skip-mode bias cannot restore
       within a phase.
     - moderate
     - None. The sag lengthens a burst by a few cycles, and 10 µA skips in bursts at tt and
       ff_hot.
     - row function.
   * - X9
     - The testbench holds hide the tap and VREF kicks at enable.
     - moderate
     - Open with U9.
     - ``startup``, ``enable`` (review_u9).
   * - X10
     - The longest runs break the 6-minute cap.
     - moderate
     - Fixed against the plan's cap of about 20 minutes. The longest run took 10.7 minutes
       (function on sample 7, the CI run of commit 4d86a12).
     - the CPU table of the design notes.

Faults found at the corners and in the drawn power stage
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The skip comparator's tails took their bias through a transmission gate that is off near
       0.65 V at ss_cold.
     - serious
     - Fixed. The tails take their bias from the diode.
     - ``skip_comparator`` and ``bias`` at ss_cold.
   * - Y2
     - I_REF2 alone charged the NMOS bank in 2.1 to 2.6 µs, and the empty thresholds read linear
       mode.
     - serious
     - Fixed. A self-stopping boost charges the bank, and IREF_M is held low until it is up.
     - ``bias``, ``function`` at ss_cold.
   * - Y3
     - Released shifter nodes on VMAX are pushed 0.2 to 0.45 V below VSS at a PH2 edge, and the
       ss_cold runs stopped there.
     - serious
     - Fixed with U4 by keepers on the drawn stage.
     - row shifter_junction_bias of the power stage.
   * - Y4
     - The skip floor carries only about 10 µA at ss_cold, so 10 µA never skips.
     - serious
     - Fixed on the schematic by the floor that tracks the corner. Open on the extraction (K2).
     - row function at ss_cold.
   * - Y5
     - The held loop testbench has no DC solution, and the AC swept a transient fallback's state.
     - serious
     - Fixed. ``make held-guess`` seeds the point, and the post script refuses a VFB over 2 mV
       from VREF.
     - row phase_margin, ``tests/test_post.py``.
   * - Y6
     - On the extracted stage 10 µA skipped no cycle, because the drawn timing nets took the
       floor's charge and slowed the edges.
     - serious
     - Fixed. The stacked drawing cut the VMAX timing nets from 427 to 109 fF, and the inner
       estimates left the extracted runs. Function at tt meets both plateaus.
     - row function_typ (CI run of commit e2f6309, extracted).
   * - Y7
     - At chgtol=1e-13 one step crossed a whole VMAX shifter flip, and the next never converged.
       Function on samples 3, 5 and 10, step and overload at tt stopped (CI run of commit
       e2f6309, extracted).
     - serious
     - Fixed. A 2/1 µm lv MOS capacitor on each shifter input (XTC1 to XTC6), drawn beside
       its driver. Every sign-off run now reaches its end (CI run of commit 4d86a12, extracted).
     - every whole-pump run in CI, and ``make soak`` (62.5 µs, load ramped 0 to 100 µA and back),
       which reached its end at tt, ss_cold and ff_hot on the circuit of commit 089ac27
       (``signoff sim``, extracted).
   * - Y8
     - With Y7's cure, sample 5 stopped at 1.12 µs as one 2 ns step took the skip comparator's
       OUT_FULL from 1.36 to 0.94 V.
     - serious
     - Fixed. A 4/1 µm hv MOS capacitor on each input of the comparator's down-shifter. A
       capacitor on OUT_FULL instead stopped the comparator's own testbench at 49.35 µs.
     - function_mismatch and the skip_comparator rows at every corner and on the samples.

Review of the tracking floor and the cascoded skip comparator
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - In skip mode the drive floor is open loop, and the copies' 23 to 30 % σ exceeds what the
       tracking adds at ss_cold.
     - serious
     - Open. No extracted sample meets both plateaus (CI runs of commits e2f6309 and b8b0f28).
       The plan applies the floor at the drive rails (F1, F8), not built yet.
     - function_mismatch (review_z1).
   * - Z2
     - C_C of 5.0 pF puts the zero near 243 kHz at tt, and the budget put the duty-scaled margin
       near 48° at ff_hot.
     - serious
     - None needed. The margin is 55.85, 57.45 and 55.38° (``signoff sim``, extracted).
     - row phase_margin, row eaout_lag.
   * - Z3
     - The tracking has no VIN term, so ff at 1.6 V and 0 °C and ss at 1.35 V and 70 °C are not
       covered by the three corners.
     - moderate
     - Fixed. The drive-path floor is I_NARROW + I_PTAT − I_VIN, two Widlar stages fed from the
       bank and a share of (VIN − V_GS)/R that takes back the copies' supply gain. At ff with 1.6 V
       and 0 °C 100 µA runs in linear mode, and at ss with 1.35 V and 70 °C 10 µA skips. The 100 µA
       plateau after that skip-mode plateau still drifts at ss, −4.6 mV at 0 °C and −9.6 mV at
       70 °C (rows function and function_ss_hot). A first
       cut of a floor that follows temperature was taken back (commit 7ccdd8f, E1 to E4).
     - rows function_ff_cold, function_ss_hot, efficiency_ff_cold and efficiency_ss_hot.
   * - Z4
     - The drive floor's 1 u gap over the falling threshold has about 0.6 u σ, so about one sample
       in twenty would chatter between modes.
     - moderate
     - Open, with X2.
     - ``regulation`` at 25 and 50 µA on the samples, not run yet (review_z4).
   * - Z5
     - The comparator's loads leave its second-stage tail source about 0.1 V at ss_cold.
     - moderate
     - None needed. The delay at ss_cold is 74.0 ns against 72.0 ns at tt.
     - rows skip_threshold and skip_delay.
   * - Z6
     - The clamp tail parked at VIN can lift bank_gate by 10 to 20 mV at a falling mode change.
     - minor
     - Open. The ota testbench's tap kick is 1.15 to 1.56 mV with the park.
     - the falling edge of ``step`` with bank_gate saved, not run yet (review_z6).

Faults found while building the real-number model
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The controller's flops reset only with EN low at a clock edge or on a falling EN, so with
       EN rising before the first edge they stay unknown, and in silicon power up in any state.
     - serious
     - Open. The model's testbench holds EN low over four edges. A power-on reset on VLOGIC is
       not built.
     - row logic_reset, whose test does not cover this case yet (review_m1).
   * - M2
     - model_match compares DC VOUT, which the loop sets, so a 100 mV drive error moves it by
       about 1.4 mV.
     - moderate
     - The bench also prints EAOUT from both sides, and the planted fault is a divider slip.
     - row model_match, fault fault_circuit_model.

Review of the third transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - 4 of 10 samples at tt met both plateaus (third cut, schematic), because the drive copies
       carry about 23 % σ and the mode comparator reads another path.
     - serious
     - Open, not built yet. The copies stay small, and the floor and both thresholds act on the
       drive rails against matched references (F1, F7).
     - function_mismatch, ``make step-mismatch``, mode_window at the new sensing points.
   * - U2
     - 45.2 % at ff_hot on the schematic, 44.03 % on the extraction, with the VMAX domain taking
       19.4 µA from VOUT.
     - serious
     - Fixed. Linear mode switches at 10 MHz. 53.67, 60.56 and 48.77 % (CI run of commit e2f6309,
       extracted).
     - row efficiency, ``make ledger``.
   * - U3
     - The whole pump was judged on the schematic, and the extracted runs counted the inner wire
       loads twice.
     - serious
     - Fixed. Every whole-pump testbench runs on the extraction with only the pins' wiring
       estimated.
     - every row in CI.
   * - U4
     - Shifter nodes swing 0.2 to 0.45 V below VSS as a released pull-down's gate falls.
     - serious
     - Fixed. A keeper on each latch node, and an lv NMOS pair in the skip comparator's latch. The
       largest forward bias is 0.195, 0.206 and 0.224 V (``signoff sim``, extracted).
     - row shifter_junction_bias (0.3 V) of the power stage.
   * - U5
     - Start-up paused below its level at tt and overshot past 2.25 V at ss_cold.
     - moderate
     - Fixed. The pause was U9's kick and the overshoot U7's wind-up. 6.27, 7.97 and 5.87 µs (CI
       run of commit e2f6309, extracted).
     - rows startup and startup_vin_ramp.
   * - U6
     - At 50 µA the pump runs every cycle in skip mode on skip-mode bias, and the skip rule
       rejected its window.
     - moderate
     - Partly fixed. Such a window is judged by the linear rule. The linear bias is C3.
     - row vout at 25 and 50 µA (review_c3).
   * - U7
     - With VOUT held far below V_LIN the amplifier winds up, and the recovery overshot to 2.47 V.
     - serious
     - Open at ff_hot. The C_C node is bounded at 75 to 80 % of full drive. 2.2630, 2.2146 and
       2.2900 V (CI run of commit b8b0f28, extracted).
     - row overload_recovery (2.266 V).
   * - U8
     - After VOUT stood 130 mV above V_SKIP, PUMP_REQ came about 1 µs late and VOUT fell to 2.07 V
       at 100 µA.
     - serious
     - Open in the whole pump. The comparator alone recovers in 85.8, 92.0 and 85.8 ns, so the
       cause lies elsewhere and is not found.
     - row skip_recovery (100 ns). The whole pump's case is not built yet.
   * - U9
     - The input pair's tail kicks VFB_SKIP at enable, and the pump is held off for microseconds.
       The testbenches hide it by holding the taps.
     - serious
     - Open. The tap-side gate is held on VREF until the tails are up (kick 1.48 to 1.84 mV), but
       VREF rises about 38 mV and the taps about 12 mV. The first cycle comes 1.06 to 1.16 µs
       after EN (CI run of commit e2f6309, extracted).
     - rows skip_enable_kick and enable_first_cycle (review_u9).
   * - U10
     - With VIN ramped and EN high, the bias core started about 19 µs after VIN was up at
       ss_cold.
     - serious
     - Fixed. The start-up senses the core's own current. The pump settles 3.46, 5.76 and 1.89 µs
       after VIN is up (CI run of commit e2f6309, extracted).
     - rows bias_ramp_startup and startup_vin_ramp.

Review of the plan revised for the third cut
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The load grows about as I_SUM^6.7, so 10 to 70 µA spans only 1.34:1 of I_SUM, and 10 µA in
       linear mode needs more I_SUM than the falling threshold.
     - serious
     - Open, not built yet. The window placed in load terms at every corner, with levels that
       follow the switches' k' together.
     - rows function and function_mismatch, the falling edge of ``step``.
   * - T2
     - A matched chain of about five links needs 21 to 46 µm² a device, and six such gates on a
       1 µA node cost 24 to 33° at the crossover.
     - serious
     - Open, not built yet. The loop's copies stay small and fast, and the matched comparison
       moves to the drive rails (F1).
     - row phase_margin with the per-stage lags, function_mismatch.
   * - T3
     - The VMAX domain's gate and latch charge at 20 MHz takes about 16 µA with no contention,
       about 45.5 % on the schematic.
     - serious
     - Fixed with U2. The extracted ledger put 18.2 µA on VMAX at 20 MHz.
     - ``make ledger``, row efficiency.
   * - T4
     - A 4·I_SUM summing node in the drive path adds about 3 µA at no load, which takes the
       current to 39 to 40 µA.
     - serious
     - None needed. No such node was built, and no load draws 37.35 µA.
     - row noload_current.
   * - T5
     - The extracted spec check needs about 56 minutes against its budget.
     - moderate
     - Fixed. The stops were cured at their nodes (Y7, Y8) and each deck saves only what it writes,
       so the spec check took 2,369 s with every run reaching its end, and the whole-pump runs
       226 CPU minutes (the CI run of commit 4d86a12, clean clone, nothing else running).
     - the CPU table of the design notes, CI's wall time.

Review of the 10 MHz rate and the shifter keepers
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At 100 µA and ss_cold C_FLY droops about 137 mV in a 100 ns cycle, which leaves S2 and S3
       about 197 mV against the 0.25 V they need, and the step's total reaches 79 to 87 mV.
     - serious
     - Open. The step at ss_cold is 61.9 mV (CI run of commit b8b0f28) and the loop 57.45°, but
       no testbench prints the headroom.
     - ``step`` and ``loop`` at ss_cold, ``regulation`` printing the headroom (review_q1).
   * - Q2
     - The extracted spec check on a slower host comes to 85 to 122 minutes on eight cores,
       against the 120 minutes at which CI stops.
     - serious
     - Fixed. 2,369 s for the spec check and 48.7 minutes for the whole ``.ci/run`` in the CI run of commit 4d86a12.
     - the CPU table of the design notes, CI's wall time.
   * - Q3
     - With VMAX on VIN at 1.35 V a keeper has about 0.6 V of overdrive, and a 0.45 V kick shrinks
       only to 0.2 to 0.35 V against 0.3 V.
     - moderate
     - Open. The shifter testbench holds VMAX on VOUT, and its start-up figure (0.382 V) is
       printed only.
     - the shifter testbench at VMAX = VIN, not run yet (review_q3).
   * - Q4
     - With keepers the released node flips only once the other output falls to about 1.05 to
       1.1 V.
     - minor
     - Open. An uncommitted DC sweep leaves 0.17 V below VLOGIC = 1.08 V.
     - the flip delay with mismatch, not printed yet (review_q4).
   * - Q5
     - At 10 MHz each cycle carries about twice the charge, so a rising threshold 10 % below
       I_SUM at 70 µA is only about 4 % below it.
     - minor
     - Open. Dividing in both modes left 100 µA in skip mode, so skip mode keeps 20 MHz. The
       window is not placed again for linear mode at 10 MHz.
     - ``mode_window``, ``function`` and ``regulation`` at 10 and 70 µA (review_q5).
   * - Q6
     - At ff_hot one full-drive cycle at 10 MHz moves about 68 mV, so one late cycle at the
       hand-over lands about 24 mV above the 2 % band.
     - minor
     - Open. Hand over a cycle's step below V_LIN, or taper full drive.
     - ``startup`` at ff_hot, peak and settling (review_q6).
   * - Q7
     - The plan describes 20 MHz only.
     - minor
     - Open. The plan's budget table names 10 MHz in linear mode, but its controller section and
       its ripple and start-up figures still describe 20 MHz.
     - the controller's testbench and the model (review_q7).

Review of the 10 MHz linear mode as built
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At a step from skip mode the first linear slot can come 125 to 175 ns after the last skip
       cycle, 9 to 15 mV more droop, and each corner's run saw one slot phase only.
     - serious
     - Open. Start the first linear cycle at the edge where the flag changes.
     - a logic case at both slot phases, ``step`` at ss_cold with the edge moved (review_k1).
   * - K2
     - At ss_cold the extracted 10 µA plateau runs every cycle at 2.1993 V, and a pumped cycle
       delivers about 1.5 times what it takes back against the plan's 2.
     - serious
     - Open. Raise the floor at ss, move C_FLY off C_OUT's MOS part, or cut the VMAX charge.
     - row function at ss_cold, ``regulation`` at 0 and 10 µA on the samples (review_k2).
   * - K3
     - At 100 µA and ss_cold S2 and S3 keep about 180 mV, and the loop testbench's held C_FLY
       overstates their gain.
     - moderate
     - Open with Q1.
     - ``regulation`` printing V_DS − V_DSsat, ``loop`` at the end-of-PH2 voltage (review_q1).
   * - K4
     - The running pump at 10 MHz adds 50 ns of sampling delay, about 10.8° at 0.6 MHz, which the
       lag budget has no line for.
     - moderate
     - Open. Keep the zero at or below f_h/10 and add the delay to the budget.
     - ``make loop-running`` at ff_hot and ss_cold (review_k4).
   * - K5
     - The keepers cut a shifter's flip margin at VMAX = 2.4 V to 0.17 V, before their own 44 mV
       of mismatch.
     - minor
     - Open with Q3 and Q4.
     - the shifter testbench at VMAX = 1.35 and 2.4 V with mismatch (review_q3, review_q4).
   * - K6
     - A mux between the copies ahead of one XOR had both inputs high at a mode change and could
       pulse PH2.
     - minor
     - Open. The select follows the two XORs in a module that synthesis keeps whole, but no
       gate-level run with SDF takes the routed controller through both mode changes.
     - the logic testbench on the RTL and the routed netlist (zero delay), review_k6.

Review of the built pump and the planned window change
------------------------------------------------------

F1 to F6 came from a review of the circuits of commit c6f7dc0 and of a plan to move the mode
decision to the R/4 drops, and F7 to F11 from a review of the plan as revised for F1 to F3.
Neither plan is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The top of R/4 is a node of about 280 kΩ, and an input pair with the area for 1 mV of
       offset puts 15 to over 100° of lag there (hand arithmetic).
     - serious
     - Open, not built yet. Sense NDRV and PDRV through RC filters against replica references,
       and apply the floor at each drive buffer.
     - row phase_margin with the comparator attached, load_step, function_mismatch.
   * - F2
     - The R/4 drop does not see the drive buffers' offset, 11 to 22 mV at 3σ against about
       74 mV of drive from 10 to 70 µA.
     - serious
     - Open, not built yet. Sensing the rails folds the buffer's offset into the measured drive.
     - mode_window on the samples at the new sensing points, function_mismatch.
   * - F3
     - Full-drive PH2 lifts CT over VMAX. Measured 0.91 V at ff_hot after the overload, and 0.64
       and 0.91 V at ss_cold and ff_hot in start-up (``signoff sim`` of commit c6f7dc0,
       extracted).
     - serious
     - Open. No VMAX-domain junction forward-biased by over 0.3 V, by capping the forced drive
       or a well switch timed from S4's drive (F9).
     - max(CT, S1's well, VOUT) − VMAX over the whole run, with a project row, not built yet.
   * - F4
     - The co-simulated controller draws nothing from VLOGIC, estimated at 7 to 8 µW and 0.8
       points of efficiency at ff_hot.
     - minor
     - Fixed. The flow testbench prices the routed netlist from its own activity at 20 MHz,
       21.6 µW in linear mode at the typical Liberty, about three times the estimate, and the
       datasheet gives its share of the efficiency at each corner.
     - the flow testbench's controller power figures (``make flow``).
   * - F5
     - The datasheet says that only gates load VREF, while about 1.9 pC enters it at every enable.
     - minor
     - Fixed in the datasheet, which gives the charge below its port table. The enable testbench
       prints it for the two restarts, 0.45 to 0.52 pC in and 0.10 to 0.20 pC out (CI run of
       commit 35c3716). The first enable's 1.24 to 2.24 pC was read from the same waveforms by a
       script outside the project and is not printed.
     - ``enable`` figures vref_charge_in_pc and vref_charge_out_pc at every corner.
   * - F6
     - The mode_window testbench loads the V-I converter with an old power stage and amplifier.
     - minor
     - Open, not built yet. Load each block with the built next stage.
     - mode_window rows at every corner.
   * - F7
     - Each rail against a reference at equal I_SUM puts the copies' error back, because S2 limits
       at the rising threshold, and at ff_hot 100 µA can stay in skip mode.
     - serious
     - Open, not built yet. References at equal switch current, or the decision on the limiting
       switch's rail alone.
     - mode_window on the samples with the P and N copies apart, function_mismatch.
   * - F8
     - A floor entered through a second pair of the drive buffer adds its offset and a soft
       maximum to both gaps, which leaves about 4.5 % for the linear gap at 3σ.
     - serious
     - Open, not built yet. A slow floor amplifier around the filtered rail, adding a one-sided
       current at the top of R/4.
     - mode_window on the samples (floor gap), ``function`` at ss_cold.
   * - F9
     - A cross-coupled well switch conducts only once CT − VOUT passes the threshold voltage, so two of the three
       candidate cures of F3 cannot hold 0.3 V.
     - serious
     - Open, not built yet. Cap every full-drive PH2 at about 0.3 V over S4's on-resistance, or
       time a well switch from S4's drive.
     - the VMAX junction figure of F3, not built yet.
   * - F10
     - The new reference chains draw about 3.7 µA in skip mode, which takes 37.35 µA to about
       41 µA.
     - serious
     - Open, not built yet. Remove the mode path and its comparator in the same change, one chain
       a rail, or chains at a quarter of the current.
     - row noload_current, the ledger at no load.
   * - F11
     - A PMOS reference replica of the built 12.8 µm² replica's size gives about 5.9 mV at 3σ.
     - minor
     - Open, not built yet. Both PMOS replicas at least 18 µm².
     - mode_window on the samples.

Review of a first cut of the drive-rail decision
------------------------------------------------

One fresh reviewer read the specification, the plan and a first cut of the drive-rail decision of
F1 to F11 (reference chains of a replica and rppd beside each drive replica, RC filters on NDRV and
PDRV, two slow floor amplifiers that add current at the tops of R/4, and a mode comparator of two
rail comparisons, with the mode path removed), by hand arithmetic and with no simulation, and
worked failing cases through it. That cut is not the released circuit, because on the extraction it
still misses rows that the released circuit meets (see the design notes), so every entry below is
open here. The Fix column gives what the cut took in after the review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F12
     - The rising decision waits for both rails. With the P levels at the copies' nominal ratio,
       a P copy 10 % low moves the rising threshold to about 87 µA at tt and 78 µA at ff_hot,
       because S2 still limits when the P rail decides.
     - serious
     - Open. The cut placed the P levels at equal switch current, about 0.93 of the N levels in
       drive terms, estimated from S3's margin at equal drive (27 % at tt, 60 % at ff_hot) and
       not measured per corner.
     - function_mismatch, ``make function-mismatch``, mode_window per rail on the samples.
   * - F13
     - The fixed clamp holds the copies at 5 u under a floor applied after them, so after a step
       from the floor the amplifier travels 2.5 u nominally and 5 u at a copy 25 % low before the
       drive moves, and a copy over 1.5 times nominal puts the clamp's drive above the floor.
     - serious
     - Open. A slow servo that sets the clamp from the floor amplifier's top-up current is not
       built. In the cut the load step stayed within 80 mV at the three corners (45.7, 60.0 and
       39.2 mV, new devices on the released extraction).
     - row load_step, ``make step-mismatch``.
   * - F14
     - The wider replicas (120 and 48 µm) lower their V_GS by 6 to 7.6 mV and 12 to 15 mV, so every
       load needs that much more drive than the mapping measured on the old replicas, and the
       floor carries about 17.7 µA at ss_cold.
     - moderate
     - Open. The cut raised the N chain 2.2 % to 377 kΩ and placed the P levels on the wider
       replica.
     - row function at every corner.
   * - F15
     - Every level is I_REF2 times ratios, and the I_REF2 OTA's 2 µm² mirror, the PMOS bank diode
       and the chain units give about 3 % σ of the window's position, where the window needs
       about 1 %.
     - serious
     - Open. The cut made the OTA's pair and mirror 32 µm² a device. The bank diode and the units
       keep their size, and the levels do not follow k' (review_t1).
     - function_mismatch, ``make function-mismatch`` at ss_cold.
   * - F16
     - The hold of REF_N at VIN while the bank is down also acts while EN is low and draws 2 to
       3 µA through the chain.
     - moderate
     - Open. The cut runs the hold through a PMOS gated by ENA.
     - hand arithmetic only. No testbench prints the supply current while disabled.
   * - F17
     - XFNO at W/L 0.25 needs its gate at 0.29 to 0.39 V at 1.35 V to add 0.35 to 0.67 µA, where the
       floor pair leaves saturation.
     - moderate
     - Open. The cut made XFNO 4/4 µm and its park diode 8/4 µm.
     - row function at ss_cold.
   * - F18
     - The floor loops' stability is not shown, with about 54° before the buffer's own lag by hand.
     - minor
     - Open. A floor loop testbench on the cut's extraction gave 49.6 and 58.6° (N) and 35.8 and
       52.4° (P) at ss_cold and ff_hot, and found no settled point at tt.
     - a floor loop testbench with a project row of 45°, not in this circuit.
   * - F19
     - The new chains, comparators and floor amplifiers draw about 2.47 µA against the 2.4 µA of
       what they replace.
     - minor
     - Open. The no-load current of the cut was 37.56 µA at tt (regulation at 0 µA, extracted).
     - ``make ledger LEDGER_CORNER=tt``, row noload_current.

It found sound: the senses of both comparisons and both floor loops, the NOR and the down-shifter,
skip mode while disabled, the hysteresis of about 74 and 71 mV from the switched references, the
replicas' 4.5 to 4.8 mV at 3σ against their drive replicas, the comparators' and floor amplifiers'
offsets (1.8 to 3.3 mV σ), the tails' headroom at ss_cold, the filters' attenuation of the dips,
and the removal of the kick that the floor's steering gave at a mode change. It did not review the
error amplifier or the skip comparator.

Review of the pump at commit f75cd59 and of the window's placement
------------------------------------------------------------------

The clean-clone CI run of commit f75cd59 was read with its waveforms, and eleven forced-mode
regulation runs on its extraction completed the mapping of drive to load (the design notes, "The
drive's mapping to load"). One fresh reviewer then read the specification, the revised plan, the
account of the first cut of the drive-rail decision, the circuits and the controller, and worked
cases by hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A rising threshold 10 % below the skip-mode drive at 70 µA (at most 0.276 V at tt) and a
       floor that carries 20 µA at ss_cold (0.261 V, so a rising threshold of at least 0.287 V)
       leave no placement.
     - serious
     - Open. The rising threshold is bounded 10 % below the skip-mode drive at 100 µA with every
       cycle pumped (0.333, 0.374 and 0.344 V at tt, ss_cold and ff_hot), about 0.303 V at most.
     - mode_window at every corner and on the samples, and function_mismatch.
   * - G2
     - The notes described a first cut kept on a branch and cited its commits, which main lacked.
     - serious
     - Fixed. The notes cite no commit that main lacks, and the second cut is committed on main
       and taken back there (see the design notes).
     - the before-stop hook, which names any branch, stash or uncommitted change.
   * - G3
     - In function at tt LINEAR rose at 9.54 µs, the last skip PH2 ended at 9.585 µs and the first
       linear PH2 began at 9.71 µs, and VOUT fell 17 mV more in that gap.
     - moderate
     - Open. A controller that started the first linear cycle 25 ns after the last skip PH2 was
       built and taken back, because the start-up at ss_cold and regulation at 100 µA at tt then
       drifted in their windows (see the design notes).
     - the logic testbench's directed cases at each slot phase (review_k1), and load_step at
       every corner.
   * - H1
     - Fixed levels cannot hold the window over 0 to 70 °C and 1.35 to 1.6 V: ss at 1.35 V and
       70 °C needs dN = 0.313 V at 20 µA in skip mode, while ff at 1.6 V and 0 °C carries 100 µA
       at 0.293 V.
     - serious
     - Open. The levels are still VREF times a ratio (the second cut's review J2).
     - forced-mode regulation at the cross points of each process, and function there on the
       samples.
   * - H2
     - While VMAX sits on VIN, VOUT stands up to 0.25 V above VMAX, so a cap of about 0.3 V on
       CT − VOUT cannot hold the VMAX junctions within 0.3 V.
     - serious
     - Open, not built yet (S4's well switched from S4's drive, and the selector's threshold moved
       to about VIN + 0.1 V).
     - the junction rows of startup, overload and step at every corner.
   * - H3
     - At ss_cold, with the falling threshold at 0.237 V and the floor at 0.261 V, linear mode
       leaves at about 32 µA, which the floor cannot carry, so a load of 30 to 40 µA can change mode
       back and forth.
     - moderate
     - Open. The second cut places the falling level at 0.75 of the rising one and keeps its floor
       loop at the edge of conduction in linear mode, but prints neither margin.
     - mode_window printing both margins on the samples, and ``make soak`` at ss_cold.
   * - H4
     - The window was stated twice with different rules.
     - minor
     - Open in part. The plan states it once, but mode_window's floor gap is a share of the floor,
       not of the falling level below it.
     - mode_window.

Review of a second cut of the drive-rail decision
-------------------------------------------------

One fresh reviewer read the specification, the plan and the netlists of a second cut of the
drive-rail decision (the V-I converter's chain feeds, the mode comparator, and the power stage with
its filters, chains and floor amplifiers), without the project's notes or earlier reviews. It ran
DC sweeps, .ac loop runs, short enable transients and Monte Carlo samples of those netlists with the
phases held, and ran no whole-pump testbench. The cut is kept in git and taken back on main (see
the design notes), so every entry below is open on main. The Fix column gives what the cut did.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The REF_N copies (0.45/3 µm) are an eighth of the bank diode's width (3.6/3 µm) and carry
       1.21 to 1.32 times their share over the corners and the cross points, so the N rail rises
       at dN = 0.375 V, holds its floor at 0.337 V and falls at 0.281 V at tt, above the skip-mode
       need at 100 µA at every corner.
     - serious
     - Taken into the cut: each copy is 1.8/10.6 µm, half the diode's width, its length scaled from
       the 0.119 of I_REF2 that a 1.8/12 µm copy carried in a DC run at tt, ss_cold and ff_hot
       (0.45/3 µm carried 0.151 to 0.160 there).
     - mode_window at every corner, with each level printed in drive terms.
   * - J2
     - Every level is VREF times a ratio, so at ss with 1.35 V and 70 °C the skip-mode need at
       20 µA (0.313 V) lies above the rising level and 20 µA goes linear, the floor carries less
       than 20 µA at 1.35 V and 70 °C at every process, and at ff with 1.6 V and 0 °C 100 µA stays
       in skip mode (0.293 V).
     - serious
     - Open. I_REF2·R1 is not yet set by a switch replica at the switch's density (design review
       H1).
     - mode_window and regulation at 20 and 100 µA at both cross points of each process.
   * - J3
     - The levels spread by 3.1 to 3.5 % σ, 2.15 % of it from the voltage across R1 (the I_REF2
       amplifier's 1/2 µm loads), and the comparators add 2.65 (N) and 3.2 mV (P) σ and the floor
       amplifier with its replica 3.0 mV. At ss_cold the falling level's 8.6 mV σ against a 21 mV
       gap to the linear-mode need at 10 µA leaves a part at −2.4σ linear at 10 µA, and about one
       part in seven carries less than 20 µA on the floor.
     - serious
     - Open.
     - mode_window on at least 30 samples at ss_cold and ff_hot, and function_mismatch.
   * - J4
     - The N floor's preset switches are PMOS with the body on VIN passing about VIN − 0.57 V, and
       at ss_cold they do not conduct, so in linear mode fn_gate sits at 0.543 V instead of the
       0.779 V preset and the floor stays active at dN = 0.254 V, and after a restart dN stays at
       0.40 to 0.42 V for about 0.5 µs after READY.
     - moderate
     - Open.
     - a power stage check at ss_cold that fn_gate lies within 20 mV of fn_preset in linear mode
       and before READY.
   * - J5
     - At ff_hot S3 carries what S2 carries at 0.85 of the N drive at the falling level, not the
       P chain's 0.94, and with the P copy 14 % low (49 % of samples at the copies' 28 % σ) the
       pump leaves linear mode on the P rail at up to 1.106 times the N falling level, which
       leaves 7.3 % of floor gap.
     - minor
     - Open.
     - mode_window at ff_hot with the P and N copies drawn separately.

It found sound: both floor loops cross at 0.32 to 0.45 MHz with 58 to 66° at tt, ss_cold and
ff_hot with the copy at 0.05 and 0.64 µA (loop broken at the output gates, .ac), the edge clamp's
leak of about 15 nA (about 4 mV of drive), both comparators switching at their references at the
five corners it ran, a rising decision that waits for both rails without delay (equal switch
current at 1.00, 1.04 and 0.94 of the N drive at the rising level), the bank releasing the
reference hold before READY with LINEAR_V low through enable, the chain ratios of the nine-segment
chain that it read (floor over falling 1.184 with 1.1 % σ, rising over floor 1.125) and the floor amplifiers' range at ss_cold (about
0.93 µA). It ran no whole-pump testbench, no layout, no noise and no cross-point need of its own.

Faults found in the third cut of the drive-rail decision
--------------------------------------------------------

L1 to L7 were found in the runs of a third cut of the drive-rail decision, kept in git at commit
e32a629 on main and taken back by commit a6de3cd. The released circuit has none of these changes,
so each fix stands in that commit only.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With LINEAR_V raised while both filtered rails stand above their references, the P rail set
       both thresholds at tt, and samples 6 and 10 had −1.6 and 3.2 % of floor gap, because the P
       rail ended linear mode while the N rail still stood above its floor (mode_window,
       ``signoff sim --samples 10``, extracted).
     - serious
     - In the third cut only. The N rail decides alone, the mode_window gaps are the N rail's, and
       the P rail's are printed. Four samples then gave 16.7 to 18.7 % and 13.8 to 15.4 %.
     - mode_window on the samples (L2 leaves six without a figure).
   * - L2
     - mode_window stops on "timestep too small": with 50 ns steps at the rising edge at tt and
       ff_hot, and with 10 ns steps on six of the ten samples at tt (two while the floors settle
       before the ramp, four at a mode edge). Each mode change kicks PDRV_F by 19 mV through drawn
       coupling and vbp from 0.76 to 0.57 V through the P buffer's source-switched tail.
     - serious
     - Open. Drain-switched tails, a 2.3 fF capacitor from the decision node to REF_N and a
       Schmitt trigger as the comparator's first inverter did not end the stops.
     - mode_window at every corner and on the samples.
   * - L3
     - The floor and chain rows between the buffers and R/4 lengthen the ISUM tracks (ISUM_P 28 to
       43 fF against 9.4 fF), and the PDRV lag reaches 8.24 to 10.21° at ss_cold against 6°.
     - serious
     - In the third cut only. Those rows sit under the buffers, R/4 over the buffer pairs, and the
       floor output devices beside the pairs, which gives 1.9 to 2.0° of node lag.
     - row pdrv_lag of the drawn stage.
   * - L4
     - With short tracks the PDRV lag is still 6.83° at ss_cold, 4.85° of it in the buffer.
     - moderate
     - In the third cut only. 2.4 µA more tail in each buffer in linear mode, not 1.6 µA, gives
       4.32, 5.37 and 3.78° at tt, ss_cold and ff_hot. Its cost in efficiency is not measured.
     - row pdrv_lag, row efficiency.
   * - L5
     - The floors settle 1.19 to 2.77 µs after READY (floor_loop, extracted) against 1 µs, because
       the buffers drop to skip-mode bias at READY while NDRV has not settled at ss_cold. Kept on
       linear-mode bias the N floor settled in 0.86 µs, the P floor in 1.48 µs, whose amplifier
       gives about 25 nA into its integrator.
     - moderate
     - Open.
     - the floor_loop testbench's settling figure at every corner.
   * - L7
     - At ss_cold, with the phases at rest and EAOUT held high, the N floor loop runs in a limit
       cycle: the N drive swings between about 80 and 360 mV with a period of 1.88 µs, and
       LINEAR_V rises in each period (mode_window with 4 ns steps, extracted). The floor-loop
       testbench's 64° came from small tones after 6 µs of pumping.
     - serious
     - Open.
     - mode_window at ss_cold run to its end, and a floor-loop testbench with large steps of the
       copy and the phases at rest.
   * - L6
     - The power stage's lag testbench found no operating point at ss_cold without a 1 GΩ shunt on
       every node, and with the second cut's floor loops its skip-mode point fell back on a
       transient operating point that ran for more than 20 CPU minutes.
     - moderate
     - In the third cut only. rshunt=1e9 in that testbench, which the figures of L3 and L4 used.
     - row pdrv_lag within the spec check's time.

Review of the pre-charge revision of the power stage
----------------------------------------------------

One fresh reviewer read the specification, the plan and a revision of its power stage part: S4 in
a well of its own that follows CT while S4 conducts and VMAX otherwise, a pre-charge of VOUT from
VIN that holds READY low while VOUT lies below VIN − delta, and the selector moved to about
VIN + 0.1 V. It worked the cold start, the start on the cell's ramp, the restart, the overload, the
load step and the supply step through by hand arithmetic and single-device decks of the kit, and
ran no project testbench. A cut that takes P1 to P4 and P6 is kept in git at commit 138a742 on main
and taken back by commit b163135, so each fix below stands in that commit only.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - S1's cross-coupled well has the dead band of \|V_T\| that the revision rejects for S4, so in
       the first cycles after the pre-charge CT stands 0.31 to 0.45 V above S1's well.
     - serious
     - In the cut only. A 4 µm switch ties S1's well to CT through S3's window and a weak one to VIN
       while the stage is disabled. A tie to VIN in phase 1 was taken out again, because swinging
       the well between VIN and CT every cycle cost the skip floor about 4 µA at ss_cold. Without it
       the well falls 0.30 to 0.38 V below VIN while the pre-charge holds phase 1 (review_p1).
     - the junction rows of startup and power_stage_startup at every corner.
   * - P2
     - A 20/0.4 µm pre-charge switch is about 650 Ω at ss_cold, so the pre-charge takes 3.55 µs and
       start-up about 9 µs there, and under 100 µA it stalls 70 mV below VIN, above a delta of
       0.06 V.
     - serious
     - In the cut only. 40/0.4 µm, and a delta of 0.11 to 0.13 V over the corners, above its 34 mV
       stall under 100 µA and the flag's offset. Start-up took 6.27, 7.68 and 4.77 µs.
     - row startup at every corner.
   * - P3
     - A flag that reads set while it is still unbiased at a restart would turn the pre-charge
       switch on from a charged VOUT and drain it into VIN at about 1.4 mA.
     - serious
     - In the cut only. The pre-charge also needs VMAX on VIN, the flag's reference sits on VIN
       while disabled, so a charged VOUT holds the flag clear, and the pre-charge waits for the
       READY timer.
     - the enable testbench's restart at every corner.
   * - P4
     - A 4/0.4 µm CT-side switch lets CT outrun S4's well by up to 0.41 V at S3's turn-on.
     - minor
     - In the cut only. 10/0.4 µm, timed by S3's window from a buffer of its own. Timed by S4's
       window, the switch pulled the well down to CT before S4 lifted CT to VOUT. Its gate charge
       and that of S1's CT-side switch, paid from VOUT in every cycle, left the skip floor short at
       10 µA at ss_cold (review_p4).
     - the junction rows of startup and power_stage_startup at every corner.
   * - P5
     - An overload that takes VOUT through VIN − delta while the pump runs stops it only 0.15 to
       0.3 µs later, through READY's down-shifter and synchroniser, and CT can then stand more than
       0.3 V below VMAX in S4's well. The overload testbench's 1 mA for 1 µs does not reach the
       trip.
     - minor
     - Open (review_p5).
     - an overload of 1 mA for 2 µs at ss_cold, not run.
   * - P6
     - While the cell ramps below \|V_T\| no switch can hold a well, so a row over the whole of the
       cell-ramp run fails on any design.
     - minor
     - In the cut only. The cell-ramp testbench judges the junctions from VIN = 0.8 V and prints
       the stretch before it, and the start-up testbench judges them once its 0.2 µs cell ramp is
       over.
     - rows startup_ramp_junction_bias and startup_junction_bias.
   * - P7
     - The change adds about 1.2 µA at no load and about a point of efficiency at ff_hot, of which
       the plan prices only the flag's 0.1 µA.
     - minor
     - Open. The cut's no-load current and efficiency were not run (review_p7).
     - rows noload_current and efficiency.

It found sound: the VMAX well within 0.15 V in every case once VIN passes about 0.6 V, S4's well
within delta wherever pumping starts from VOUT ≥ VIN − delta, no lock of a cold start under 50 µA,
the start on the cell's ramp, the restart apart from P3, and the load and supply steps, which never
reach the flag or the selector's threshold.

Review of the pump at commit 9818602 and of a static skip floor
---------------------------------------------------------------

S1 to S7 came from copies of commit 9818602 with ideal sources in the place of a static floor and
minimum, run on the extraction, and R1 to R4 from one fresh reviewer who read the plan revised from
them. A first cut of the static floor is kept at commit 07a2859 and taken back by commit 1f9057d
(the design notes give its runs), so every entry stays open on main. The Fix column gives what the
cut did and the run of the cut that showed it, all on the extracted power stage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band that the copies carry above the floor holds 100 µA in skip mode on samples 1, 3,
       4 and 10 at tt, whatever the floor.
     - serious
     - In the cut. The floor and the minimum are static bank units at the tops of R/4, and the copies
       carry only the amplifier's part beyond a start.
     - function_mismatch, the mode_window rows.
   * - S2
     - A floor pinned with no band leaves the rising change 0.8 to 1.1 µs late.
     - serious
     - In the cut. The copies' start sits at the clamp, so the band from there to K3 gives a step drive
       at once.
     - load_step at every corner.
   * - S3
     - A voltage replica of the V-I stage cannot hold a short step below K3.
     - serious
     - In the cut, in part. A clamp amplifier on EAOUT, whose reference a trim sets from the mode path's
       own A read at ISUM_M, holds A at K_C. It gives about 48 µA/V against about 80 (skip_clamp).
     - function on the samples, mode_window.
   * - S4
     - At ff_hot the band's top carried 100 µA with a floor that follows temperature alone.
     - moderate
     - Open. In the cut The floor follows I_REF2 alone, 0.278 V of dN at ff_hot, and the P rail has
       two units fewer than the N rail. There is no process term (floor_law).
     - function at ff_hot, mode_window's L_T.
   * - S5
     - The three recorded attempts belong to the rail decision, not to the rows.
     - moderate
     - In the cut. function, function_mismatch and vout count their attempts afresh on the static floor.
     - ``signoff/pending``.
   * - S6
     - The step testbench loses its steady reference at ss_cold when bursts come further apart.
     - minor
     - In the cut the step testbench kept a steady reference at every edge, with the floor lifting VOUT by about 25 mV a burst (load_step 37 to 50 mV).
     - load_step at every corner.
   * - S7
     - A clamp reference that starts far from its level chatters and starves its own trim.
     - serious
     - In the cut, in part. The reference is a quarter-scale V-I replica fed from the same NMOS bank as
       A and K3, preset at enable. The trim settles in 3.4 to 4.2 µs (skip_clamp).
     - function at the corners and on the samples.
   * - R1
     - The copies' start and the clamp sit on two paths, 0.2 to 0.45 u apart at 1σ.
     - serious
     - In the cut. A trim sets the start so that a spare copy of the drive carries about 0.1 u while
       the amplifier rests on the clamp, lowering it fast and raising it slowly, and holds in
       linear mode. The drive path's I_REST also comes from the NMOS bank now.
     - function_mismatch, mode_window's L_T on the samples.
   * - R2
     - The rising change swaps a static step for one that the copies carry with 23 % σ of gain.
     - serious
     - In the cut, in part. One ramp exchanges the floor's surplus and the skip part of the start, but
       over about 0.45 µs rather than 2 µs (N3).
     - function_mismatch's 100 µA plateau, load_step.
   * - R3
     - The testbenches hold EAOUT by the built clamp's reference.
     - serious
     - In the cut. EAOUT is held at VIN, its level while disabled, until 1.5 µs and then released to
       the clamp, and benches/held_guess.spice is made again from the new circuit. The other holds
       stay (review_u9, N6).
     - function, step and regulation at every corner.
   * - R4
     - A clamp closed through the mode node alone cannot be both tight and stable.
     - serious
     - In the cut, in part. The clamp is local to EAOUT and the mode node only trims its reference, but
       its gain and margin fall short of the plan's (skip_clamp).
     - function on the samples.

The rail decision's open entries (F1, F7, F8, F10 to F14, F16 to F19, G1, H1, J1 to J5, L2, L5,
L7 and T2) judged parts that the plan no longer has: reference chains, filters, floor amplifiers,
rail comparators and their levels, and a matched chain on the drive nodes. They are superseded and
off ``signoff/pending``. Z1, Z3, Z4, Z6, U1, X2, F6 and H4 judge the released circuit and stay
open.

Review of the static floor as built
-----------------------------------

One fresh reviewer read the specification, the plan and the cut's circuits before its corner runs,
worked cases by hand and with block-level decks of its own on copies of the V-I converter and the
mode comparator, and ran no project testbench. The entries concern the cut only, and the open ones
stand under static_floor on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The start trim's capacitor was returned to VSS and its preset let go while the preset's own
       feed was still rising, so the trim was captured near 0 V and the copies carried 0.30 to
       0.71 u at the clamp, 7 to 21 mV of dN on the floor.
     - serious
     - Fixed in the cut. The capacitor floats on the preset node.
     - function at every corner, the 10 µA plateau's bursts.
   * - N2
     - The trim could only raise the start above a minimum of 6 u, which left 0.2 u of range at
       ss_cold against a 0.45 u σ between the paths.
     - moderate
     - Fixed in the cut. The fixed start is 3.5 u plus 2 u in skip mode, the trim's preset about 1.25 u, so
       it reaches about 1.25 u below the clamp, and it starts about 0.3 u above the clamp on its
       fast side. The fast side waits for the clamp's A read to rise, because with EAOUT parked
       high it wound the start down to nothing.
     - function_mismatch.
   * - N3
     - The rising exchange runs in about 0.45 µs, not 2 µs, so the copies' gain error lands inside
       the loop's tail.
     - moderate
     - Open. A 2 µs ramp let the amplifier wind into the copies' dead zone at tt.
     - function_mismatch's 100 µA plateau.
   * - N4
     - With the trim active the clamp holds A at 6.07 to 6.13 u, so K3 − K_C is about 0.51 u,
       3.6 to 4.3σ of the node's offsets.
     - moderate
     - Open.
     - function on the samples, no LINEAR edge inside the 10 µA plateau.
   * - N5
     - The new parts take most of the no-load margin.
     - moderate
     - Open.
     - noload_current.
   * - N6
     - The whole-pump testbenches still prepare inner-node state.
     - moderate
     - Open (review_u9).
     - function and step without holds.
   * - N7
     - After a falling change with about 1 µA of push the clamp's trim takes about 3 µs to return.
     - minor
     - Open.
     - none yet.

It found sound: the rails' headroom at ss and 0 °C with 1.35 V, the floor's height at tt, the clamp
loop with no ringing in its push steps, the trim holding A at 6.07 to 6.13 u at every push and
corner tried, the falling change without a return across K3, the nominal balance of the rising
exchange to about 3 mV, the block's start from EN with EAOUT parked, and every disabled state.

Review of a drive floor that follows temperature
------------------------------------------------

One fresh reviewer read the specification, the changed part of the plan and the V-I converter
before and after the cut of commit 7ccdd8f, worked cases by hand on the drive mapping and with
block-level decks of its own (the converter and the mode comparator with replica loads, 40 to 60
Monte Carlo samples), and ran no project testbench. The cut is taken back, so the entries concern
the cut only, and the rows they bear on (function_ff_cold, function_ss_hot, function_mismatch)
stand on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ff with 1.6 V and 0 °C the reviewer's bench put the floor at 220 mV and the falling
       decision at 176.8 mV, against a linear-mode need of about 174 mV at 10 µA and a skip-mode
       need of 286 to 292 mV at 100 µA (hand, from the mapping). Mismatch of the new devices alone
       gave 18.7 mV σ there (PTAT core 11.8, I_VIN 10.3, the track 4.1, the PTAT copy 3.3 mV), and
       at ff_hot the 10 µA side kept 10.5 mV against 15.2 mV σ.
     - serious
     - Open with the cut. About four times the area for the PTAT pair and the I_VIN mirror, and the
       floor centred again at ff with 1.6 V and 0 °C, with the two missing mapping rows there.
     - function_ff_cold, function_mismatch, and mapping rows at that point, not run yet.
   * - E2
     - The drive path's copies (XMsum_d, XMsum_feed, XMsum_pd, XMisum_n, XMisum_p), unchanged by the
       cut, gave 75 mV σ of floor at tt (27 %, 138 to 522 mV over the samples), wider than the
       20 to 90 mV between the needs at 10 and 100 µA.
     - serious
     - Open (review_u1, review_z1). Degenerated copies or a floor set on the power stage's side,
       with the loop's margin run again.
     - function_mismatch.
   * - E3
     - From 1.35 to 1.6 V the cut's floor fell 49 mV/V at ss and 0 °C and up to 94 mV/V at ff and
       70 °C against the need's 25 mV/V, and from 0 to 70 °C it rose 0.57 to 0.66 mV/K against the
       mapping's 0.73 to 0.83 mV/K at ss.
     - moderate
     - Open with the cut. About half the I_VIN sink and a larger PTAT share.
     - function_ff_cold and function_ss_hot.
   * - E4
     - The 40 fF capacitor on skip_d stretched its settling at a mode change from about 5 to 80 ns,
       and the charge into ISUM_N from about 0.2 fC to 13 and 14 fC at tt (10 fC at ss_cold), with
       dN peaks of +67 and −59 mV.
     - minor
     - Open with the cut. A 1 µm wide capacitor gives about 8 fC and +46/−52 mV (reviewer's deck).
     - load_step across the mode boundary.

It found sound: the new sources' headroom at 1.35 V and ss in both modes (at least 0.40 V across
them), the cell's operating point without its pull-down, no wrong state with the pull-down, the
start after enable (floor within 2 % 2.2 µs after EN at ss_cold), the start while VIN ramps with EN
high, every branch off with EN low, the no-load cost (about 0.8 µA), and the V-I path's phase (0.9
to 1.5° more lag at 1 MHz). It did not run the whole pump, the extracted power stage or the mode
path's mismatch, and the two needs at ff with 1.6 V and 0 °C are its hand estimates.

The released floor is a second attempt built on these findings (the project's design notes, A
floor that follows temperature). It was not given to a reviewer. Against E3, its DC operating
points move −21 mV/V at ff and 70 °C and +16 mV/V at ss and 70 °C with VIN. Against E1, thirty
samples of the V-I converter alone give 6.2 % σ of the floor's I_SUM at tt (about 15 mV of dN),
where the released tracking floor gave 4.0 %. E2 stands. E4 stands too, because the 4/4 µm
capacitor on skip_d is back, with the mode_window testbench's steps held to 10 ns.

