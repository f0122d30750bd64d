// Emrip controller pin checker

`timescale 1ns / 1ps

module emrip_controller_checker #(
  parameter string NAME = "controller"
) (
  input logic clk,
  input logic en,
  input logic pump_req,
  input logic linear,
  input logic ready,
  input logic ph1,
  input logic ph2
);

  localparam int MAX_MESSAGES = 10;
  localparam realtime PERIOD = 50.0;

  // Reference state, from the pins alone
  logic armed = 1'b0;
  int   edges_enabled;
  logic sample_req, sample_lin, sample_rdy, sample_ambiguous;
  logic ready_seen;
  logic slot;
  logic slow;
  logic toggle, toggle_copy;
  logic cycle_open;
  logic cycle_runs;
  logic pulse;
  logic long_pulse;
  logic last_ran_skip;
  realtime edge_time = -1.0;
  realtime ph2_rise = -1.0;
  realtime changed_req = -2.0, changed_lin = -2.0, changed_rdy = -2.0;

  // Failure counts, one a rule
  int overlap, enable_low, unknown, before_ready, wrong_cycle, ph2_low_half, ph1_rule, skip_left_ph1;
  int ph2_too_long;
  int messages;

  // Coverage
  int cycles_run, cycles_skipped, cycles_held_by_ready, ambiguous_edges;
  int linear_cycles, skip_cycles, skip_back_to_back, linear_without_request;
  int mode_to_linear, mode_to_skip, mode_changes_delayed;
  int en_falls, en_falls_in_ph2, en_falls_in_linear_ph2, en_falls_clock_low, en_rises_clock_high;
  int late_ready_starts, near_edge_changes;

  function automatic int failures();
    return overlap + enable_low + unknown + before_ready + wrong_cycle + ph2_low_half + ph1_rule
         + skip_left_ph1 + ph2_too_long;
  endfunction

  function automatic void note(string rule);
    if (messages < MAX_MESSAGES)
      $display("%s: FAIL at %0.3f ns: %s (clk=%b en=%b pump_req=%b linear=%b ready=%b ph1=%b ph2=%b)",
               NAME, $realtime, rule, clk, en, pump_req, linear, ready, ph1, ph2);
    messages++;
  endfunction

  // Note input changes near clock edges
  function automatic bit near_edge(realtime when);
    realtime offset = when - 25.0 * $floor(when / 25.0);
    return offset < 2.0 || offset > 23.0;
  endfunction

  always @(pump_req) begin changed_req = $realtime; if (near_edge($realtime)) near_edge_changes++; end
  always @(linear)   begin changed_lin = $realtime; if (near_edge($realtime)) near_edge_changes++; end
  always @(ready)    begin changed_rdy = $realtime; if (near_edge($realtime)) near_edge_changes++; end

  // Reset the reference while EN is low
  always @(negedge en) begin
    if (armed) begin
      en_falls++;
      if (pulse) en_falls_in_ph2++;
      if (pulse && long_pulse && !clk) en_falls_in_linear_ph2++;
      if (!clk) en_falls_clock_low++;
    end
    restart();
  end

  function automatic void restart();
    armed = 1'b1;
    edges_enabled = 0;
    {sample_req, sample_lin, sample_rdy, sample_ambiguous} = '0;
    ready_seen = 1'b0;
    slot = 1'b0;
    slow = 1'b0;
    toggle = 1'b0;
    toggle_copy = 1'b0;
    cycle_open = 1'b0;
    cycle_runs = 1'b0;
    pulse = 1'b0;
    long_pulse = 1'b0;
    last_ran_skip = 1'b0;
    ph2_rise = -1.0;
  endfunction

  always @(posedge en) if (armed && clk) en_rises_clock_high++;

  // Decide each edge from the previous edge's samples, from the third edge after release
  // The slot is high from the fourth edge on and every second edge after it, and only those
  // edges start a linear cycle. The mode follows LINEAR at an edge with no cycle in progress,
  // where the controller's toggle and its rising-edge copy agree, and that edge starts nothing.
  // The copy follows the toggle at every edge that starts no cycle, so after an odd run of
  // back-to-back skip cycles a mode change waits one edge more.
  always @(posedge clk) begin
    if (armed && en === 1'b1) begin
      logic runs, slot_high, idle;
      runs = 1'b0;
      if (sample_ambiguous) ambiguous_edges++;

      if (edges_enabled >= 2) begin
        slot_high = slot;
        slot = ~slot;
        idle = toggle == toggle_copy;

        if (slow != sample_lin && !idle) mode_changes_delayed++;
        if (idle && slow != sample_lin) begin
          slow = sample_lin;
          if (slow) mode_to_linear++;
          else      mode_to_skip++;
        end else if (slow) begin
          runs = sample_rdy && sample_lin && slot_high;
          if (runs) begin
            linear_cycles++;
            if (!sample_req) linear_without_request++;
          end
          if (slot_high) begin
            if (runs) cycles_run++;
            else begin
              cycles_skipped++;
              if (!sample_rdy && sample_lin) cycles_held_by_ready++;
            end
          end
        end else begin
          runs = sample_rdy && sample_req && !sample_lin;
          if (runs) begin
            cycles_run++;
            skip_cycles++;
            if (last_ran_skip) skip_back_to_back++;
          end else begin
            cycles_skipped++;
            if (!sample_rdy && sample_req && !sample_lin) cycles_held_by_ready++;
          end
        end

        if (runs) toggle = ~toggle;
        else      toggle_copy = toggle;
      end

      cycle_open = edges_enabled >= 2;
      cycle_runs = runs;
      pulse = runs;
      long_pulse = runs && slow;
      last_ran_skip = runs && !slow;

      if (edges_enabled >= 3 && sample_rdy && !ready_seen) late_ready_starts++;
      if (sample_rdy) ready_seen = 1'b1;

      sample_req = pump_req;
      sample_lin = linear;
      sample_rdy = ready;
      sample_ambiguous = 1'b0;
      edge_time = $realtime;
      if (edges_enabled < 3) edges_enabled++;
    end
  end

  // End a skip cycle's PH2 at the falling edge
  always @(negedge clk) if (!long_pulse) pulse = 1'b0;

  always @(posedge ph2) ph2_rise = $realtime;

  // Check every pin 1 ps after any pin moves
  always @(clk or en or pump_req or linear or ready or ph1 or ph2)
    fork
      #0.001 check();
    join_none

  task automatic check();
    if (!armed && en === 1'b0) restart();
    if (!armed) return;

    if (edge_time == changed_req || edge_time == changed_lin || edge_time == changed_rdy)
      sample_ambiguous = 1'b1;

    if ((ph1 ^ ph2) === 1'bx) begin
      begin unknown++; note("PH1 or PH2 unknown"); end
      return;
    end

    if (ph1 && ph2) begin overlap++; note("PH1 and PH2 high together"); end
    if (!en && (ph1 || ph2)) begin enable_low++; note("a phase high while EN is low"); end
    if (ph1 !== (en && !ph2)) begin ph1_rule++; note("PH1 is not EN and not PH2"); end

    if (ph2 && !ready_seen)
      begin before_ready++; note("PH2 high before READY was taken"); end
    else if (ph2 && !clk && !long_pulse)
      begin ph2_low_half++; note("PH2 high in the clock-low half outside a linear cycle"); end
    else if (ph2 !== pulse)
      begin wrong_cycle++; note(pulse ? "PH2 low in a cycle that runs" : "PH2 high in a cycle that skips"); end

    if (ph2 && ph2_rise >= 0.0 && $realtime - ph2_rise > PERIOD + 0.01)
      begin ph2_too_long++; note("PH2 high for longer than one clock period"); end

    if (en && cycle_open && !cycle_runs && (!ph1 || ph2))
      begin skip_left_ph1++; note("a skipped cycle left PH1"); end
  endtask

  // Report the rules and the coverage
  function automatic void report();
    $display("%s: overlap %0d, enable_low %0d, unknown %0d, before_ready %0d, wrong_cycle %0d, ph2_low_half %0d, ph1_rule %0d, skip_left_ph1 %0d, ph2_too_long %0d",
             NAME, overlap, enable_low, unknown, before_ready, wrong_cycle, ph2_low_half, ph1_rule,
             skip_left_ph1, ph2_too_long);
    $display("%s: cycles run %0d, skipped %0d (held by READY %0d), ambiguous edges %0d",
             NAME, cycles_run, cycles_skipped, cycles_held_by_ready, ambiguous_edges);
    $display("%s: linear cycles at 10 MHz %0d (without PUMP_REQ %0d), skip cycles at 20 MHz %0d (back to back %0d)",
             NAME, linear_cycles, linear_without_request, skip_cycles, skip_back_to_back);
    $display("%s: mode changes to linear %0d, to skip %0d, delayed by a cycle in progress %0d",
             NAME, mode_to_linear, mode_to_skip, mode_changes_delayed);
    $display("%s: EN falls %0d (in PH2 %0d, in a linear PH2 with clock low %0d, clock low %0d), EN rises with clock high %0d, late READY %0d, input changes near an edge %0d",
             NAME, en_falls, en_falls_in_ph2, en_falls_in_linear_ph2, en_falls_clock_low,
             en_rises_clock_high, late_ready_starts, near_edge_changes);
  endfunction

endmodule
