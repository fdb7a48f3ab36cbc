// Matched delay line of kept buffers
module pestac_delay #(
  parameter int STAGES = 4
) (
  input  logic in,
  output logic out
);

  // The flow maps each stage to one kit buffer and keeps it. The delay comes
  // from those cells and is zero in RTL simulation.
  (* keep *) logic [STAGES:0] tap;

  assign tap[0] = in;

  for (genvar i = 0; i < STAGES; i++) begin : chain
    (* keep *) pestac_buffer buffer (.in(tap[i]), .out(tap[i + 1]));
  end

  assign out = tap[STAGES];

endmodule

(* keep_hierarchy *)
module pestac_buffer (
  input  logic in,
  output logic out
);

  assign out = in;

endmodule
