// Logic bench for ngspice d_cosim: bench Gray counter around pestac_ctrl
`timescale 1ps/1ps

module pestac_bench (
  input  logic [5:0]  digital_in,
  output logic [23:0] digital_out
);

  // Port packing
  // d_cosim hands the first node of its bracketed list to the most significant
  // bit of the vector and the last node to bit 0, checked with a probe module
  // in ngspice 45; the node lists in logic_cosim.spice follow this order.
  logic       photon_event;
  logic       stop;
  logic       clk;
  logic       frame;
  logic       rst_n;
  logic       comp;
  logic       charge1;
  logic       charge2;
  logic       charge_ref;
  logic       reset1;
  logic       reset2;
  logic       reset_ref;
  logic       park1;
  logic       park2;
  logic [6:0] code1;
  logic [6:0] code2;
  logic       hit1;
  logic       hit2;

  assign {photon_event, stop, clk, frame, rst_n, comp} = digital_in;

  assign digital_out = {charge1, charge2, charge_ref, reset1, reset2, reset_ref,
                        park1, park2, code1, code2, hit1, hit2};

  // Gray counter
  logic [8:0] edge_count;
  logic [6:0] binary;
  logic [6:0] gray;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_count <= 9'd319;
      binary     <= 7'd127;
    end else begin
      edge_count <= frame ? 9'd0 : (edge_count == 9'd319) ? edge_count : edge_count + 9'd1;
      if (!frame && edge_count == 9'd7)
        binary <= 7'd0;
      else if (binary != 7'd127)
        binary <= binary + 7'd1;
    end
  end

  assign gray = binary ^ (binary >> 1);

  pestac_ctrl ctrl (
    .clk        (clk),
    .rst_n      (rst_n),
    .frame      (frame),
    .\event     (photon_event),
    .stop       (stop),
    .gray       (gray),
    .comp       (comp),
    .charge1    (charge1),
    .charge2    (charge2),
    .charge_ref (charge_ref),
    .reset1     (reset1),
    .reset2     (reset2),
    .reset_ref  (reset_ref),
    .park1      (park1),
    .park2      (park2),
    .code1      (code1),
    .code2      (code2),
    .hit1       (hit1),
    .hit2       (hit2)
  );

endmodule
