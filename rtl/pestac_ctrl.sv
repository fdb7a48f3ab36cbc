// Conversion control for the two charging stages of one Pestac channel. The
// stages swap every frame: one observes, where the first armed EVENT starts
// CHARGE and the next falling STOP ends it, while the other converts, where
// the reference ramp runs against its held voltage and the Gray count of the
// first high comparator decision is banked. Edge n is the n-th CLK rising edge
// after the one that samples FRAME high, which is edge 0.
//
// A photon flip-flop marks the first armed EVENT and a replica of it rises at
// every falling STOP, through matched lines, so the stop flip-flop that the
// replica clocks samples the mark at the falling STOP itself. CHARGE rises one
// clock-to-Q after the mark and falls one clock-to-Q after the replica. None of
// this timing shows in zero-delay RTL simulation.
module pestac_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       frame,
  // event is a SystemVerilog keyword, hence the escaped name
  input  logic       \event ,
  input  logic       stop,
  input  logic [6:0] gray,
  input  logic       comp,
  output logic       charge1,
  output logic       charge2,
  output logic       charge_ref,
  output logic       reset1,
  output logic       reset2,
  output logic       reset_ref,
  output logic       park1,
  output logic       park2,
  output logic [6:0] code1,
  output logic [6:0] code2,
  output logic       hit1,
  output logic       hit2
);

  // Frame edges
  localparam logic [8:0] PARK_LOW    = 9'd4;
  localparam logic [8:0] RAMP_START  = 9'd7;
  localparam logic [8:0] FIRST_VOTE  = 9'd9;
  localparam logic [8:0] LAST_VOTE   = 9'd136;
  localparam logic [8:0] RAMP_END    = 9'd137;
  localparam logic [8:0] PARK_HIGH   = 9'd138;
  localparam logic [8:0] LAST_EDGE   = 9'd319;

  // Shortest stage reset, about twelve time constants of Cs through its reset switch
  localparam logic [8:0] RESET_EDGES = 9'd16;

  // Gray of count 127, as the counter holds it after the ramp
  localparam logic [6:0] FULL_SCALE  = 7'b1000000;

  logic [8:0] edge_count;
  logic [8:0] edge_next;
  logic       observer;
  logic       observer_next;
  logic       short_reset;
  logic       banked;

  logic [1:0] armed;
  logic [1:0] stage_reset;
  logic [1:0] park;
  logic [1:0] hit;
  logic [1:0][6:0] code;

  logic [1:0] photon;
  logic [1:0] mark;
  logic [1:0] start;
  logic [1:0] finish;
  logic [1:0] charge;
  logic       event_late;
  logic       stop_clock;
  logic       stop_late;
  logic       replica;
  logic       replica_clear;
  logic       replica_copy;
  logic       rearm;

  // Edge counter and stage select
  assign edge_next     = frame ? 9'd0 :
                         (edge_count == LAST_EDGE) ? LAST_EDGE : edge_count + 9'd1;
  assign observer_next = frame ? ~observer : observer;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_count <= LAST_EDGE;
      observer   <= 1'b1;
    end else begin
      edge_count <= edge_next;
      observer   <= observer_next;
    end
  end

  // Early FRAME
  // The new observer was reset at edge 138 of the frame that ends, so a FRAME
  // before edge 154 gives it less than RESET_EDGES of reset, and one before
  // edge 138 none at all, with its held voltage and flip-flops still set. Its
  // reset then runs to edge RESET_EDGES of the new frame and its window opens
  // there.
  assign short_reset = frame && edge_count < PARK_HIGH + RESET_EDGES - 9'd1;

  // Observation window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed <= 2'b00;
    end else if (edge_next == 9'd0) begin
      armed <= short_reset ? 2'b00 : observer_next ? 2'b10 : 2'b01;
    end else if (edge_next == RESET_EDGES) begin
      armed <= observer_next ? 2'b10 : 2'b01;
    end else if (edge_next == LAST_EDGE) begin
      armed <= 2'b00;
    end
  end

  // Stage reset and park
  // Edge 0 also parks the new observer, and resets the reference below, in
  // case an early FRAME cut the last conversion short.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage_reset <= 2'b11;
      park        <= 2'b11;
    end else begin
      if (edge_next == 9'd0) begin
        stage_reset[observer_next] <= short_reset;
        park[observer_next]        <= 1'b1;
      end

      if (edge_next == RESET_EDGES)
        stage_reset[observer_next] <= 1'b0;

      if (edge_next == PARK_LOW)
        park[~observer_next] <= 1'b0;

      if (edge_next == PARK_HIGH) begin
        park[~observer_next]        <= 1'b1;
        stage_reset[~observer_next] <= 1'b1;
      end
    end
  end

  // Reference ramp
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_ref  <= 1'b1;
      charge_ref <= 1'b0;
    end else if (edge_next == RAMP_START) begin
      reset_ref  <= 1'b0;
      charge_ref <= 1'b1;
    end else if (edge_next == RAMP_END) begin
      charge_ref <= 1'b0;
    end else if (edge_next == PARK_HIGH || edge_next == 9'd0) begin
      reset_ref  <= 1'b1;
      charge_ref <= 1'b0;
    end
  end

  // Code banking
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      banked  <= 1'b0;
      code    <= '0;
      hit     <= 2'b00;
    end else if (edge_next == RAMP_START) begin
      banked <= 1'b0;
    end else if (edge_next >= FIRST_VOTE && edge_next <= LAST_VOTE) begin
      if (comp && !banked) begin
        banked               <= 1'b1;
        code[~observer_next] <= gray;
      end
    end else if (edge_next == RAMP_END) begin
      hit[~observer_next] <= mark[~observer_next];
      if (!banked)
        code[~observer_next] <= FULL_SCALE;
    end
  end

  // Photon and stop timing
  pestac_delay    event_delay (.in(\event ), .out(event_late));
  pestac_inverter stop_invert (.in(stop), .out(stop_clock));
  pestac_delay    stop_delay  (.in(stop_clock), .out(stop_late));

  // Replica of the photon flip-flops
  // The rising STOP sets rearm, which clears the replica, whose low output
  // clears rearm again. A clear released by STOP itself would race the
  // replica's own clock edge.
  assign replica_clear = rearm | !rst_n;

  pestac_flop replica_flop (.clock(stop_late), .clear_n(!replica_clear), .d(1'b1), .q(replica));

  // The replica drives two flip-flop pins and one buffer, as a photon
  // flip-flop does. Everything else hangs behind that buffer.
  pestac_wide_buffer replica_load (.in(replica), .out(replica_copy));

  always_ff @(negedge stop_clock or negedge replica_copy) begin
    if (!replica_copy)
      rearm <= 1'b0;
    else
      rearm <= 1'b1;
  end

  for (genvar k = 0; k < 2; k++) begin : stage
    pestac_flop photon_flop (.clock(event_late), .clear_n(!stage_reset[k]), .d(mark[k] | armed[k]),
                             .q(photon[k]));

    pestac_buffer photon_load (.in(photon[k]), .out(mark[k]));

    always_ff @(posedge photon[k] or posedge stage_reset[k]) begin
      if (stage_reset[k])
        start[k] <= 1'b0;
      else
        start[k] <= 1'b1;
    end

    always_ff @(posedge replica or posedge stage_reset[k]) begin
      if (stage_reset[k])
        finish[k] <= 1'b0;
      else
        finish[k] <= photon[k];
    end

    pestac_charge_gate gate (.start(start[k]), .finish(finish[k]), .charge(charge[k]));
  end

  // Outputs
  assign charge1 = charge[0];
  assign charge2 = charge[1];
  assign reset1  = stage_reset[0];
  assign reset2  = stage_reset[1];
  assign park1   = park[0];
  assign park2   = park[1];
  assign code1   = code[0];
  assign code2   = code[1];
  assign hit1    = hit[0];
  assign hit2    = hit[1];

endmodule
