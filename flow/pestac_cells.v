// Kit cells of the RTL's timing modules, each kept by the flow
(* keep_hierarchy *)
module pestac_buffer (
  input  in,
  output out
);

  (* keep *) sky130_fd_sc_hd__buf_2 cell (.A(in), .X(out));

endmodule

// The replica's load buffer is a size larger than a photon flip-flop's, to make up for the photon
// nets' greater length. It was chosen in OpenSTA on the routed design at ss, tt and ff.
(* keep_hierarchy *)
module pestac_wide_buffer (
  input  in,
  output out
);

  (* keep *) sky130_fd_sc_hd__buf_4 cell (.A(in), .X(out));

endmodule

// Strong drive keeps the clock-to-Q of the photon flip-flops and of their replica from following the
// length of the nets that they drive.
(* keep_hierarchy *)
module pestac_flop (
  input  clock,
  input  clear_n,
  input  d,
  output q
);

  (* keep *) sky130_fd_sc_hd__dfrtp_4 cell (.CLK(clock), .RESET_B(clear_n), .D(d), .Q(q));

endmodule

(* keep_hierarchy *)
module pestac_inverter (
  input  in,
  output out
);

  // The cell sets where the stop flip-flops sample against the falling STOP. This slow inverter was
  // chosen in OpenSTA on the routed design at ss, tt and ff.
  (* keep *) sky130_fd_sc_hd__clkinvlp_2 cell (.A(in), .Y(out));

endmodule

(* keep_hierarchy *)
module pestac_charge_gate (
  input  start,
  input  finish,
  output charge
);

  wire start_late;
  wire finish_low;
  wire charge_low;

  // A buffer on START against an inverter on FINISH makes up for the NAND's unequal edges and for
  // the replica's inverter. The sizes were chosen in OpenSTA on the routed design at ss, tt and ff.
  (* keep *) sky130_fd_sc_hd__buf_2   start_buffer  (.A(start), .X(start_late));
  (* keep *) sky130_fd_sc_hd__inv_2   finish_invert (.A(finish), .Y(finish_low));
  (* keep *) sky130_fd_sc_hd__nand2_1 gate          (.A(start_late), .B(finish_low), .Y(charge_low));
  (* keep *) sky130_fd_sc_hd__inv_1   drive         (.A(charge_low), .Y(charge));

endmodule
