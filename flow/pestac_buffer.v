// One stage of the matched delay lines, as a fixed kit buffer
(* keep_hierarchy *)
module pestac_buffer (
  input  in,
  output out
);

  (* keep *) sky130_fd_sc_hd__buf_2 cell (.A(in), .X(out));

endmodule
