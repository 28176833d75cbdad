`timescale 1ns/1ps

module crail_channel_model (
  input  logic       rst,
  input  logic [3:0] b,
  input  logic       testen,
  input  real        vtest,
  input  real        iin,
  output real        col,
  output real        ctia,
  output real        vin
);

  localparam int GAIN_POINTS = 32;
  localparam real STEP = 1.0e-9;

  // bank and input node
  real c [0:3];
  real ct;
  real cin;

  // ota
  real vref;
  real offset;
  real out_low;
  real out_high;
  real gain_vout [0:GAIN_POINTS-1];
  real gain_value [0:GAIN_POINTS-1];
  integer gain_count;
  real reset_tau;

  // buffer
  real buffer_offset;
  real buffer_tau;
  real buffer_slew_rise;
  real buffer_slew_fall;

  // clamp
  real clamp_onset;
  real clamp_slope;

  real plate;
  real dt_plate;
  real charge;
  real selected;
  real target;
  real rate;
  real step_out;
  real edge_in;

  initial begin
    c[0] = 0.3074e-12;
    c[1] = 0.6128e-12;
    c[2] = 1.2238e-12;
    c[3] = 2.4452e-12;
    ct = 0.150e-12;
    cin = 1.30e-12;
    vref = 0.8;
    offset = 0.0;
    out_low = 0.45;
    out_high = 2.75;
    gain_count = 2;
    gain_vout[0] = 0.45;
    gain_value[0] = 3000.0;
    gain_vout[1] = 2.75;
    gain_value[1] = 3000.0;
    reset_tau = 30.0e-9;
    buffer_offset = 0.0;
    buffer_tau = 60.0e-9;
    buffer_slew_rise = 10.0e6;
    buffer_slew_fall = 10.0e6;
    clamp_onset = 0.25;
    clamp_slope = 20.0e-6 / 0.15;
    load_parameters();

    ctia = vref + offset;
    vin = vref + offset;
    col = ctia + buffer_offset;
    edge_in = vin;
    plate = 0.0;
  end

  task automatic load_parameters();
    string path;
    string name;
    integer file;
    integer count;
    real value;
    real second;
    string line;

    if (!$value$plusargs("crail_params=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    gain_count = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() < 2) continue;
      count = $sscanf(line, "%s %g %g", name, value, second);
      if (count < 2) $fatal(1, "unreadable line in %s: %s", path, line);
      case (name)
        "c0": c[0] = value;
        "c1": c[1] = value;
        "c2": c[2] = value;
        "c3": c[3] = value;
        "ct": ct = value;
        "cin": cin = value;
        "vref": vref = value;
        "offset": offset = value;
        "out_low": out_low = value;
        "out_high": out_high = value;
        "reset_tau": reset_tau = value;
        "buffer_offset": buffer_offset = value;
        "buffer_tau": buffer_tau = value;
        "buffer_slew_rise": buffer_slew_rise = value;
        "buffer_slew_fall": buffer_slew_fall = value;
        "clamp_onset": clamp_onset = value;
        "clamp_slope": clamp_slope = value;
        "gain": begin
          if (count != 3 || gain_count == GAIN_POINTS) $fatal(1, "bad gain line in %s: %s", path, line);
          gain_vout[gain_count] = value;
          gain_value[gain_count] = second;
          gain_count++;
        end
        default: $fatal(1, "unknown parameter %s in %s", name, path);
      endcase
    end
    $fclose(file);
    if (gain_count < 2) $fatal(1, "%s holds fewer than two gain points", path);
  endtask

  task set_offset(input real volts);
    offset = volts;
  endtask

  // open-loop gain at an output level, linear between table points
  function automatic real gain(input real vout);
    integer i;
    if (vout <= gain_vout[0]) return gain_value[0];
    for (i = 1; i < gain_count; i++)
      if (vout <= gain_vout[i])
        return gain_value[i-1] + (gain_value[i] - gain_value[i-1])
               * (vout - gain_vout[i-1]) / (gain_vout[i] - gain_vout[i-1]);
    return gain_value[gain_count-1];
  endfunction

  function automatic real feedback();
    integer k;
    feedback = 0.0;
    for (k = 0; k < 4; k++) if (b[k]) feedback += c[k];
  endfunction

  // capacitance that constant-current integration reads on range k
  function automatic real loop_capacitance(input integer k, input real vout = 1.55);
    return c[k] + (c[k] + cin + ct) / gain(vout);
  endfunction

  function automatic real clamp_current(input real node);
    return node < clamp_onset ? clamp_slope * (clamp_onset - node) : 0.0;
  endfunction

  always #(STEP * 1.0e9) begin
    dt_plate = (testen ? vtest : 0.0) - plate;
    plate += dt_plate;
    selected = feedback();

    if (rst) begin
      // reset switch closes the ota around the node, unselected plates follow out
      ctia += (vref + offset - ctia) * STEP / reset_tau;
      vin = ctia;
      edge_in = vin;
    end else begin
      // charge leaving IN, less what the clamp returns, plus the test plate's edge
      charge = (iin - clamp_current(vin)) * STEP - ct * dt_plate;
      if (selected == 0.0) begin
        vin -= charge / (cin + ct);
      end else if ((ctia >= out_high && (charge > 0.0 || vin < edge_in))
                   || (ctia <= out_low && (charge < 0.0 || vin > edge_in))) begin
        // ota out of its range, IN takes the charge on its own capacitance until it returns
        vin -= charge / (cin + ct + selected);
        if (ctia >= out_high && charge < 0.0 && vin > edge_in) vin = edge_in;
        if (ctia <= out_low && charge > 0.0 && vin < edge_in) vin = edge_in;
      end else begin
        // dq = C_k dout + (C_k + cin + ct) dout / A, since dvin = -dout / A
        step_out = charge / (selected + (selected + cin + ct) / gain(ctia));
        if (ctia + step_out > out_high) step_out = out_high - ctia;
        if (ctia + step_out < out_low) step_out = out_low - ctia;
        vin -= step_out / gain(ctia);
        ctia += step_out;
        edge_in = vin;
      end
    end

    // buffer, a first-order lag inside its slew limits
    target = ctia + buffer_offset;
    rate = (target - col) / buffer_tau;
    if (rate > buffer_slew_rise) rate = buffer_slew_rise;
    if (rate < -buffer_slew_fall) rate = -buffer_slew_fall;
    col += rate * STEP;
  end

endmodule
