// Emrip controller activity for power

`timescale 1ns / 1ps

module power_tb;

  localparam realtime HALF = 25.0;

  // LINEAR high with every linear cycle run (100 uA), or low with no cycle requested (no load)
  parameter bit LINEAR = 1'b1;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic pump_req = 1'b0;
  logic linear = LINEAR;
  logic ready = 1'b1;
  logic ph1, ph2;

  emrip_controller dut (.*);

  always #HALF clk = ~clk;

  // Release EN between edges, then record 4 us of steady running
  initial begin
    #(3.3 * HALF) en = 1'b1;
    #1000;
    $dumpfile("power.vcd");
    $dumpvars(0, dut);
    #4000;
    $dumpflush;
    $finish;
  end

endmodule
