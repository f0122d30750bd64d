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
  logic       phase_pos;
  logic       phase_neg;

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

  // Toggle on every rising edge of a cycle that runs
  // PH2 waits for READY, because the high-side drivers run from VMAX, which nothing drives
  // until the power stage's VMAX comparator has chosen a side.
  always_ff @(posedge clk or negedge en) begin
    if (!en)
      phase_pos <= 1'b0;
    else if (running && ready_sync && (linear_sync || pump_req_sync))
      phase_pos <= ~phase_pos;
  end

  // Copy on the falling edge, so PH2 covers the clock-high half
  always_ff @(negedge clk or negedge en) begin
    if (!en) phase_neg <= 1'b0;
    else     phase_neg <= phase_pos;
  end

  // PH1 follows enable at once, so C_FLY charges before the first cycle runs
  assign ph2 = phase_pos ^ phase_neg;
  assign ph1 = en & ~ph2;

endmodule
