// Self-checking bench for pestac_ctrl
`timescale 1ps/1ps

module tb_pestac_ctrl;

  localparam int CLK_PERIOD  = 6250;
  localparam int STOP_PERIOD = 20000;
  localparam int STOP_FALL   = 11437;
  localparam int FRAME_EDGES = 320;
  localparam int FRAMES      = 12;
  localparam int NEVER       = 1000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       frame = 1'b0;
  logic       photon = 1'b0;
  logic       stop = 1'b1;
  logic [6:0] gray;
  logic       comp = 1'b0;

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

  pestac_ctrl dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .frame      (frame),
    .\event     (photon),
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

  // Verdicts
  int passed = 0;
  int failed = 0;

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic int gray_to_binary(input logic [6:0] value);
    logic [6:0] result;
    result[6] = value[6];
    for (int i = 5; i >= 0; i--)
      result[i] = result[i + 1] ^ value[i];
    return result;
  endfunction

  // Stimulus plan per frame
  // Events are offsets in ps from edge 0 of the frame in which the stage
  // observes; a target of NEVER keeps the comparator low for the whole ramp.
  int target [FRAMES] = '{0, 0, 0, 127, 12, NEVER, 12, 64, 1, 126, 5, 0};
  int first_event [FRAMES];
  int second_event [FRAMES];

  initial begin
    for (int f = 0; f < FRAMES; f++) begin
      first_event[f]  = 200000 + 37 * 1013 * f;
      second_event[f] = -1;
    end

    // frames with no EVENT
    first_event[1] = -1;
    first_event[9] = -1;

    // only the first EVENT counts: one inside the charge, one after it
    second_event[2] = 0;
    second_event[6] = 0;

    // last photon of a window, a second one after the disarm but before STOP
    second_event[8] = 1;
  end

  // Clock, STOP and frame
  always #(CLK_PERIOD / 2) clk = ~clk;

  initial begin
    #(STOP_FALL - STOP_PERIOD / 2);
    forever begin
      stop = 1'b1;
      #(STOP_PERIOD / 2);
      stop = 1'b0;
      #(STOP_PERIOD / 2);
    end
  end

  // Reference edge count, Gray counter and photons
  // One block keeps the edge count, the Gray count and the photon launch in
  // order; GRAY changes by a nonblocking assignment so the logic samples the
  // value of the previous strobe.
  int edge_number = FRAME_EDGES - 1;
  int frame_index = -1;
  logic [6:0] binary;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= 7'd127;
    end else begin
      if (frame) begin
        edge_number = 0;
        frame_index = frame_index + 1;
        if (frame_index < FRAMES)
          launch(frame_index, $time);
      end else if (edge_number < FRAME_EDGES - 1) begin
        edge_number = edge_number + 1;
      end

      if (frame_index >= 0 && edge_number == 8)
        binary <= 7'd0;
      else if (binary != 7'd127)
        binary <= binary + 7'd1;
    end
  end

  assign gray = binary ^ (binary >> 1);

  function automatic logic [6:0] expected_gray(input int n);
    int count;
    count = (n - 8 > 127) ? 127 : n - 8;
    return count ^ (count >> 1);
  endfunction

  // Behavioural comparator
  // The decision follows each strobe by 300 ps and holds outside the ramp, so
  // a stale high from a full-scale conversion is still there at edge 8.
  int ramp_steps = 0;

  always @(posedge clk) begin
    if (charge_ref)
      ramp_steps = ramp_steps + 1;
    else
      ramp_steps = 0;
    if (charge_ref && frame_index >= 0 && frame_index < FRAMES) begin
      int level;
      int goal;
      level = ramp_steps - 1;
      goal  = target[frame_index];
      comp <= #300 (level >= goal);
    end
  end

  // Photons
  // A photon a little before a falling STOP must end at that edge; frame 3
  // puts its photon 40 ps ahead of one.
  function automatic longint next_stop_fall(input longint at);
    longint m;
    m = (at - STOP_FALL + STOP_PERIOD) / STOP_PERIOD;
    return STOP_FALL + m * STOP_PERIOD;
  endfunction

  longint event_time [FRAMES];
  longint stop_time [FRAMES];

  initial begin
    for (int f = 0; f < FRAMES; f++) begin
      event_time[f] = -1;
      stop_time[f]  = -1;
    end
  end

  task automatic launch(input int f, input longint start_time);
    fork
      begin
        longint at;
        longint fall;
        longint disarm;
        if (first_event[f] >= 0) begin
          at = start_time + first_event[f];
          if (f == 3)
            at = next_stop_fall(at) - 40;
          if (second_event[f] == 1) begin
            disarm = start_time + (FRAME_EDGES - 1) * CLK_PERIOD;
            fall = next_stop_fall(disarm + 1000);
            at = (fall - STOP_PERIOD < disarm - 1000) ? disarm - 1000 : fall - STOP_PERIOD + 100;
          end
          event_time[f] = at;
          fall = next_stop_fall(at);
          stop_time[f] = fall;
          #(at - $time);
          photon = 1'b1;
          if (second_event[f] == 1) begin
            #200;
            photon = 1'b0;
            #(disarm + 1000 - $time);
            photon = 1'b1;
            #200;
          end else if (second_event[f] == 0) begin
            #200;
            photon = 1'b0;
            #(fall - $time - 300);
            photon = 1'b1;
            #600;
            photon = 1'b0;
            #3000;
            photon = 1'b1;
            #500;
          end else begin
            #2000;
          end
          photon = 1'b0;
        end
      end
    join_none
  endtask

  // CHARGE pulses
  int     pulses [2][FRAMES];
  longint rise_time [2];
  longint width [2][FRAMES];
  int     window [2];

  initial begin
    for (int s = 0; s < 2; s++)
      for (int f = 0; f < FRAMES; f++) begin
        pulses[s][f] = 0;
        width[s][f]  = -1;
      end
  end

  always @(posedge charge1) begin
    rise_time[0] = $time;
    window[0] = frame_index;
    if (frame_index >= 0 && frame_index < FRAMES)
      pulses[0][frame_index]++;
  end

  always @(negedge charge1)
    if (window[0] >= 0 && window[0] < FRAMES)
      width[0][window[0]] = $time - rise_time[0];

  always @(posedge charge2) begin
    rise_time[1] = $time;
    window[1] = frame_index;
    if (frame_index >= 0 && frame_index < FRAMES)
      pulses[1][frame_index]++;
  end

  always @(negedge charge2)
    if (window[1] >= 0 && window[1] < FRAMES)
      width[1][window[1]] = $time - rise_time[1];

  // Unknown outputs
  int unknowns = 0;
  logic [23:0] outputs;

  assign outputs = {charge1, charge2, charge_ref, reset1, reset2, reset_ref,
                    park1, park2, code1, code2, hit1, hit2};

  always @(outputs or posedge clk or negedge clk)
    if (rst_n && $isunknown(outputs))
      unknowns++;

  // Frame sequence against the reference model
  int sequence_errors = 0;
  string sequence_detail = "";
  int park_fall_edge [2][FRAMES];
  int reset_ref_fall_edge [FRAMES];
  int park_stage [FRAMES];
  logic park_before [2];
  logic reset_ref_before;
  logic [6:0] code_before [2];
  int hold_errors = 0;

  initial
    for (int f = 0; f < FRAMES; f++) begin
      park_fall_edge[0][f] = -1;
      park_fall_edge[1][f] = -1;
      reset_ref_fall_edge[f] = -1;
      park_stage[f] = 0;
    end

  task automatic expect_bit(input string name, input logic actual, input logic wanted);
    if (actual !== wanted) begin
      sequence_errors++;
      if (sequence_detail == "")
        sequence_detail = $sformatf("%s is %b at edge %0d of frame %0d, expected %b",
                                    name, actual, edge_number, frame_index, wanted);
    end
  endtask

  always @(posedge clk) begin
    park_before[0]   = park1;
    park_before[1]   = park2;
    reset_ref_before = reset_ref;
    code_before[0]   = code1;
    code_before[1]   = code2;
    #1;
    if (frame_index >= 0 && frame_index < FRAMES) begin
      int n;
      int observer;
      int converter;
      logic [1:0] stage_park;
      logic [1:0] stage_reset;
      logic [1:0] park_now;
      logic [1:0] reset_now;

      n = edge_number;
      observer = frame_index % 2;
      converter = 1 - observer;
      stage_park[observer]  = 1'b1;
      stage_park[converter] = !(n >= 4 && n <= 137);
      stage_reset[observer] = 1'b0;
      stage_reset[converter] = (n >= 138) || (frame_index == 0);
      park_now  = {park2, park1};
      reset_now = {reset2, reset1};

      expect_bit("RESET_REF", reset_ref, !(n >= 7 && n <= 137));
      expect_bit("CHARGE_REF", charge_ref, n >= 7 && n <= 136);
      expect_bit("PARK1", park_now[0], stage_park[0]);
      expect_bit("PARK2", park_now[1], stage_park[1]);
      expect_bit("RESET1", reset_now[0], stage_reset[0]);
      expect_bit("RESET2", reset_now[1], stage_reset[1]);
      if (n >= 8)
        expect_bit("GRAY matches", gray == expected_gray(n), 1'b1);

      for (int s = 0; s < 2; s++)
        if (park_before[s] && !park_now[s]) begin
          park_fall_edge[s][frame_index] = n;
          park_stage[frame_index] = s + 1;
        end
      if (reset_ref_before && !reset_ref)
        reset_ref_fall_edge[frame_index] = n;

      if (code1 !== code_before[0] && observer == 0)
        hold_errors++;
      if (code2 !== code_before[1] && observer == 1)
        hold_errors++;
    end
  end

  // Converted codes, sampled after edge 140 of each frame
  int code_seen [2][FRAMES];
  logic hit_seen [2][FRAMES];

  always @(posedge clk) begin
    #2;
    if (frame_index >= 0 && frame_index < FRAMES && edge_number == 140) begin
      code_seen[0][frame_index] = gray_to_binary(code1);
      code_seen[1][frame_index] = gray_to_binary(code2);
      hit_seen[0][frame_index]  = hit1;
      hit_seen[1][frame_index]  = hit2;
    end
  end

  // Run
  initial begin
    #20000;
    rst_n = 1'b1;

    repeat (7) @(negedge clk);
    for (int f = 0; f < FRAMES; f++) begin
      frame = 1'b1;
      @(negedge clk);
      frame = 1'b0;
      repeat (FRAME_EDGES - 1) @(negedge clk);
    end
    repeat (10) @(negedge clk);

    report();
    $finish(0);
  end

  task automatic report();
    string name;
    int    spacing;

    verdict("frame sequence", sequence_errors == 0,
            $sformatf("%0d mismatches, first: %s", sequence_errors, sequence_detail));

    for (int f = 0; f < FRAMES; f++) begin
      automatic int converter = 1 - (f % 2);
      automatic int wanted_stage = converter + 1;
      spacing = reset_ref_fall_edge[f] - park_fall_edge[converter][f];
      verdict($sformatf("park ahead of reset, frame %0d", f),
              park_fall_edge[converter][f] >= 0 && spacing >= 3,
              $sformatf("PARK%0d fell at edge %0d, RESET_REF at edge %0d",
                        wanted_stage, park_fall_edge[converter][f], reset_ref_fall_edge[f]));
      verdict($sformatf("alternation, frame %0d", f), park_stage[f] == wanted_stage,
              $sformatf("stage %0d converted, expected stage %0d", park_stage[f], wanted_stage));
    end

    verdict("codes held outside conversion", hold_errors == 0,
            $sformatf("%0d changes of the observing stage's code", hold_errors));

    // Conversions
    for (int f = 1; f < FRAMES; f++) begin
      automatic int converter = 1 - (f % 2);
      automatic int wanted = target[f] > 127 ? 127 : target[f];
      automatic logic saw = first_event[f - 1] >= 0;
      if (f >= 2 && target[f - 1] >= 127)
        name = $sformatf("code after full scale, frame %0d, stage %0d", f, converter + 1);
      else if (!saw)
        name = $sformatf("code with no EVENT, frame %0d, stage %0d", f, converter + 1);
      else
        name = $sformatf("code %0d, frame %0d, stage %0d", target[f], f, converter + 1);
      verdict(name, code_seen[converter][f] == wanted,
              $sformatf("read %0d, expected %0d", code_seen[converter][f], wanted));
      verdict($sformatf("hit, frame %0d, stage %0d", f, converter + 1),
              hit_seen[converter][f] === saw,
              $sformatf("HIT%0d is %b, expected %b", converter + 1, hit_seen[converter][f], saw));
    end

    verdict("first frame converts the unused stage", code_seen[1][0] == 0 && hit_seen[1][0] === 1'b0,
            $sformatf("CODE2 %0d, HIT2 %b", code_seen[1][0], hit_seen[1][0]));

    // Charge pulses
    for (int f = 0; f < FRAMES - 1; f++) begin
      automatic int observer = f % 2;
      automatic int other = 1 - observer;
      automatic int expected_pulses = first_event[f] >= 0 ? 1 : 0;
      automatic longint wanted_width = stop_time[f] - event_time[f];
      if (second_event[f] == 1)
        name = $sformatf("EVENT after the disarm leaves CHARGE alone, frame %0d", f);
      else if (second_event[f] == 0)
        name = $sformatf("only the first EVENT counts, frame %0d", f);
      else if (f == 3)
        name = $sformatf("photon just before a falling STOP, frame %0d", f);
      else if (expected_pulses == 0)
        name = $sformatf("no CHARGE without EVENT, frame %0d", f);
      else
        name = $sformatf("CHARGE%0d width, frame %0d", observer + 1, f);
      verdict(name,
              pulses[observer][f] == expected_pulses && pulses[other][f] == 0 &&
              (expected_pulses == 0 || width[observer][f] == wanted_width),
              $sformatf("%0d pulses on the observer, %0d on the converter, width %0d ps, expected %0d ps",
                        pulses[observer][f], pulses[other][f], width[observer][f], wanted_width));
    end

    verdict("outputs known after reset", unknowns == 0,
            $sformatf("%0d unknown output samples", unknowns));

    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
  endtask

endmodule
