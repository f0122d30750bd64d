// Emrip controller co-simulation wrapper

// ngspice's Verilator bridge reorders scalar ports, so the pins travel as one vector each way.
// The bridge maps the first pin of an instance's bracket to the vector's top bit, so the
// concatenations below read in the deck's order: [clk en pump_req linear] and [ph1 ph2].
module emrip_controller_cosim (
  input  logic [3:0] pins_in,
  output logic [1:0] pins_out
);

  logic clk, en, pump_req, linear, ph1, ph2;

  assign {clk, en, pump_req, linear} = pins_in;
  assign pins_out = {ph1, ph2};

  emrip_controller controller (
    .clk      (clk),
    .en       (en),
    .pump_req (pump_req),
    .linear   (linear),
    .ph1      (ph1),
    .ph2      (ph2)
  );

endmodule
