// Emrip controller testbench, inside the real-number model

`timescale 1ns / 1ps

module model_tb;

  localparam realtime HALF = 25.0;
  localparam realtime STEP_OFFSET = 0.25;

  logic clk = 1'b0;
  logic en = 1'bx;
  real  vin = 1.5;
  real  iload = 0.0;
  real  vout;
  logic pump_req, linear, ready, ph1, ph2;
  bit   done = 1'b0;

  emrip_model dut (
    .clk      (clk),
    .en       (en),
    .vin      (vin),
    .iload    (iload),
    .vout     (vout),
    .pump_req (pump_req),
    .linear   (linear),
    .ready    (ready),
    .ph1      (ph1),
    .ph2      (ph2)
  );

  // Watch the controller instance's own pins
  emrip_controller_checker #(.NAME("model")) monitor (
    .clk      (dut.controller.clk),
    .en       (dut.controller.en),
    .pump_req (dut.controller.pump_req),
    .linear   (dut.controller.linear),
    .ready    (dut.controller.ready),
    .ph1      (dut.controller.ph1),
    .ph2      (dut.controller.ph2)
  );

  // Offset the clock by half a model step
  // The model moves its outputs on its own 0.5 ns steps, and an input that moves at the very
  // clock edge is a race in a zero-delay simulation.
  initial begin
    #(STEP_OFFSET);
    forever #HALF clk = ~clk;
  end

  task automatic hold(realtime microseconds);
    #(microseconds * 1000.0);
    $display("model: %0.2f us, vout %0.4f V, iload %0.1f uA, en %b, linear %b",
             $realtime / 1000.0, vout, iload * 1e6, en, linear);
  endtask

  // Drop EN 5 ns into the next PH2, or after 2 us without one
  task automatic drop_in_ph2();
    fork
      begin
        @(posedge ph2);
        #5.0;
      end
      #2000.0;
    join_any
    disable fork;
    en = 1'b0;
  endtask

  // Step the load and toggle EN, every change about 7 ns clear of a clock edge
  initial begin
    #7.3 en = 1'b0;
    hold(0.5);
    en = 1'b1;
    iload = 10e-6;
    hold(10.0);
    iload = 100e-6;
    hold(6.0);
    iload = 10e-6;
    hold(5.0);
    en = 1'b0;
    hold(1.0);
    en = 1'b1;
    hold(5.0);
    iload = 50e-6;
    hold(4.0);
    drop_in_ph2();
    hold(0.1);
    en = 1'b1;
    iload = 100e-6;
    vin = 1.35;
    hold(4.0);
    vin = 1.6;
    iload = 0.0;
    hold(3.0);
    done = 1'b1;
  end

  // Report and judge coverage at the end
  initial begin
    int shortfall;
    wait (done);
    #(4 * HALF);
    monitor.report();
    shortfall = 0;
    if (monitor.cycles_run < 100)        shortfall++;
    if (monitor.cycles_skipped < 20)     shortfall++;
    if (monitor.linear_cycles < 10)      shortfall++;
    if (monitor.skip_cycles < 20)        shortfall++;
    if (monitor.mode_to_linear < 1)      shortfall++;
    if (monitor.mode_to_skip < 1)        shortfall++;
    if (monitor.ambiguous_edges != 0)    shortfall++;
    if (monitor.en_falls < 2)            shortfall++;
    if (monitor.en_falls_in_ph2 < 1)     shortfall++;
    $display("model: coverage shortfalls %0d", shortfall);
    $display("model: failures %0d", monitor.failures() + shortfall);
    $finish;
  end

endmodule
