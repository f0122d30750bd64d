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
  bit   directed = 1'b1;
  bit   done = 1'b0;
  int   directed_misses = 0;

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

  // Wait for the middle of the next clock-low half, clear of both edges
  task automatic low_half(input int halves);
    repeat (halves) @(negedge clk);
    #10.0;
  endtask

  // Change mode once in a directed case
  // Each case starts from reset in the old mode, takes the new LINEAR at an edge with a slot
  // high (no cycle began at the edge before) or low (a cycle began there), with PUMP_REQ held
  // high or low around the change, and holds the new mode for ten edges. READY rises one edge
  // later when shift is set, which moves the cadence by one edge against the release.
  task automatic directed_case(bit rising, bit slot_low, bit req, bit shift);
    int seen;
    seen = monitor.changes[rising][slot_low][req];
    low_half(1);
    en = 1'b0;
    ready = 1'b0;
    linear = !rising;
    pump_req = rising ? slot_low && req : req;
    low_half(2);
    en = 1'b1;
    low_half(3 + shift);
    ready = 1'b1;
    low_half(6);
    if (rising) begin
      if (slot_low && !req) begin
        // One skip cycle at the edge before the change
        pump_req = 1'b1;
        low_half(1);
        pump_req = 1'b0;
      end
      pump_req = req;
      linear = 1'b1;
    end else begin
      // Align to the start of a linear cycle, and drop LINEAR at the free edge or the one after
      @(posedge ph2);
      low_half(slot_low ? 2 : 1);
      linear = 1'b0;
    end
    low_half(10);
    if (monitor.changes[rising][slot_low][req] == seen) begin
      directed_misses++;
      $display("controller: directed case (rising %b, slot low %b, PUMP_REQ %b, shift %b) missed its bin",
               rising, slot_low, req, shift);
    end
  endtask

  // Run the directed cases, then toggle EN: short and long low times, mostly long high times
  initial begin
    if ($value$plusargs("cycles=%d", cycles)) ;
    #(clear_of_edges(3.0)) en = 1'b0;
    for (int rising = 0; rising < 2; rising++)
      for (int slot_low = 0; slot_low < 2; slot_low++)
        for (int req = 0; req < 2; req++)
          for (int shift = 0; shift < 2; shift++)
            directed_case(rising, slot_low, req, shift);
    low_half(1);
    en = 1'b0;
    directed = 1'b0;
    while ($realtime < cycles * 2 * HALF) begin
      #(pick(draw(4) == 0 ? 10.0 : 200.0)) en = 1'b1;
      #(pick(draw(5) == 0 ? 300.0 : 8000.0)) en = 1'b0;
    end
    done = 1'b1;
  end

  // Raise READY late after most enables, and drop it now and then
  initial begin
    wait (!directed);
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
    wait (!directed);
    forever begin
      #(pick(draw(3) == 0 ? 20.0 : 300.0)) pump_req = ~pump_req;
    end
  end

  // Hold LINEAR for long stretches with short dips and chatter
  initial begin
    wait (!directed);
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
    if (monitor.ends_by_select < 20)        shortfall++;
    if (monitor.rises_after_even_run < 2)   shortfall++;
    for (int rising = 0; rising < 2; rising++)
      for (int slot_low = 0; slot_low < 2; slot_low++)
        for (int req = 0; req < 2; req++)
          if (monitor.changes[rising][slot_low][req] < 2) shortfall++;
    if (directed_misses != 0)               shortfall++;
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
