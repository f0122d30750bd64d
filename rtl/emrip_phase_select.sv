// Emrip PH2 select

(* keep_hierarchy *)
module emrip_phase_select (
  input  logic slow,
  input  logic close_linear,
  input  logic close_skip,
  output logic ph2
);

  assign ph2 = slow ? close_linear : close_skip;

endmodule
