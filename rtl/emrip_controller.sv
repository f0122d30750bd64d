// Emrip pump controller

module emrip_controller (
  input  logic clk,
  input  logic en,
  input  logic pump_req,
  input  logic linear,
  input  logic ready,
  output logic ph1,
  output logic ph2
);

  logic [1:0] release_sync;
  logic       running;
  logic       pump_req_sync;
  logic       linear_sync;
  logic       ready_sync;
  logic       slow;
  logic       copy_lags;
  logic       turn;
  logic       start;
  logic       phase_pos;
  logic       phase_neg;
  logic       phase_late;

  // Synchronise the release of enable
  always_ff @(posedge clk or negedge en) begin
    if (!en) release_sync <= 2'b00;
    else     release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];

  // Sample the comparator outputs and READY
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      pump_req_sync <= 1'b0;
      linear_sync   <= 1'b0;
      ready_sync    <= 1'b0;
    end else begin
      pump_req_sync <= pump_req;
      linear_sync   <= linear;
      ready_sync    <= ready;
    end
  end

  // Note where the rising-edge copy lags the toggle
  // Just before every rising edge the falling-edge copy equals the toggle, so the skip close is
  // low there, and the linear close is high exactly when the copy lags the toggle: after a
  // linear cycle's start, and after an odd run of back-to-back skip cycles.
  assign copy_lags = phase_pos != phase_late;

  // Change mode at an edge that starts nothing and holds both copies
  // Only the select moves at such an edge, with the skip close low and the linear close
  // steady, so PH2 moves once or not at all. Into linear mode the select turns at the edge
  // after a skip cycle, with the linear close high, and that edge begins the first linear
  // cycle, so it needs READY. Out of linear mode it turns at the edge that closes a linear
  // cycle, or at a free edge that PUMP_REQ does not claim.
  assign turn = running && (slow ? !linear_sync && (copy_lags || !(ready_sync && pump_req_sync))
                                 : linear_sync && ready_sync && copy_lags);

  always_ff @(posedge clk or negedge en) begin
    if (!en)       slow <= 1'b0;
    else if (turn) slow <= ~slow;
  end

  // Start a cycle on PUMP_REQ or LINEAR, a linear one only at a free edge
  // PH2 waits for READY, because the high-side drivers run from VMAX, which nothing drives
  // until the power stage's VMAX comparator has chosen a side. In skip mode LINEAR starts a skip
  // cycle, so the edge after it can turn the select. In linear mode PUMP_REQ without LINEAR
  // starts a linear cycle, which the select ends after a whole period.
  assign start = running && ready_sync && !turn && (pump_req_sync || linear_sync)
              && !(slow && copy_lags);

  // Toggle at the start of every cycle
  always_ff @(posedge clk or negedge en) begin
    if (!en)        phase_pos <= 1'b0;
    else if (start) phase_pos <= ~phase_pos;
  end

  // Copy on the falling edge, which ends a skip cycle after the clock-high half
  always_ff @(negedge clk or negedge en) begin
    if (!en) phase_neg <= 1'b0;
    else     phase_neg <= phase_pos;
  end

  // Copy on the next rising edge, which ends a linear cycle after a whole period
  // The copy holds at every edge that starts a cycle, so it never moves with the toggle in
  // back-to-back skip cycles, and at every edge that turns the select, so it never moves with
  // the select.
  always_ff @(posedge clk or negedge en) begin
    if (!en)                  phase_late <= 1'b0;
    else if (!start && !turn) phase_late <= phase_pos;
  end

  // Close PH2 with the copy of the present mode
  // Select after the XORs, not between the copies. At a mode change the skip close is low and
  // the linear close holds, so a slow select edge moves PH2 once or not at all, where a mux of
  // two high copies could dip for a gate delay. The select is a module of its own, so synthesis
  // cannot fold it back ahead of one XOR.
  logic close_linear;
  logic close_skip;

  assign close_linear = phase_pos ^ phase_late;
  assign close_skip   = phase_pos ^ phase_neg;

  emrip_phase_select select (
    .slow        (slow),
    .close_linear(close_linear),
    .close_skip  (close_skip),
    .ph2         (ph2)
  );

  // PH1 follows enable at once, so C_FLY charges before the first cycle runs
  assign ph1 = en & ~ph2;

endmodule

