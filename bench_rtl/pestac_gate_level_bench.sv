// Gate-level bench: the routed conversion control with the flow's delays around the real-number model
`timescale 1ps/1ps

module pestac_gate_level_bench;

  // Sources, 50 % points in ps
  // CLK, STOP, RST_N and the photon pulse are those of the model bench. FRAME rises 1 ns after a
  // rising CLK, inside the 2 ns that the flow's constraints give it, where the channel benches put it
  // half a CLK period later.
  localparam real CLK_FIRST_RISE  = 1050.0;
  localparam real CLK_PERIOD      = 6250.0;
  localparam real STOP_FIRST_FALL = 2750.0;
  localparam real STOP_PERIOD     = 20000.0;
  localparam real FRAME_FIRST     = 45800.0;
  localparam real FRAME_WIDTH     = 6250.0;
  localparam real FRAME_PERIOD    = 2000000.0;
  localparam real RESET_END       = 20050.0;
  localparam real EVENT_WIDTH     = 2000.0;
  // Banks are read this long after each FRAME, as the model bench reads them.
  localparam real READ_AFTER      = 900000.0;

  logic clk;
  logic stop;
  logic frame;
  logic rst_n;
  logic photon_event;
  logic comp;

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

  pestac_bench logic_bench (
    .digital_in  ({photon_event, stop, clk, frame, rst_n, comp}),
    .digital_out ({charge1, charge2, charge_ref, reset1, reset2, reset_ref,
                   park1, park2, code1, code2, hit1, hit2})
  );

  pestac_model analog (
    .clk        (clk),
    .charge1    (charge1),
    .charge2    (charge2),
    .charge_ref (charge_ref),
    .reset1     (reset1),
    .reset2     (reset2),
    .reset_ref  (reset_ref),
    .park1      (park1),
    .park2      (park2),
    .comp       (comp)
  );

  // Delays of one corner
  string sdf_path;
  string events_path;

  initial begin
    if (!$value$plusargs("sdf=%s", sdf_path) || !$value$plusargs("events=%s", events_path))
      $fatal(1, "pestac_gate_level_bench: needs +sdf=FILE +events=FILE");
    $sdf_annotate(sdf_path, logic_bench.ctrl);
  end

  // Clock, STOP, FRAME and reset
  initial begin
    clk = 1'b0;
    #(CLK_FIRST_RISE);
    forever begin
      clk = 1'b1;
      #(CLK_PERIOD / 2.0);
      clk = 1'b0;
      #(CLK_PERIOD / 2.0);
    end
  end

  initial begin
    stop = 1'b1;
    #(STOP_FIRST_FALL);
    forever begin
      stop = 1'b0;
      #(STOP_PERIOD / 2.0);
      stop = 1'b1;
      #(STOP_PERIOD / 2.0);
    end
  end

  initial begin
    frame = 1'b0;
    #(FRAME_FIRST);
    forever begin
      frame = 1'b1;
      #(FRAME_WIDTH);
      frame = 1'b0;
      #(FRAME_PERIOD - FRAME_WIDTH);
    end
  end

  initial begin
    rst_n = 1'b0;
    #(RESET_END);
    rst_n = 1'b1;
  end

  // Photons
  int  events_file;
  real event_time;
  real last_event;
  int  event_count;

  initial begin
    photon_event = 1'b0;
    last_event   = -1.0;
    event_count  = 0;
    #1;
    events_file = $fopen(events_path, "r");
    if (events_file == 0)
      $fatal(1, "pestac_gate_level_bench: cannot open %s", events_path);
    while ($fscanf(events_file, "%f", event_time) == 1) begin
      if (event_time <= last_event + EVENT_WIDTH || event_time < $realtime)
        $fatal(1, "pestac_gate_level_bench: EVENT at %0.1f ps is not after the last one", event_time);
      #(event_time - $realtime);
      photon_event = 1'b1;
      last_event   = event_time;
      event_count  = event_count + 1;
      #(EVENT_WIDTH);
      photon_event = 1'b0;
    end
    if (!$feof(events_file))
      $fatal(1, "pestac_gate_level_bench: unreadable line in %s after %0d events", events_path, event_count);
    $fclose(events_file);
    #(2.0 * FRAME_PERIOD);
    $display("events %0d", event_count);
    $finish;
  end

  // Edges at the logic's pins, and the banks
  always @(posedge photon_event) $display("edge event rise %0.1f", $realtime);
  always @(negedge stop)         $display("edge stop fall %0.1f", $realtime);
  always @(posedge charge1)      $display("edge charge1 rise %0.1f", $realtime);
  always @(negedge charge1)      $display("edge charge1 fall %0.1f", $realtime);
  always @(posedge charge2)      $display("edge charge2 rise %0.1f", $realtime);
  always @(negedge charge2)      $display("edge charge2 fall %0.1f", $realtime);

  always @(posedge frame) begin
    #(READ_AFTER);
    $display("bank %0.1f %0d %0d %0d %0d", $realtime, code1, hit1, code2, hit2);
  end

endmodule
