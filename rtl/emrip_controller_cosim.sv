// Emrip controller co-simulation wrapper

// ngspice's Verilator bridge reorders scalar ports, so the pins travel as one vector each way.
// The bridge maps the first pin of an instance's bracket to the vector's top bit, so the
// concatenations below read in the deck's order: [clk en pump_req linear ready] and [ph1 ph2].
module emrip_controller_cosim (
  input  logic [4:0] pins_in,
  output logic [1:0] pins_out
);

  logic clk, en, pump_req, linear, ready, ph1, ph2;

  assign {clk, en, pump_req, linear, ready} = pins_in;
  assign pins_out = {ph1, ph2};

  emrip_controller controller (
    .clk      (clk),
    .en       (en),
    .pump_req (pump_req),
    .linear   (linear),
    .ready    (ready),
    .ph1      (ph1),
    .ph2      (ph2)
  );

endmodule
