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

// Buffer of a larger kit cell, kept by the flow
(* keep_hierarchy *)
module pestac_wide_buffer (
  input  logic in,
  output logic out
);

  assign out = in;

endmodule

// Photon flip-flop and its replica, kept as one kit cell of strong drive
(* keep_hierarchy *)
module pestac_flop (
  input  logic clock,
  input  logic clear_n,
  input  logic d,
  output logic q
);

  always_ff @(posedge clock or negedge clear_n) begin
    if (!clear_n)
      q <= 1'b0;
    else
      q <= d;
  end

endmodule

// STOP inverter, one kept kit cell
(* keep_hierarchy *)
module pestac_inverter (
  input  logic in,
  output logic out
);

  assign out = ~in;

endmodule

// CHARGE gate, START and not FINISH
// The flow builds it from kept kit cells chosen so that START and FINISH
// reach CHARGE in the same time at every corner.
(* keep_hierarchy *)
module pestac_charge_gate (
  input  logic start,
  input  logic finish,
  output logic charge
);

  assign charge = start & ~finish;

endmodule
