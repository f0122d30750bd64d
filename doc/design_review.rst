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
changes worked cases through them by hand arithmetic, with no simulation. None of its findings is
fixed yet, so each stands in ``signoff/pending`` under its own key.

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
     - Not made yet. Proposed: derive I_REF2 from VREF across an rppd matched to R_N and R_P,
       and size the mode mirrors for about 1.5 % σ.
     - ``mode_window`` and ``function`` at every corner and on the mismatch samples (rows
       function, function_mismatch, mode_window_floor_gap, mode_window_linear_gap).
   * - C2
     - With VMAX on VIN at 1.35 V, the NDRV follower's gate needs two V_GS plus I_SUM·R_N and a
       current source, so NDRV clips below V_GS,RN, S2 stays off and a cold start can lock.
     - serious
     - Not made yet. Proposed: a PMOS follower from VIN for NDRV, or S2's gate held at VIN while
       VMAX is on VIN.
     - ``startup`` from VOUT at 0 V at every corner (row startup).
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
     - Not made yet. Proposed: an unbiased cross-coupled PMOS max selector for VMAX beside the
       comparator.
     - No testbench yet. An EN-low run from a steady 2.2 V is listed as pending.
   * - C5
     - The extra bias raises the no-load budget from 24 to about 32 µA, over the 28 µA target.
     - minor
     - Not made yet. Proposed: lower the skip-mode amplifier tail once the step allows it.
     - ``regulation`` at 0 µA (row noload_current).
