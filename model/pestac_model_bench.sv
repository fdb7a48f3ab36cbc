// Model bench: the conversion control with its bench Gray counter around the real-number model
`timescale 1ps/1ps

module pestac_model_bench;

  // Timing sources of the channel benches, 50 % points in ps
  localparam real CLK_FIRST_RISE  = 1050.0;
  localparam real CLK_PERIOD      = 6250.0;
  localparam real STOP_FIRST_FALL = 2750.0;
  localparam real FRAME_FIRST     = 47925.0;
  localparam real FRAME_WIDTH     = 6250.0;
  localparam real RESET_END       = 20050.0;
  localparam real EVENT_WIDTH     = 2000.0;
  // Banks are read this long after the FRAME that follows a photon, as pestac/measure.py reads them.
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

  // Run settings
  real   stop_period;
  real   frame_period;
  string events_path;

  initial begin
    if (!$value$plusargs("stop_period=%f", stop_period) || !$value$plusargs("frame_period=%f", frame_period) ||
        !$value$plusargs("events=%s", events_path))
      $fatal(1, "pestac_model_bench: needs +stop_period=PS +frame_period=PS +events=FILE");
  end

  // Clock, STOP, FRAME and reset
  initial begin
    clk = 1'b0;
    #1;
    #(CLK_FIRST_RISE - 1.0);
    forever begin
      clk = 1'b1;
      #(CLK_PERIOD / 2.0);
      clk = 1'b0;
      #(CLK_PERIOD / 2.0);
    end
  end

  initial begin
    stop = 1'b1;
    #1;
    #(STOP_FIRST_FALL - 1.0);
    forever begin
      stop = 1'b0;
      #(stop_period / 2.0);
      stop = 1'b1;
      #(stop_period / 2.0);
    end
  end

  initial begin
    frame = 1'b0;
    #1;
    #(FRAME_FIRST - 1.0);
    forever begin
      frame = 1'b1;
      #(FRAME_WIDTH);
      frame = 1'b0;
      #(frame_period - FRAME_WIDTH);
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
      $fatal(1, "pestac_model_bench: cannot open %s", events_path);
    while ($fscanf(events_file, "%f", event_time) == 1) begin
      if (event_time <= last_event + EVENT_WIDTH || event_time < $realtime)
        $fatal(1, "pestac_model_bench: EVENT at %0.1f ps is not after the last one", event_time);
      #(event_time - $realtime);
      photon_event = 1'b1;
      last_event   = event_time;
      event_count  = event_count + 1;
      #(EVENT_WIDTH);
      photon_event = 1'b0;
    end
    if (!$feof(events_file))
      $fatal(1, "pestac_model_bench: unreadable line in %s after %0d events", events_path, event_count);
    $fclose(events_file);
    #(2.0 * frame_period);
    $display("events %0d", event_count);
    $finish;
  end

  // Conversions
  // A stage takes a photon when the logic's photon flip-flop of that stage sets, and its bank is read in the
  // next frame. CHARGE cannot mark it: an EVENT on the very edge of a falling STOP sets the start and stop
  // flip-flops together in zero-delay RTL, so CHARGE never pulses and the stage converts its reset level.
  int  taken_stage;
  real taken_event;
  int  read_stage;
  real read_event;

  initial taken_stage = 0;

  always @(posedge logic_bench.ctrl.photon[0]) begin
    taken_stage = 1;
    taken_event = last_event;
  end

  always @(posedge logic_bench.ctrl.photon[1]) begin
    taken_stage = 2;
    taken_event = last_event;
  end

  always @(posedge frame) begin
    if (taken_stage != 0) begin
      read_stage  = taken_stage;
      read_event  = taken_event;
      taken_stage = 0;
      #(READ_AFTER);
      $display("conversion %0.1f %0d %0d %0d", read_event, read_stage,
               read_stage == 1 ? code1 : code2, read_stage == 1 ? hit1 : hit2);
    end
  end

endmodule
