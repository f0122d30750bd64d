// Emrip controller testbench, controller alone

`timescale 1ns / 1ps

module controller_tb;

  localparam realtime HALF = 25.0;

  int unsigned seed = 32'd20261220;
  int cycles = 20000;

  logic clk = 1'b0;
  logic en = 1'bx;
  logic pump_req = 1'b0;
  logic linear = 1'b0;
  logic ready = 1'b0;
  logic ph1, ph2;
  bit   done = 1'b0;

  emrip_controller dut (.*);
  emrip_controller_checker #(.NAME("controller")) monitor (.*);

  always #HALF clk = ~clk;

  // Draw from the bench's own generator
  function automatic int unsigned draw(int unsigned span);
    seed = seed * 32'd1664525 + 32'd1013904223;
    return (seed >> 8) % span;
  endfunction

  // Land a delay at least 10 ps away from every clock next_edge
  // A pin that moves at the very next_edge is a race in a zero-delay simulation, not a test.
  function automatic realtime clear_of_edges(realtime delay);
    realtime at = $realtime + delay;
    realtime offset = at - HALF * $floor(at / HALF);
    if (offset < 0.010) return delay + 0.010;
    if (offset > HALF - 0.010) return delay - 0.010;
    return delay;
  endfunction

  // Pick a wait: often ending within 2 ns of an next_edge, otherwise anywhere in a span
  function automatic realtime pick(realtime span);
    realtime at, next_edge, offset;
    if (draw(3) == 0) begin
      at = $realtime + span * draw(1000) / 1000.0;
      next_edge = HALF * $ceil(at / HALF);
      offset = 0.010 + draw(1990) / 1000.0;
      at = draw(2) ? next_edge + offset : next_edge - offset;
      if (at <= $realtime) at = next_edge + offset;
      return clear_of_edges(at - $realtime);
    end
    return clear_of_edges(0.010 + span * draw(1000) / 1000.0);
  endfunction

  // Toggle EN: short and long low times, mostly long high times
  initial begin
    if ($value$plusargs("cycles=%d", cycles)) ;
    #(clear_of_edges(3.0)) en = 1'b0;
    while ($realtime < cycles * 2 * HALF) begin
      #(pick(draw(4) == 0 ? 10.0 : 200.0)) en = 1'b1;
      #(pick(draw(5) == 0 ? 300.0 : 8000.0)) en = 1'b0;
    end
    done = 1'b1;
  end

  // Raise READY late after most enables, and drop it now and then
  initial begin
    forever begin
      @(posedge en);
      if (draw(4) != 0) begin
        ready = 1'b0;
        #(pick(draw(2) ? 100.0 : 1500.0)) ready = en;
      end
      while (en) begin
        #(pick(3000.0));
        if (draw(8) == 0) ready = ~ready;
        else ready = en;
      end
    end
  end

  // Request cycles in bursts, as the skip comparator does
  initial begin
    forever begin
      #(pick(draw(3) == 0 ? 20.0 : 300.0)) pump_req = ~pump_req;
    end
  end

  // Hold LINEAR for long stretches with short dips and chatter
  initial begin
    forever begin
      #(pick(draw(4) == 0 ? 40.0 : 4000.0)) linear = ~linear;
    end
  end

  // Report and judge coverage at the end
  initial begin
    int shortfall;
    wait (done);
    #(4 * HALF);
    monitor.report();
    shortfall = 0;
    if (monitor.cycles_run < 1000)          shortfall++;
    if (monitor.cycles_skipped < 1000)      shortfall++;
    if (monitor.cycles_held_by_ready < 50)  shortfall++;
    if (monitor.linear_cycles < 500)        shortfall++;
    if (monitor.linear_without_request < 100) shortfall++;
    if (monitor.skip_cycles < 500)          shortfall++;
    if (monitor.skip_back_to_back < 100)    shortfall++;
    if (monitor.mode_to_linear < 50)        shortfall++;
    if (monitor.mode_to_skip < 50)          shortfall++;
    if (monitor.mode_changes_delayed < 10)  shortfall++;
    if (monitor.en_falls_in_linear_ph2 < 5) shortfall++;
    if (monitor.en_falls_in_ph2 < 5)        shortfall++;
    if (monitor.en_falls_clock_low < 5)     shortfall++;
    if (monitor.en_rises_clock_high < 5)    shortfall++;
    if (monitor.late_ready_starts < 5)      shortfall++;
    if (monitor.near_edge_changes < 200)    shortfall++;
    if (monitor.ambiguous_edges != 0)       shortfall++;
    $display("controller: coverage shortfalls %0d", shortfall);
    $display("controller: failures %0d", monitor.failures() + shortfall);
    $finish;
  end

endmodule
