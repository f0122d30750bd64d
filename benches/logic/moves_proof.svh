  // Emrip controller: the moves that keep PH2 glitch-free, for a proof in Yosys
  // run_logic.py places these lines at the end of a copy of emrip_controller, so they read its
  // own nets. Each step of the global clock is one instant at which any input may move, the
  // clock included. While EN stays high, at most one of the toggle, its two copies and the
  // select moves at a step, the select moves only with the skip close low before and after and
  // the linear close steady, and PH2 moves only at a clock edge.
  logic proof_first = 1'b1;
  logic was_pos, was_late, was_neg, was_slow, was_en, was_clk, was_linear, was_skip, was_ph2;

  always @($global_clock) begin
    proof_first <= 1'b0;
    {was_pos, was_late, was_neg, was_slow} <= {phase_pos, phase_late, phase_neg, slow};
    {was_en, was_clk, was_linear, was_skip, was_ph2} <= {en, clk, close_linear, close_skip, ph2};
  end

  always @* begin
    if (proof_first) assume (!en);
    if (!proof_first && was_en && en) begin
      assert ((phase_pos != was_pos) + (phase_late != was_late) + (phase_neg != was_neg)
              + (slow != was_slow) <= 1);
      if (slow != was_slow) assert (!was_skip && !close_skip && close_linear == was_linear);
      if (ph2 != was_ph2) assert (clk != was_clk);
    end
  end
