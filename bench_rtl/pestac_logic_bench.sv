// Self-checking bench of the conversion control around the real-number model
`timescale 1ps/1ps

module pestac_logic_bench;

  // Bench timing in ps, in the phase of the channel benches
  localparam real CLK_PERIOD      = 6250.0;
  localparam real CLK_FIRST_RISE  = 1050.0;
  localparam real STOP_PERIOD     = 20000.0;
  localparam real STOP_FIRST_FALL = 2750.0;
  localparam real FIRST_EDGE      = 51050.0;
  localparam real LSB             = 156.25;
  localparam real EVENT_WIDTH     = 1000.0;
  localparam real RESET_FALL      = 10000.0;
  localparam real RESET_RISE      = 20050.0;
  localparam real RESET_LENGTH    = 100000.0;
  localparam real SETTLE          = 1000.0;
  localparam real NEVER           = 1.0e30;

  // Frame rules of the conversion control
  localparam int FRAME_EDGES = 320;
  localparam int SHORT_FRAME = 154;
  localparam int LATE_OPEN   = 16;

  localparam int FRAMES      = 25;
  localparam int MAX_PHOTONS = 32;

  // Cases
  localparam int NORMAL      = 0;
  localparam int FULL_SCALE  = 1;
  localparam int NO_PHOTON   = 2;
  localparam int TWO_PHOTONS = 3;
  localparam int BESIDE_STOP = 4;
  localparam int EARLY_FRAME = 5;
  localparam int MID_RESET   = 6;
  localparam int PARK_ORDER  = 7;
  localparam int CASES       = 8;

  string case_name [CASES];
  int    case_checks [CASES];
  int    case_failures [CASES];

  initial begin
    case_name[NORMAL]      = "normal frames";
    case_name[FULL_SCALE]  = "frame after full scale";
    case_name[NO_PHOTON]   = "frame with no photon";
    case_name[TWO_PHOTONS] = "two photons in one window";
    case_name[BESIDE_STOP] = "photon beside a falling STOP";
    case_name[EARLY_FRAME] = "FRAME arriving early";
    case_name[MID_RESET]   = "reset in mid-frame";
    case_name[PARK_ORDER]  = "PARK against RESET_REF";
    for (int i = 0; i < CASES; i++) begin
      case_checks[i]   = 0;
      case_failures[i] = 0;
    end
  end

  task automatic check(input int which, input bit ok, input string detail);
    case_checks[which]++;
    if (!ok) begin
      case_failures[which]++;
      $display("FAIL %0s: %0s", case_name[which], detail);
    end
  endtask

  // Logic and model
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

  logic [23:0] outputs;
  assign outputs = {charge1, charge2, charge_ref, reset1, reset2, reset_ref,
                    park1, park2, code1, code2, hit1, hit2};

  // Output values under reset: CHARGE low, RESET and PARK high, banks clear
  localparam logic [23:0] RESET_OUTPUTS = {3'b000, 3'b111, 2'b11, 7'd0, 7'd0, 2'b00};

  function automatic string output_name(input int bit_index);
    if (bit_index >= 16)
      case (bit_index)
        23: return "CHARGE1";
        22: return "CHARGE2";
        21: return "CHARGE_REF";
        20: return "RESET1";
        19: return "RESET2";
        18: return "RESET_REF";
        17: return "PARK1";
        default: return "PARK2";
      endcase
    if (bit_index >= 9)
      return $sformatf("CODE1[%0d]", bit_index - 9);
    if (bit_index >= 2)
      return $sformatf("CODE2[%0d]", bit_index - 2);
    return bit_index == 1 ? "HIT1" : "HIT2";
  endfunction

  function automatic int gray_to_binary(input logic [6:0] value);
    logic [6:0] result;
    result[6] = value[6];
    for (int i = 5; i >= 0; i--)
      result[i] = result[i + 1] ^ value[i];
    return result;
  endfunction

  // Frame plan
  int  frame_length [FRAMES];
  int  frame_case   [FRAMES];
  int  reset_edge   [FRAMES];
  real edge_zero    [FRAMES];
  real reset_time   [FRAMES];

  int  photons;
  int  photon_frame [MAX_PHOTONS];
  real photon_time  [MAX_PHOTONS];
  real photon_delay [MAX_PHOTONS];

  function automatic real edge_time(input int frame_index, input int edge_number);
    return edge_zero[frame_index] + edge_number * CLK_PERIOD;
  endfunction

  // First falling STOP after a time
  // The bench leaves one fall out, so that a charge runs past the end of the range.
  real left_out;

  function automatic real next_stop_fall(input real at);
    real fall;
    fall = STOP_FIRST_FALL + ($floor((at - STOP_FIRST_FALL) / STOP_PERIOD) + 1.0) * STOP_PERIOD;
    return fall == left_out ? fall + STOP_PERIOD : fall;
  endfunction

  function automatic int code_of(input real delay);
    int code;
    code = $rtoi($floor(delay / LSB));
    return code > 127 ? 127 : code;
  endfunction

  task automatic photon_at(input int frame_index, input real at);
    if (photons == MAX_PHOTONS || (photons > 0 && at < photon_time[photons - 1] + 2.0 * EVENT_WIDTH))
      $fatal(1, "pestac_logic_bench: photon %0d of the plan is out of order", photons);
    photon_frame[photons] = frame_index;
    photon_time[photons]  = at;
    photon_delay[photons] = next_stop_fall(at) - at;
    photons++;
  endtask

  // A photon the given number of LSB ahead of the first falling STOP it can reach after an edge
  task automatic photon_ahead(input int frame_index, input int edge_number, input real delay_lsb);
    real fall;
    fall = next_stop_fall(edge_time(frame_index, edge_number) + SETTLE + delay_lsb * LSB);
    photon_at(frame_index, fall - delay_lsb * LSB);
  endtask

  // A photon the given ps after (or ahead of, if negative) a falling STOP that follows an edge
  task automatic photon_beside_stop(input int frame_index, input int edge_number, input real offset);
    photon_at(frame_index, next_stop_fall(edge_time(frame_index, edge_number) + SETTLE + 1000.0) + offset);
  endtask

  initial begin
    photons  = 0;
    left_out = NEVER;
    for (int g = 0; g < FRAMES; g++) begin
      frame_length[g] = FRAME_EDGES;
      reset_edge[g]   = -1;
    end

    // A FRAME at edge 100 cuts a conversion short, 138 still does, 153 leaves
    // the new observer 15 edges of reset and 154 gives it the full 16.
    frame_length[13] = 100;
    frame_length[15] = 138;
    frame_length[16] = 153;
    frame_length[17] = 154;
    reset_edge[19]   = 200;
    reset_edge[21]   = 30;

    edge_zero[0] = FIRST_EDGE;
    for (int g = 1; g < FRAMES; g++)
      edge_zero[g] = edge_time(g - 1, frame_length[g - 1]);
    for (int g = 0; g < FRAMES; g++)
      reset_time[g] = reset_edge[g] < 0 ? NEVER : edge_time(g, reset_edge[g]) + 2.0 * SETTLE;

    frame_case[0] = NORMAL;       photon_ahead(0, 40, 12.5);
    frame_case[1] = NORMAL;       photon_ahead(1, 100, 64.5);
    frame_case[2] = NORMAL;       photon_ahead(2, 300, 115.5);
    frame_case[3] = NORMAL;       photon_ahead(3, 1, 2.5);
    frame_case[4] = FULL_SCALE;   photon_ahead(4, 60, 127.5);
    frame_case[5] = FULL_SCALE;   photon_ahead(5, 60, 0.5);

    // Past the range: no decision ends this conversion, so code 127 is banked at edge 137.
    frame_case[6] = FULL_SCALE;
    left_out = next_stop_fall(edge_time(6, 60) + SETTLE + 10.5 * LSB);
    photon_at(6, left_out - 10.5 * LSB);

    frame_case[7] = NO_PHOTON;
    frame_case[8] = NO_PHOTON;    photon_at(8, edge_time(8, 319) + 2000.0);

    // The second photon lands inside the charge and the third after it
    frame_case[9] = TWO_PHOTONS;
    photon_ahead(9, 60, 40.5);
    photon_at(9, photon_time[photons - 1] + 3000.0);
    photon_ahead(9, 200, 10.5);

    frame_case[10] = BESIDE_STOP; photon_beside_stop(10, 100, 200.0);
    frame_case[11] = BESIDE_STOP; photon_beside_stop(11, 100, -200.0);

    frame_case[12] = NORMAL;      photon_ahead(12, 70, 44.5);

    // Frames 16 and 17 each put a photon into the held reset of the new observer.
    frame_case[13] = EARLY_FRAME; photon_ahead(13, 50, 90.5);
    frame_case[14] = EARLY_FRAME; photon_ahead(14, 30, 50.5);
    frame_case[15] = EARLY_FRAME; photon_ahead(15, 40, 20.5);
    frame_case[16] = EARLY_FRAME; photon_ahead(16, 5, 60.5);
    frame_case[17] = EARLY_FRAME; photon_ahead(17, 10, 70.5); photon_ahead(17, 40, 30.5);
    frame_case[18] = EARLY_FRAME; photon_ahead(18, 1, 5.5);

    // Reset after a conversion, then in the middle of one, with a photon after each reset
    frame_case[19] = MID_RESET;   photon_ahead(19, 100, 70.5); photon_ahead(19, 250, 9.5);
    frame_case[20] = MID_RESET;   photon_ahead(20, 20, 33.5);
    frame_case[21] = MID_RESET;   photon_ahead(21, 200, 100.5);
    frame_case[22] = MID_RESET;   photon_ahead(22, 100, 80.5);

    // Last photon before the window closes at edge 319
    frame_case[23] = NORMAL;      photon_at(23, edge_time(23, 318) + 3000.0);
    frame_case[24] = NORMAL;
  end

  // Expected frames
  // We replay the frame rules here: stages alternate, and the first frame
  // after a reset makes stage 1 the observer. After a frame shorter than
  // SHORT_FRAME the new observer stays in reset to edge LATE_OPEN and its
  // window opens there. A stage converts what it took in its last window,
  // unless a reset came in between.
  int  observer [FRAMES];
  int  open_edge [FRAMES];
  bit  converter_released [FRAMES];
  bit  read_bank [FRAMES];
  int  expected_code [FRAMES];
  bit  expected_hit [FRAMES];
  int  taken [FRAMES];

  initial begin
    bit after_reset;
    int previous;
    bit released [1:2];
    int held [1:2];
    int converter;
    real window_open;
    real window_close;

    #1;
    after_reset = 1'b1;
    previous    = 0;
    released[1] = 1'b0;
    released[2] = 1'b0;
    held[1]     = -1;
    held[2]     = -1;

    for (int g = 0; g < FRAMES; g++) begin
      observer[g] = after_reset ? 1 : 3 - previous;
      converter   = 3 - observer[g];
      open_edge[g] = (!after_reset && frame_length[g - 1] < SHORT_FRAME) ? LATE_OPEN : 0;

      converter_released[g] = released[converter];
      expected_hit[g]  = released[converter] && held[converter] >= 0;
      expected_code[g] = expected_hit[g] ? code_of(photon_delay[held[converter]]) : 0;
      read_bank[g]     = frame_length[g] > 137 && (reset_edge[g] < 0 || reset_edge[g] > 137);

      window_open  = edge_time(g, open_edge[g]);
      window_close = edge_time(g, frame_length[g] < FRAME_EDGES - 1 ? frame_length[g] : FRAME_EDGES - 1);
      if (reset_time[g] < window_close)
        window_close = reset_time[g];
      taken[g] = -1;
      for (int p = photons - 1; p >= 0; p--)
        if (photon_frame[p] == g && photon_time[p] > window_open && photon_time[p] < window_close)
          taken[g] = p;
      released[observer[g]] = 1'b1;
      held[observer[g]]     = taken[g];

      if (frame_length[g] > 138 && (reset_edge[g] < 0 || reset_edge[g] >= 138)) begin
        released[converter] = 1'b0;
        held[converter]     = -1;
      end

      after_reset = reset_edge[g] >= 0;
      if (after_reset) begin
        released[1] = 1'b0;
        released[2] = 1'b0;
        held[1]     = -1;
        held[2]     = -1;
      end
      previous = observer[g];
    end
  end

  // Clock, STOP, FRAME, reset and photons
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
      if ($realtime != left_out)
        stop = 1'b0;
      #(STOP_PERIOD / 2.0);
      stop = 1'b1;
      #(STOP_PERIOD / 2.0);
    end
  end

  initial begin
    frame = 1'b0;
    #2;
    for (int g = 0; g < FRAMES; g++) begin
      #(edge_zero[g] - CLK_PERIOD / 2.0 - $realtime);
      frame = 1'b1;
      #(CLK_PERIOD);
      frame = 1'b0;
    end
  end

  // RST_N stays high for the first 10 ns, so the first reset is a real falling edge on unknown state.
  initial begin
    rst_n = 1'b1;
    #(RESET_FALL);
    rst_n = 1'b0;
    #(RESET_RISE - RESET_FALL);
    rst_n = 1'b1;
    for (int g = 0; g < FRAMES; g++)
      if (reset_edge[g] >= 0) begin
        #(reset_time[g] - $realtime);
        rst_n = 1'b0;
        #(RESET_LENGTH);
        rst_n = 1'b1;
      end
  end

  initial begin
    photon_event = 1'b0;
    #2;
    for (int p = 0; p < photons; p++) begin
      #(photon_time[p] - $realtime);
      photon_event = 1'b1;
      #(EVENT_WIDTH);
      photon_event = 1'b0;
    end
  end

  // Frame at a time, -1 before the first
  function automatic int frame_at(input real at);
    int found;
    found = -1;
    for (int g = 0; g < FRAMES; g++)
      if (edge_zero[g] <= at)
        found = g;
    return found;
  endfunction

  // Control nets at every edge
  localparam int SIGNALS = 6;
  string signal_name [SIGNALS];
  int    wrong_edges [FRAMES * SIGNALS];
  int    first_wrong [FRAMES * SIGNALS];
  int    bank_changes [FRAMES];
  int    edge_samples [FRAMES];
  int    reset_wrong [FRAMES + 1];
  int    reset_samples [FRAMES + 1];
  logic [7:0] bank_at_start [FRAMES];
  int    code_read [FRAMES];
  logic  hit_read [FRAMES];
  bit    bank_was_read [FRAMES];

  initial begin
    signal_name[0] = "PARK1";
    signal_name[1] = "PARK2";
    signal_name[2] = "RESET1";
    signal_name[3] = "RESET2";
    signal_name[4] = "RESET_REF";
    signal_name[5] = "CHARGE_REF";
    for (int i = 0; i < FRAMES * SIGNALS; i++) begin
      wrong_edges[i] = 0;
      first_wrong[i] = -1;
    end
    for (int g = 0; g <= FRAMES; g++) begin
      reset_wrong[g]   = 0;
      reset_samples[g] = 0;
    end
    for (int g = 0; g < FRAMES; g++) begin
      bank_changes[g]  = 0;
      edge_samples[g]  = 0;
      bank_was_read[g] = 1'b0;
    end
  end

  always @(posedge clk) begin
    int g;
    int n;
    int converter;
    logic [SIGNALS-1:0] wanted;
    logic [SIGNALS-1:0] seen;
    logic [7:0] bank;

    #(SETTLE);
    g = frame_at($realtime - SETTLE);
    if ($realtime > RESET_FALL) begin
      if (g < 0 || reset_time[g] <= $realtime) begin
        // In reset, or idle after it until the next FRAME
        reset_samples[g + 1]++;
        if (outputs !== RESET_OUTPUTS)
          reset_wrong[g + 1]++;
      end else begin
        n = $rtoi(($realtime - SETTLE - edge_zero[g]) / CLK_PERIOD + 0.5);
        converter = 3 - observer[g];
        edge_samples[g]++;

        wanted[observer[g] - 1]     = 1'b1;
        wanted[converter - 1]       = !(n >= 4 && n <= 137);
        wanted[observer[g] + 1]     = n < open_edge[g];
        wanted[converter + 1]       = n >= 138 || !converter_released[g];
        wanted[4]                   = !(n >= 7 && n <= 137);
        wanted[5]                   = n >= 7 && n <= 136;
        seen = {charge_ref, reset_ref, reset2, reset1, park2, park1};
        for (int s = 0; s < SIGNALS; s++)
          if (seen[s] !== wanted[s]) begin
            if (wrong_edges[g * SIGNALS + s] == 0)
              first_wrong[g * SIGNALS + s] = n;
            wrong_edges[g * SIGNALS + s]++;
          end

        // The observer's bank holds for the whole frame.
        bank = observer[g] == 1 ? {hit1, code1} : {hit2, code2};
        if (n == 0)
          bank_at_start[g] = bank;
        else if (bank !== bank_at_start[g])
          bank_changes[g]++;

        if (n == 137 && read_bank[g]) begin
          code_read[g]     = gray_to_binary(converter == 1 ? code1 : code2);
          hit_read[g]      = converter == 1 ? hit1 : hit2;
          bank_was_read[g] = 1'b1;
        end
      end
    end
  end

  // CHARGE pulses
  // A pulse belongs to the frame in which it rises.
  int  pulses [FRAMES * 2];
  real rise_time [FRAMES * 2];
  real pulse_width [FRAMES * 2];
  int  early_pulses;
  int  pulse_slot [1:2];

  initial begin
    early_pulses = 0;
    for (int i = 0; i < FRAMES * 2; i++) begin
      pulses[i]      = 0;
      pulse_width[i] = -1.0;
    end
  end

  task automatic charge_rose(input int stage);
    int g;
    g = frame_at($realtime);
    if (g < 0) begin
      early_pulses++;
      pulse_slot[stage] = -1;
    end else begin
      pulse_slot[stage] = g * 2 + stage - 1;
      if (pulses[pulse_slot[stage]] == 0)
        rise_time[pulse_slot[stage]] = $realtime;
      pulses[pulse_slot[stage]]++;
    end
  endtask

  task automatic charge_fell(input int stage);
    if (pulse_slot[stage] >= 0 && pulses[pulse_slot[stage]] == 1)
      pulse_width[pulse_slot[stage]] = $realtime - rise_time[pulse_slot[stage]];
  endtask

  always @(posedge charge1) charge_rose(1);
  always @(posedge charge2) charge_rose(2);
  always @(negedge charge1) charge_fell(1);
  always @(negedge charge2) charge_fell(2);

  // PARK against RESET_REF
  // A pair unparks while RESET_REF holds, at least three edges before the
  // ramp is released, and never parks while the ramp runs.
  real park_fall [1:2];

  initial begin
    park_fall[1] = NEVER;
    park_fall[2] = NEVER;
  end

  task automatic park_fell(input int stage);
    park_fall[stage] = $realtime;
    #1;
    check(PARK_ORDER, reset_ref === 1'b1,
          $sformatf("PARK%0d fell at %0.3f ns with RESET_REF at %b", stage, park_fall[stage] / 1000.0, reset_ref));
  endtask

  task automatic park_rose(input int stage);
    park_fall[stage] = NEVER;
    #1;
    check(PARK_ORDER, charge_ref === 1'b0,
          $sformatf("PARK%0d rose at %0.3f ns with CHARGE_REF at %b", stage, ($realtime - 1) / 1000.0, charge_ref));
  endtask

  always @(negedge park1) if (rst_n === 1'b1) park_fell(1);
  always @(negedge park2) if (rst_n === 1'b1) park_fell(2);
  always @(posedge park1) if (rst_n === 1'b1) park_rose(1);
  always @(posedge park2) if (rst_n === 1'b1) park_rose(2);

  always @(negedge reset_ref) begin
    real released_at;
    int  unparked;
    real lead;
    released_at = $realtime;
    #1;
    unparked = (park1 === 1'b0) + (park2 === 1'b0);
    lead = park1 === 1'b0 ? released_at - park_fall[1] : released_at - park_fall[2];
    check(PARK_ORDER, unparked == 1 && lead >= 3.0 * CLK_PERIOD - 1.0,
          $sformatf("RESET_REF fell at %0.3f ns with %0d pairs unparked, %0.3f ns after the PARK fell",
                    released_at / 1000.0, unparked, lead / 1000.0));
  end

  // Reset test
  // Every output bit is watched from the first reset on, at both CLK edges
  // and at every output change, and each one ever unknown is counted once.
  logic [23:0] ever_unknown;
  int          reset_unknowns;

  initial begin
    ever_unknown   = '0;
    reset_unknowns = 0;
  end

  task automatic look_for_unknowns();
    if ($realtime > RESET_FALL)
      for (int i = 0; i < 24; i++)
        if ($isunknown(outputs[i]) && !ever_unknown[i]) begin
          ever_unknown[i] = 1'b1;
          reset_unknowns++;
          $display("UNKNOWN %0s at %0.3f ns", output_name(i), $realtime / 1000.0);
        end
  endtask

  always @(clk or outputs or rst_n) begin
    #1;
    look_for_unknowns();
  end

  // Verdicts
  initial begin
    int converter;
    int wanted_samples;
    int read_case;
    int slot;
    int wanted_pulses;
    real wanted_width;

    #2;
    #(edge_time(FRAMES - 1, 140) - $realtime);

    for (int g = 0; g < FRAMES; g++) begin
      converter = 3 - observer[g];

      // The run ends at edge 140 of the last frame, and a reset at edge r leaves edges 0 to r.
      wanted_samples = g == FRAMES - 1 ? 140 : reset_edge[g] >= 0 ? reset_edge[g] + 1 : frame_length[g];
      check(frame_case[g], edge_samples[g] == wanted_samples,
            $sformatf("frame %0d, sampled at %0d edges, expected %0d", g, edge_samples[g], wanted_samples));

      for (int s = 0; s < SIGNALS; s++)
        check(frame_case[g], wrong_edges[g * SIGNALS + s] == 0,
              $sformatf("frame %0d, %0s wrong at %0d edges, first at edge %0d", g, signal_name[s],
                        wrong_edges[g * SIGNALS + s], first_wrong[g * SIGNALS + s]));

      check(frame_case[g], bank_changes[g] == 0,
            $sformatf("frame %0d, the bank of observing stage %0d changed at %0d edges", g, observer[g],
                      bank_changes[g]));

      // A conversion counts towards the case of the frame in which its stage observed.
      read_case = (g > 0 && observer[g - 1] == converter) ? frame_case[g - 1] : frame_case[g];
      if (read_bank[g]) begin
        $display("read frame %0d stage %0d code %0d hit %b", g, converter, code_read[g], hit_read[g]);
        check(read_case, bank_was_read[g] && code_read[g] == expected_code[g],
              $sformatf("frame %0d, stage %0d read code %0d, expected %0d", g, converter, code_read[g],
                        expected_code[g]));
        check(read_case, bank_was_read[g] && hit_read[g] === expected_hit[g],
              $sformatf("frame %0d, HIT%0d read %b, expected %b", g, converter, hit_read[g], expected_hit[g]));
      end

      slot = g * 2 + observer[g] - 1;
      wanted_pulses = taken[g] >= 0 ? 1 : 0;
      wanted_width  = taken[g] >= 0 ? photon_delay[taken[g]] : -1.0;
      check(frame_case[g], pulses[slot] == wanted_pulses &&
            (wanted_pulses == 0 || (pulse_width[slot] > wanted_width - 0.5 && pulse_width[slot] < wanted_width + 0.5)),
            $sformatf("frame %0d, CHARGE%0d pulsed %0d times for %0.1f ps, expected %0d for %0.1f ps", g, observer[g],
                      pulses[slot], pulse_width[slot], wanted_pulses, wanted_width));
      check(frame_case[g], pulses[g * 2 + converter - 1] == 0,
            $sformatf("frame %0d, CHARGE%0d of the converting stage pulsed %0d times", g, converter,
                      pulses[g * 2 + converter - 1]));

      if (reset_edge[g] >= 0)
        check(MID_RESET, reset_samples[g + 1] > 0 && reset_wrong[g + 1] == 0,
              $sformatf("frame %0d, outputs off their reset values at %0d of %0d edges after the reset", g,
                        reset_wrong[g + 1], reset_samples[g + 1]));
    end

    check(MID_RESET, reset_samples[0] > 0 && reset_wrong[0] == 0 && early_pulses == 0,
          $sformatf("outputs off their reset values at %0d of %0d edges before the first FRAME, %0d CHARGE pulses",
                    reset_wrong[0], reset_samples[0], early_pulses));

    for (int i = 0; i < CASES; i++)
      $display("case %0s: %0d checks, %0d failed", case_name[i], case_checks[i], case_failures[i]);
    $display("reset test: %0d outputs unknown after reset", reset_unknowns);
    $display("logic bench finished");
    $finish(0);
  end

endmodule
