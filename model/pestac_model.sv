// Real-number model of the Pestac analog channel, with the transistor
// channel's ports towards the conversion control. Each charging stage holds
// V = Vos + S*(t_charge - t_d) when its CHARGE falls and then droops, the
// reference follows a table of V against the time since CHARGE_REF rose, and
// the comparator decides VREF > V + Voff(V) at each CLK edge while a pair is
// unparked. Every figure comes from a parameter file that pestac/fit.py writes
// from block runs at one corner, with times in ns and voltages in V.
`timescale 1ps/1ps

module pestac_model #(
  parameter int MAX_POINTS = 2048,
  parameter int MAX_LEVELS = 8
) (
  input  logic clk,
  input  logic charge1,
  input  logic charge2,
  input  logic charge_ref,
  input  logic reset1,
  input  logic reset2,
  input  logic reset_ref,
  input  logic park1,
  input  logic park2,
  output logic comp
);

  // Fitted parameters, index 1 and 2 by stage
  real pedestal [1:2];
  real slope    [1:2];
  real delay    [1:2];
  real droop    [1:2];

  int  levels   [1:2];
  real offset_level [0:2*MAX_LEVELS-1];
  real offset       [0:2*MAX_LEVELS-1];

  int  points;
  real reference_time  [0:MAX_POINTS-1];
  real reference_volts [0:MAX_POINTS-1];
  real reference_step;

  real decision_delay;

  // Parameter file
  // Icarus scans words into vectors, not strings. A comment line starts with "# ".
  string               path;
  int                  file;
  int                  found;
  logic [8*32-1:0]     key;
  logic [8*256-1:0]    rest;
  int                  stage;
  real                 first;
  real                 second;

  // Every scalar starts unset, so a parameter missing from the file is caught.
  localparam real UNSET = 1.0e300;

  initial begin
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "pestac_model: no +parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "pestac_model: cannot open %s", path);

    points         = 0;
    levels[1]      = 0;
    levels[2]      = 0;
    decision_delay = UNSET;
    for (int k = 1; k <= 2; k++) begin
      pedestal[k] = UNSET;
      slope[k]    = UNSET;
      delay[k]    = UNSET;
      droop[k]    = UNSET;
    end

    while (!$feof(file)) begin
      found = $fscanf(file, "%s", key);
      if (found != 1)
        break;

      if (key == "#") begin
        found = $fgets(rest, file);
      end else if (key == "reference") begin
        if ($fscanf(file, "%f %f", first, second) != 2 || points == MAX_POINTS)
          $fatal(1, "pestac_model: bad reference line in %s", path);
        reference_time[points]  = first;
        reference_volts[points] = second;
        points = points + 1;
      end else if (key == "offset") begin
        if ($fscanf(file, "%d %f %f", stage, first, second) != 3 || stage < 1 || stage > 2 ||
            levels[stage] == MAX_LEVELS)
          $fatal(1, "pestac_model: bad offset line in %s", path);
        offset_level[(stage - 1) * MAX_LEVELS + levels[stage]] = first;
        offset[(stage - 1) * MAX_LEVELS + levels[stage]]       = second;
        levels[stage] = levels[stage] + 1;
      end else if (key == "decision_delay") begin
        if ($fscanf(file, "%f", first) != 1)
          $fatal(1, "pestac_model: bad decision_delay in %s", path);
        decision_delay = first;
      end else begin
        if ($fscanf(file, "%d %f", stage, first) != 2 || stage < 1 || stage > 2)
          $fatal(1, "pestac_model: bad line '%0s' in %s", key, path);
        case (key)
          "pedestal": pedestal[stage] = first;
          "slope":    slope[stage]    = first;
          "delay":    delay[stage]    = first;
          "droop":    droop[stage]    = first;
          default:    $fatal(1, "pestac_model: unknown key '%0s' in %s", key, path);
        endcase
      end
    end
    $fclose(file);

    for (int k = 1; k <= 2; k++)
      if (pedestal[k] == UNSET || slope[k] == UNSET || delay[k] == UNSET || droop[k] == UNSET)
        $fatal(1, "pestac_model: %s lacks a parameter of stage %0d", path, k);
    // The logic registers COMP at the next CLK edge, so a slower decision is no conversion.
    if (decision_delay == UNSET || decision_delay <= 0.0 || decision_delay >= 6.0)
      $fatal(1, "pestac_model: decision_delay missing or outside 0 to 6 ns in %s", path);
    if (points < 2 || levels[1] < 1 || levels[2] < 1)
      $fatal(1, "pestac_model: %s needs a reference table and an offset for each stage", path);
    for (int k = 1; k <= 2; k++)
      for (int i = 1; i < levels[k]; i++)
        if (offset_level[(k - 1) * MAX_LEVELS + i] <= offset_level[(k - 1) * MAX_LEVELS + i - 1])
          $fatal(1, "pestac_model: offset levels of stage %0d must rise in %s", k, path);
    // The table is read by index at every strobe, so its times must be evenly spaced.
    reference_step = (reference_time[points - 1] - reference_time[0]) / (points - 1);
    if (reference_step <= 0.0)
      $fatal(1, "pestac_model: reference times must rise in %s", path);
    for (int i = 1; i < points; i++)
      if ((reference_time[i] - reference_time[0] - i * reference_step) > 1.0e-6 * reference_step ||
          (reference_time[i] - reference_time[0] - i * reference_step) < -1.0e-6 * reference_step)
        $fatal(1, "pestac_model: reference times are not evenly spaced in %s", path);
  end

  function automatic real now_ns();
    return $realtime / 1000.0;
  endfunction

  // Reference ramp
  real ramp_start;
  real ramp_frozen;
  bit  ramping;

  function automatic real ramp_volts(real t);
    int  i;
    real place;
    place = (t - reference_time[0]) / reference_step;
    if (place <= 0.0)
      return reference_volts[0];
    if (place >= points - 1)
      return reference_volts[points - 1];
    i = $rtoi(place);
    return reference_volts[i] + (reference_volts[i + 1] - reference_volts[i]) * (place - i);
  endfunction

  function automatic real vref(real t);
    if (ramping)
      return ramp_volts(t - ramp_start);
    if (reset_ref)
      return 0.0;
    return ramp_frozen;
  endfunction

  always @(posedge charge_ref) begin
    ramp_start = now_ns();
    ramping    = 1;
  end

  always @(negedge charge_ref) begin
    if (ramping)
      ramp_frozen = ramp_volts(now_ns() - ramp_start);
    ramping = 0;
  end

  // Charging stages
  // A stage holds 0 V in reset, its pedestal once released, and its line once CHARGE has fallen. The comparator's
  // offset is taken at the level held, since droop moves it by far less than the offset's own change with level.
  real charge_start [1:2];
  real held         [1:2];
  real held_since   [1:2];
  real held_offset  [1:2];

  task automatic released(int k);
    held[k]        = pedestal[k];
    held_since[k]  = now_ns();
    held_offset[k] = threshold_offset(k, held[k]);
  endtask

  task automatic charged(int k);
    held[k]        = pedestal[k] + slope[k] * (now_ns() - charge_start[k] - delay[k]);
    held_since[k]  = now_ns();
    held_offset[k] = threshold_offset(k, held[k]);
  endtask

  always @(negedge reset1) released(1);
  always @(negedge reset2) released(2);
  always @(posedge charge1) charge_start[1] = now_ns();
  always @(posedge charge2) charge_start[2] = now_ns();
  always @(negedge charge1) charged(1);
  always @(negedge charge2) charged(2);

  // Comparator
  // Voff is interpolated in the held voltage between the fitted levels and kept flat beyond them.
  function automatic real threshold_offset(int k, real v);
    int base;
    base = (k - 1) * MAX_LEVELS;
    if (levels[k] == 1 || v <= offset_level[base])
      return offset[base];
    for (int i = 1; i < levels[k]; i++)
      if (v <= offset_level[base + i])
        return offset[base + i - 1] + (offset[base + i] - offset[base + i - 1]) *
               (v - offset_level[base + i - 1]) / (offset_level[base + i] - offset_level[base + i - 1]);
    return offset[base + levels[k] - 1];
  endfunction

  int  selected;
  real now;
  real held_now;
  bit  decision;

  initial comp = 1'b0;

  // A decision reaches COMP only if the strobe window is still open then.
  always @(posedge clk) begin
    selected = !park1 ? 1 : !park2 ? 2 : 0;
    if (selected != 0) begin
      now      = now_ns();
      held_now = ((selected == 1) ? reset1 : reset2) ? 0.0 :
                 held[selected] + droop[selected] * (now - held_since[selected]) / 1000.0;
      decision = vref(now) > held_now + held_offset[selected];
      #(decision_delay * 1000.0);
      if (!(park1 && park2))
        comp = decision;
    end
  end

  // Output latch cleared while both pairs are parked
  always @(park1 or park2)
    if (park1 && park2)
      comp = 1'b0;

endmodule
