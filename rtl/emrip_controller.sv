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
  logic       slot;
  logic       slow;
  logic       idle;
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

  // Alternate the linear-mode slots
  always_ff @(posedge clk or negedge en) begin
    if (!en)          slot <= 1'b0;
    else if (running) slot <= ~slot;
  end

  // Change mode only between cycles
  // SLOW moves only while the toggle and both its copies agree, and no cycle starts at a mode
  // change, so the PH2 mux never sees two of its inputs move at one edge.
  assign idle = (phase_pos == phase_late) && (phase_pos == phase_neg);

  always_ff @(posedge clk or negedge en) begin
    if (!en)
      slow <= 1'b0;
    else if (running && idle && slow != linear_sync)
      slow <= linear_sync;
  end

  // Start a linear cycle in every second slot and a skip cycle at any edge
  // PH2 waits for READY, because the high-side drivers run from VMAX, which nothing drives
  // until the power stage's VMAX comparator has chosen a side.
  assign start = running && ready_sync
              && (slow ? linear_sync && slot : pump_req_sync && !linear_sync);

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
  // back-to-back skip cycles.
  always_ff @(posedge clk or negedge en) begin
    if (!en)         phase_late <= 1'b0;
    else if (!start) phase_late <= phase_pos;
  end

  // Close PH2 with the copy of the present mode
  // Select after the XORs, not between the copies. At a mode change the toggle equals both
  // copies, so both select inputs are low and a slow select edge cannot pulse PH2, where a mux
  // of two high copies could dip for a gate delay. The select is a module of its own, so
  // synthesis cannot fold it back ahead of one XOR.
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

