`timescale 1ns/1ps

module crail_channel_model (
  input  logic       rst,
  input  logic [3:0] b,
  input  logic       testen,
  input  logic       en,
  input  real        vtest,
  input  real        iin,
  output real        col,
  output real        ctia,
  output real        vin,
  output logic       driven
);

  localparam int POINTS = 64;
  localparam real STEP = 1.0e-9;

  // bank, test unit and node capacitances
  real c [0:3];
  real ct;
  real cin;
  real cout;

  // ota: open-loop gain and transconductance against the output level
  real vref;
  real offset;
  real out_low;
  real out_high;
  real table_vout [0:POINTS-1];
  real table_gm [0:POINTS-1];
  real table_gain [0:POINTS-1];
  real table_rest [0:POINTS-1];
  integer table_count;

  // buffer
  real buffer_offset;
  real buffer_tau;
  real buffer_slew_rise;
  real buffer_slew_fall;

  // clamp
  real clamp_onset;
  real clamp_slope;

  // standby and wake
  real wake_time;
  real en_rise;
  logic en_last;
  logic rst_last;
  integer early_releases;

  real plate;
  real plate_step;
  real selected;
  real current_in;
  real current_out;
  real determinant;
  real step_in;
  real step_out;
  real rate;

  initial begin
    c[0] = 0.3074e-12;
    c[1] = 0.6128e-12;
    c[2] = 1.2238e-12;
    c[3] = 2.4452e-12;
    ct = 0.150e-12;
    cin = 1.30e-12;
    cout = 1.0e-12;
    vref = 0.8;
    offset = 0.0;
    out_low = 0.45;
    out_high = 2.75;
    table_count = 2;
    table_vout[0] = 0.45;
    table_vout[1] = 2.75;
    table_gm[0] = 200.0e-6;
    table_gm[1] = 200.0e-6;
    table_gain[0] = 3000.0;
    table_gain[1] = 3000.0;
    buffer_offset = 0.0;
    buffer_tau = 60.0e-9;
    buffer_slew_rise = 10.0e6;
    buffer_slew_fall = 10.0e6;
    clamp_onset = 0.25;
    clamp_slope = 20.0e-6 / 0.15;
    wake_time = 5.0e-6;
    load_parameters();
    settle_rest();

    ctia = vref + offset;
    vin = ctia;
    col = ctia + buffer_offset;
    plate = 0.0;
  end

  task automatic load_parameters();
    string path;
    string name;
    string line;
    integer file;
    integer count;
    real value;
    real gm;
    real gain;

    if (!$value$plusargs("crail_params=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    table_count = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() < 2) continue;
      count = $sscanf(line, "%s %g %g %g", name, value, gm, gain);
      if (count < 2) $fatal(1, "unreadable line in %s: %s", path, line);
      if (name == "ota") begin
        if (count != 4 || table_count == POINTS) $fatal(1, "bad ota line in %s: %s", path, line);
        if (table_count > 0 && value <= table_vout[table_count-1])
          $fatal(1, "ota levels in %s do not rise: %s", path, line);
        table_vout[table_count] = value;
        table_gm[table_count] = gm;
        table_gain[table_count] = gain;
        table_count++;
      end
      else if (name == "c0") c[0] = value;
      else if (name == "c1") c[1] = value;
      else if (name == "c2") c[2] = value;
      else if (name == "c3") c[3] = value;
      else if (name == "ct") ct = value;
      else if (name == "cin") cin = value;
      else if (name == "cout") cout = value;
      else if (name == "vref") vref = value;
      else if (name == "offset") offset = value;
      else if (name == "out_low") out_low = value;
      else if (name == "out_high") out_high = value;
      else if (name == "buffer_offset") buffer_offset = value;
      else if (name == "buffer_tau") buffer_tau = value;
      else if (name == "buffer_slew_rise") buffer_slew_rise = value;
      else if (name == "buffer_slew_fall") buffer_slew_fall = value;
      else if (name == "clamp_onset") clamp_onset = value;
      else if (name == "clamp_slope") clamp_slope = value;
      else if (name == "wake_time") wake_time = value;
      else $fatal(1, "unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    if (table_count < 2) $fatal(1, "%s holds fewer than two ota levels", path);
  endtask

  task set_offset(input real volts);
    offset = volts;
    settle_rest();
  endtask

  function automatic real lookup(input real vout, input integer which);
    integer i;
    real fraction;
    real low;
    real high;
    i = 1;
    while (i < table_count - 1 && vout > table_vout[i]) i++;
    fraction = (vout - table_vout[i-1]) / (table_vout[i] - table_vout[i-1]);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    case (which)
      0: begin low = table_gm[i-1]; high = table_gm[i]; end
      1: begin low = table_gain[i-1]; high = table_gain[i]; end
      default: begin low = table_rest[i-1]; high = table_rest[i]; end
    endcase
    return low + (high - low) * fraction;
  endfunction

  // input level at which the ota rests at each output level, dvin = -dvout / gain from vref
  task automatic settle_rest();
    integer i;
    integer start;
    start = 0;
    while (start < table_count - 1 && table_vout[start + 1] <= vref) start++;
    table_rest[start] = vref + offset
      + (table_vout[start] - vref) * (-1.0 / table_gain[start]);
    for (i = start + 1; i < table_count; i++)
      table_rest[i] = table_rest[i-1] - (table_vout[i] - table_vout[i-1])
        * 0.5 * (1.0 / table_gain[i] + 1.0 / table_gain[i-1]);
    for (i = start - 1; i >= 0; i--)
      table_rest[i] = table_rest[i+1] + (table_vout[i+1] - table_vout[i])
        * 0.5 * (1.0 / table_gain[i] + 1.0 / table_gain[i+1]);
  endtask

  function automatic real feedback();
    integer k;
    feedback = 0.0;
    for (k = 0; k < 4; k++) if (b[k]) feedback += c[k];
  endfunction

  // capacitance that constant-current integration reads on range k
  function automatic real loop_capacitance(input integer k, input real vout = 1.55);
    return c[k] + (c[k] + cin + ct) / lookup(vout, 1);
  endfunction

  function automatic real clamp_current(input real node);
    return node < clamp_onset ? clamp_slope * (clamp_onset - node) : 0.0;
  endfunction

  // an en that is high from the start is a channel already awake, as at an operating point
  initial begin
    en_rise = -1.0e30;
    en_last = 1'b1;
    rst_last = 1'b1;
    early_releases = 0;
  end

  // a frame released while the ota and buffer still settle from standby is counted, not modelled.
  // a release with EN low starts no frame, since standby rests with RST low
  task automatic check_wake();
    if (en === 1'b1 && en_last === 1'b0) en_rise = $realtime;
    if (rst === 1'b0 && rst_last === 1'b1 && en === 1'b1) begin
      if (($realtime - en_rise) * 1.0e-9 < wake_time) begin
        early_releases++;
        $display("crail_channel_model: reset released at %.0f ns, %.0f ns after EN rose, within the wake time",
                 $realtime, $realtime - en_rise);
      end
    end
    en_last = en;
    rst_last = rst;
  endtask

  // in standby the ota and buffer are off, so CTIA and COL are not driven and COL keeps its charge
  assign driven = en === 1'b1;

  always #(STEP * 1.0e9) begin
    check_wake();
    plate_step = (testen ? vtest : 0.0) - plate;
    plate += plate_step;
    selected = feedback();

    // charge into IN and the ota's output current into OUT over one step
    current_in = (clamp_current(vin) - iin) * STEP + ct * plate_step;
    current_out = driven ? lookup(ctia, 0) * (lookup(ctia, 2) - vin) * STEP : 0.0;

    if (rst) begin
      // reset switch joins IN and OUT, unselected plates follow OUT
      step_out = (current_in + current_out) / (cin + ct + cout);
      ctia += step_out;
      vin = ctia;
    end else if ((ctia >= out_high && current_out > 0.0) || (ctia <= out_low && current_out < 0.0)) begin
      // ota at the end of its range, OUT stands still
      vin += current_in / (cin + ct + selected);
    end else begin
      // [cin + ct + C, -C; -C, C + cout] [dvin; dvout] = [charge in; charge out]
      determinant = (cin + ct + selected) * (selected + cout) - selected * selected;
      step_in = ((selected + cout) * current_in + selected * current_out) / determinant;
      step_out = (selected * current_in + (cin + ct + selected) * current_out) / determinant;
      vin += step_in;
      ctia += step_out;
      if (ctia > out_high) ctia = out_high;
      if (ctia < out_low) ctia = out_low;
    end

    // buffer, a first-order lag inside its slew limits
    rate = driven ? (ctia + buffer_offset - col) / buffer_tau : 0.0;
    if (rate > buffer_slew_rise) rate = buffer_slew_rise;
    if (rate < -buffer_slew_fall) rate = -buffer_slew_fall;
    col += rate * STEP;
  end

endmodule
