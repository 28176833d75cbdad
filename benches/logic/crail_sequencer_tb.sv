`timescale 1ns/1ps

module crail_sequencer_tb;

  localparam real PERIOD = 50.0;
  localparam int RESET_MIN = 20;
  localparam int STEP_MIN = 2;
  localparam int WAKE_CYCLES = 100;
  localparam int MAX_FRAMES = 8;
  localparam int MAX_SAMPLES = 4;
  localparam int RUN_TIMEOUT = 4000;
  localparam int WATCHDOG = 60000;
  localparam int RAMP_START = 10;
  localparam real VTEST = 2.0;
  localparam real VREF = 0.8;
  localparam real RATIO_TOLERANCE = 0.001;
  localparam real SLOPE_TOLERANCE = 0.005;
  localparam real STEP_FLOOR = 0.01;
  localparam real CLAMP_TOLERANCE = 0.005;
  localparam real OVERLOAD = 20.0e-6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sen = 1'b0;
  logic       sdi = 1'b0;
  logic       start = 1'b0;
  logic       rst;
  logic [3:0] b;
  logic       testen;
  logic       sample;
  logic       busy;
  logic       en;

  real vtest = VTEST;
  real iin = 0.0;
  real col;
  real ctia;
  real vin;
  logic driven;

  crail_sequencer sequencer (.*);

  crail_channel_model model (
    .rst(rst), .b(b), .testen(testen), .en(en), .vtest(vtest), .iin(iin),
    .col(col), .ctia(ctia), .vin(vin), .driven(driven)
  );

  // a second model driven by the bench alone, for the early-release flag
  logic       probe_rst = 1'b1;
  logic       probe_en = 1'b1;
  real        probe_col;
  real        probe_ctia;
  real        probe_vin;
  logic       probe_driven;

  crail_channel_model probe (
    .rst(probe_rst), .b(4'b0010), .testen(1'b0), .en(probe_en), .vtest(0.0), .iin(0.0),
    .col(probe_col), .ctia(probe_ctia), .vin(probe_vin), .driven(probe_driven)
  );

  always #(PERIOD / 2) clk = ~clk;

  // failure count
  int failures = 0;
  bit finished = 1'b0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %.0f ns: %s", $realtime, message);
  endtask

  task automatic finish_run();
    if (!finished) begin
      finished = 1'b1;
      $display("failures = %0d", failures);
    end
    $finish;
  endtask

  // cycle count, advanced on every rising clock edge
  int cycle = 0;
  always @(posedge clk) cycle <= cycle + 1;

  always @(posedge clk)
    if (cycle > WATCHDOG) begin
      fail($sformatf("watchdog, no end of the run after %0d cycles", WATCHDOG));
      finish_run();
    end

  // frame monitor, values taken half a cycle after each edge
  bit          monitoring = 1'b0;
  logic        rst_history [0:2];
  logic [3:0]  b_history [0:2];
  logic        testen_history [0:2];
  logic        en_last;
  int          standby_run = 0;
  int          en_rise = -1000000;
  int          wake_least = 1000000;
  int          standby_cycles = 0;
  logic        busy_last;
  int          reset_start;
  int          frame_count;
  bit          frame_open;
  int          frame_reset [MAX_FRAMES];
  int          frame_release [MAX_FRAMES];
  int          frame_end [MAX_FRAMES];
  int          frame_step [MAX_FRAMES];
  logic [3:0]  frame_b [MAX_FRAMES];
  logic        frame_testen [MAX_FRAMES];
  int          frame_samples [MAX_FRAMES];
  int          sample_cycle [MAX_FRAMES][MAX_SAMPLES];
  real         sample_col [MAX_FRAMES][MAX_SAMPLES];
  real         ramp_col [MAX_FRAMES];
  int          busy_rise;
  int          busy_fall;

  task automatic clear_record();
    frame_count = 0;
    frame_open = 1'b0;
    busy_rise = -1;
    busy_fall = -1;
    reset_start = -1;
  endtask

  always @(negedge clk) begin
    rst_history[2] = rst_history[1];
    rst_history[1] = rst_history[0];
    rst_history[0] = rst;
    b_history[2] = b_history[1];
    b_history[1] = b_history[0];
    b_history[0] = b;
    testen_history[2] = testen_history[1];
    testen_history[1] = testen_history[0];
    testen_history[0] = testen;

    if (monitoring) begin
      // standby holds rst low, with no frame
      if (en !== 1'b0 && en !== 1'b1) fail("en unknown");
      if (en === 1'b0) begin
        standby_cycles++;
        standby_run++;
        if (testen !== 1'b0 || sample !== 1'b0 || busy !== 1'b0)
          fail($sformatf("standby with testen=%b sample=%b busy=%b", testen, sample, busy));
        // rst falls on the first edge that sees en low
        if (standby_run > 1 && rst !== 1'b0) fail($sformatf("standby with rst high on its cycle %0d", standby_run));
      end else begin
        standby_run = 0;
      end
      if (en === 1'b1 && en_last === 1'b0) en_rise = cycle;

      // b and testen move only with rst high the cycle before and after
      if (b_history[1] !== b_history[2] && !(rst_history[2] && rst_history[1] && rst_history[0]))
        fail($sformatf("b moved from %b to %b with rst low nearby", b_history[2], b_history[1]));
      if (testen_history[1] !== testen_history[2] && !(rst_history[2] && rst_history[1] && rst_history[0])
          && !(testen_history[2] === 1'b1 && testen_history[1] === 1'b0 && rst_history[1] === 1'b0))
        fail("testen moved with rst low nearby, other than the test step");

      if (busy && !busy_last) busy_rise = cycle;
      if (!busy && busy_last) busy_fall = cycle;
      if (busy && !busy_last) reset_start = cycle;

      // release
      if (rst_history[1] === 1'b1 && rst === 1'b0) begin
        if (frame_count == MAX_FRAMES) begin
          fail("more frames than the record holds");
          finish_run();
        end
        frame_open = 1'b1;
        if (cycle - en_rise < wake_least) wake_least = cycle - en_rise;
        if (cycle - en_rise < WAKE_CYCLES)
          fail($sformatf("release %0d cycles after en rose", cycle - en_rise));
        frame_release[frame_count] = cycle;
        frame_reset[frame_count] = cycle - reset_start;
        frame_b[frame_count] = b;
        frame_testen[frame_count] = testen_history[1];
        frame_step[frame_count] = -1;
        frame_samples[frame_count] = 0;
        frame_end[frame_count] = -1;
      end

      if (frame_open) begin
        if (testen_history[1] === 1'b1 && testen === 1'b0) frame_step[frame_count] = cycle;
        if (b !== frame_b[frame_count]) fail("b moved during integration");
        if (cycle == frame_release[frame_count] + RAMP_START) ramp_col[frame_count] = col;
        if (sample === 1'b1) begin
          if (frame_samples[frame_count] < MAX_SAMPLES) begin
            sample_cycle[frame_count][frame_samples[frame_count]] = cycle;
            sample_col[frame_count][frame_samples[frame_count]] = col;
          end
          frame_samples[frame_count]++;
        end
      end else if (sample !== 1'b0) begin
        fail("sample outside integration");
      end

      // end of integration
      if (frame_open && rst === 1'b1) begin
        frame_end[frame_count] = cycle;
        frame_open = 1'b0;
        frame_count++;
        reset_start = cycle;
      end

      if (rst !== 1'b1 && !busy && en === 1'b1 && en_last === 1'b1) fail("rst low while idle");
    end
    busy_last = busy;
    en_last = en;
  end

  // serial load, first bit standby, last bit step_cycles[0]
  task automatic load_settings(input int reset_cycles, input int integrate_cycles, input int range,
                               input bit test, input int step_cycles, input bit cds = 1'b0,
                               input bit standby = 1'b0);
    logic [36:0] word;
    word = {standby, cds, reset_cycles[7:0], integrate_cycles[15:0], range[1:0], test, step_cycles[7:0]};
    for (int i = 36; i >= 0; i--) begin
      @(negedge clk);
      sen = 1'b1;
      sdi = word[i];
    end
    @(negedge clk);
    sen = 1'b0;
    sdi = 1'b0;
  endtask

  task automatic pulse_start(output int start_cycle);
    @(negedge clk);
    start = 1'b1;
    start_cycle = cycle + 1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_idle(input string label);
    int waited;
    waited = 0;
    while (busy !== 1'b0 || frame_count == 0) begin
      @(posedge clk);
      waited++;
      if (waited > RUN_TIMEOUT) begin
        fail($sformatf("%s: no end of the frames after %0d cycles (%0d frames seen)", label, RUN_TIMEOUT,
                       frame_count));
        finish_run();
      end
    end
    repeat (5) @(posedge clk);
  endtask

  function automatic int at_least(input int value, input int minimum);
    return value < minimum ? minimum : value;
  endfunction

  // timing of every recorded frame against the programmed settings
  task automatic check_frames(input string label, input int start_cycle, input int reset_cycles,
                              input int integrate_cycles, input int range, input bit test,
                              input int step_cycles, input bit cds = 1'b0);
    int reset_length;
    int first_reset;
    bit twice;
    int step_length;
    int integrate_length;
    int frames;
    int release_cycle;
    logic [3:0] expected_b;

    reset_length = at_least(reset_cycles, RESET_MIN);
    step_length = at_least(step_cycles, STEP_MIN);
    integrate_length = at_least(integrate_cycles, 1);
    twice = test || cds;
    if (twice && integrate_length <= step_length) integrate_length = step_length + 1;
    frames = test ? 4 : 1;
    first_reset = en_rise + WAKE_CYCLES - start_cycle;
    if (first_reset < reset_length) first_reset = reset_length;

    if (frame_count != frames) fail($sformatf("%s: %0d frames, expected %0d", label, frame_count, frames));
    if (busy_rise != start_cycle) fail($sformatf("%s: busy rose at cycle %0d, start seen at %0d", label, busy_rise,
                                                 start_cycle));

    for (int k = 0; k < frame_count && k < frames; k++) begin
      release_cycle = frame_release[k];
      expected_b = test ? 4'b0001 << k : 4'b0001 << range;
      if (frame_b[k] !== expected_b)
        fail($sformatf("%s frame %0d: b = %b, expected %b", label, k, frame_b[k], expected_b));
      if (frame_reset[k] != (k == 0 ? first_reset : reset_length))
        fail($sformatf("%s frame %0d: reset %0d cycles, expected %0d", label, k, frame_reset[k],
                       k == 0 ? first_reset : reset_length));
      if (frame_testen[k] !== test)
        fail($sformatf("%s frame %0d: testen %b at the end of reset", label, k, frame_testen[k]));
      if (test && frame_step[k] != release_cycle + step_length)
        fail($sformatf("%s frame %0d: testen fell %0d cycles after release, expected %0d", label, k,
                       frame_step[k] - release_cycle, step_length));
      if (!test && frame_step[k] != -1) fail($sformatf("%s frame %0d: testen fell in a normal frame", label, k));
      if (frame_end[k] != release_cycle + integrate_length + 1)
        fail($sformatf("%s frame %0d: rst rose %0d cycles after release, expected %0d", label, k,
                       frame_end[k] - release_cycle, integrate_length + 1));

      if (frame_samples[k] != (twice ? 2 : 1)) begin
        fail($sformatf("%s frame %0d: %0d samples", label, k, frame_samples[k]));
      end else if (twice) begin
        if (sample_cycle[k][0] != release_cycle + step_length - 1)
          fail($sformatf("%s frame %0d: first sample %0d cycles after release, expected %0d", label, k,
                         sample_cycle[k][0] - release_cycle, step_length - 1));
        if (sample_cycle[k][1] != release_cycle + integrate_length)
          fail($sformatf("%s frame %0d: end sample %0d cycles after release, expected %0d", label, k,
                         sample_cycle[k][1] - release_cycle, integrate_length));
      end else if (sample_cycle[k][0] != release_cycle + integrate_length) begin
        fail($sformatf("%s frame %0d: sample %0d cycles after release, expected %0d", label, k,
                       sample_cycle[k][0] - release_cycle, integrate_length));
      end
    end

    if (frame_count > 0 && busy_fall != frame_end[frame_count - 1])
      fail($sformatf("%s: busy fell at cycle %0d, last frame ended at %0d", label, busy_fall,
                     frame_end[frame_count - 1]));
  endtask

  // test-mode column steps against the model's capacitances
  task automatic check_ratios(input string label);
    real step [0:3];
    real ratio;
    real expected;
    real error;
    real plain_error;

    if (frame_count != 4) begin
      fail($sformatf("%s: no ratios without four test frames", label));
      return;
    end
    for (int k = 0; k < 4; k++) begin
      if (frame_samples[k] != 2) begin
        fail($sformatf("%s: no ratios, frame %0d has %0d samples", label, k, frame_samples[k]));
        return;
      end
      step[k] = sample_col[k][1] - sample_col[k][0];
      if (step[k] < STEP_FLOOR) begin
        fail($sformatf("%s frame %0d: column step %.6f V", label, k, step[k]));
        return;
      end
    end

    for (int k = 0; k < 4; k++) begin
      ratio = step[3] / step[k];
      expected = model.loop_capacitance(k) / model.loop_capacitance(3);
      error = ratio / expected - 1.0;
      // a VREF baseline in place of the first sample, for comparison only
      plain_error = (sample_col[3][1] - VREF) / (sample_col[k][1] - VREF) / expected - 1.0;
      $display("%s C%0d: step %.6f V, ratio %.6f, expected %.6f, error %+.4f %%, with a VREF baseline %+.4f %%",
               label, k, step[k], ratio, expected, 100.0 * error, 100.0 * plain_error);
      if (error > RATIO_TOLERANCE || error < -RATIO_TOLERANCE)
        fail($sformatf("%s C%0d: ratio error %+.4f %%", label, k, 100.0 * error));
    end
  endtask

  task automatic run_test_mode(input string label, input real offset, input int reset_cycles,
                               input int integrate_cycles, input int step_cycles, input bit ratios,
                               input bit cds = 1'b0);
    int start_cycle;
    model.set_offset(offset);
    iin = 0.0;
    load_settings(reset_cycles, integrate_cycles, 1, 1'b1, step_cycles, cds);
    repeat (2) @(negedge clk);
    clear_record();
    pulse_start(start_cycle);
    wait_idle(label);
    check_frames(label, start_cycle, reset_cycles, integrate_cycles, 1, 1'b1, step_cycles, cds);
    if (ratios) check_ratios(label);
  endtask

  // column slope from RAMP_START cycles after release to the end sample, and with cds between the samples
  task automatic check_slope(input string label, input int integrate_cycles, input int range, input real amps,
                             input bit cds, input int step_cycles);
    real slope;
    real expected;
    real error;
    int last;
    int span;

    if (frame_count != 1 || frame_samples[0] != (cds ? 2 : 1) || integrate_cycles <= RAMP_START) return;
    last = frame_samples[0] - 1;
    expected = amps / model.loop_capacitance(range);
    slope = (sample_col[0][last] - ramp_col[0]) / ((integrate_cycles - RAMP_START) * PERIOD * 1.0e-9);
    error = slope / expected - 1.0;
    $display("%s: column slope %.4e V/s, expected %.4e V/s, error %+.3f %%", label, slope, expected,
             100.0 * error);
    if (error > SLOPE_TOLERANCE || error < -SLOPE_TOLERANCE)
      fail($sformatf("%s: column slope error %+.3f %%", label, 100.0 * error));

    if (cds) begin
      span = sample_cycle[0][1] - sample_cycle[0][0];
      slope = (sample_col[0][1] - sample_col[0][0]) / (span * PERIOD * 1.0e-9);
      error = slope / expected - 1.0;
      $display("%s: slope between the samples %.4e V/s over %0d cycles, error %+.3f %%", label, slope, span,
               100.0 * error);
      if (span != integrate_cycles - at_least(step_cycles, STEP_MIN) + 1)
        fail($sformatf("%s: samples %0d cycles apart", label, span));
      if (error > SLOPE_TOLERANCE || error < -SLOPE_TOLERANCE)
        fail($sformatf("%s: slope error between the samples %+.3f %%", label, 100.0 * error));
    end
  endtask

  // one normal frame, then a second on the same settings after shifting garbage in during the frame
  task automatic run_normal(input string label, input int reset_cycles, input int integrate_cycles,
                            input int range, input real amps, input bit cds = 1'b0, input int step_cycles = 2);
    int start_cycle;

    model.set_offset(0.0);
    iin = amps;
    load_settings(reset_cycles, integrate_cycles, range, 1'b0, step_cycles, cds);

    for (int pass = 0; pass < 2; pass++) begin
      repeat (2) @(negedge clk);
      clear_record();
      pulse_start(start_cycle);
      if (pass == 1) begin
        repeat (5) @(negedge clk);
        for (int i = 0; i < 35; i++) begin
          sen = 1'b1;
          sdi = $urandom_range(1, 0);
          @(negedge clk);
        end
        sen = 1'b0;
        sdi = 1'b0;
      end
      wait_idle(label);
      check_frames($sformatf("%s pass %0d", label, pass), start_cycle, reset_cycles, integrate_cycles, range, 1'b0,
                   step_cycles, cds);
      check_slope($sformatf("%s pass %0d", label, pass), integrate_cycles, range, amps, cds, step_cycles);
    end
    iin = 0.0;
  endtask

  // standby under overload, a load that keeps it, then a load that clears it with start right behind
  task automatic run_standby(input string label, input int reset_cycles, input int integrate_cycles,
                             input int range, input real amps);
    int start_cycle;
    int wait_cycles;
    real held_col;
    real clamp_level;

    model.set_offset(0.0);
    iin = amps;
    load_settings(reset_cycles, integrate_cycles, range, 1'b0, 2, 1'b0, 1'b1);
    @(negedge clk);
    if (en !== 1'b0) fail($sformatf("%s: en %b on the cycle after the load", label, en));
    held_col = col;

    // no frame while standby is set, whatever start does
    iin = OVERLOAD;
    clear_record();
    pulse_start(start_cycle);
    repeat (60) @(negedge clk);
    pulse_start(start_cycle);
    repeat (60) @(negedge clk);
    if (busy_rise != -1 || frame_count != 0) fail($sformatf("%s: a frame ran in standby", label));

    // the model in standby
    clamp_level = model.clamp_onset - OVERLOAD / model.clamp_slope;
    $display("%s: in standby COL moved %.3e V, IN at %.4f V, clamp level %.4f V", label, col - held_col, vin,
             clamp_level);
    if (driven !== 1'b0) fail($sformatf("%s: model driven %b in standby", label, driven));
    if (col != held_col) fail($sformatf("%s: COL moved by %.3e V in standby", label, col - held_col));
    if (vin < clamp_level - CLAMP_TOLERANCE || vin > clamp_level + CLAMP_TOLERANCE)
      fail($sformatf("%s: IN at %.4f V in standby, clamp level %.4f V", label, vin, clamp_level));

    // a load in standby that keeps it, with en checked on every cycle of the load
    iin = amps;
    fork
      load_settings(reset_cycles, integrate_cycles, range, 1'b0, 2, 1'b0, 1'b1);
      repeat (40) begin
        @(negedge clk);
        if (en !== 1'b0) fail($sformatf("%s: en %b during a load that keeps standby", label, en));
      end
    join

    // the load that clears standby must itself be taken, and start follows it at once
    load_settings(reset_cycles, integrate_cycles, range, 1'b0, 2, 1'b0, 1'b0);
    clear_record();
    pulse_start(start_cycle);
    if (en !== 1'b1) fail($sformatf("%s: en %b after standby was cleared", label, en));
    wait_idle(label);
    check_frames(label, start_cycle, reset_cycles, integrate_cycles, range, 1'b0, 2);
    if (frame_count == 1) begin
      wait_cycles = frame_release[0] - en_rise;
      $display("%s: en rose at cycle %0d, start at %0d, release %0d cycles after en rose", label, en_rise,
               start_cycle, wait_cycles);
    end
    check_slope(label, integrate_cycles, range, amps, 1'b0, 2);
    iin = 0.0;
  endtask

  // the model's flag on a release too soon after en rose, and none on a release with en low
  task automatic run_probe();
    int flagged;
    flagged = probe.early_releases;
    if (probe_driven !== 1'b1) fail("probe model not driven with en high");
    probe_en = 1'b0;
    #(1000.0);
    if (probe_driven !== 1'b0) fail("probe model driven with en low");
    probe_rst = 1'b0;
    #(500.0);
    probe_rst = 1'b1;
    probe_en = 1'b1;
    #(4000.0);
    probe_rst = 1'b0;
    #(500.0);
    probe_rst = 1'b1;
    #(1500.0);
    probe_rst = 1'b0;
    #(500.0);
    probe_rst = 1'b1;
    $display("probe: %0d early releases flagged, expected 1", probe.early_releases - flagged);
    if (probe.early_releases - flagged != 1)
      fail($sformatf("probe: %0d early releases flagged, expected 1", probe.early_releases - flagged));
  endtask

  initial begin
    // the sequencer leaves reset on the second edge after rst_n rises, and its first release must wait as
    // long as after en rises
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    en_rise = cycle + 2;
    repeat (4) @(negedge clk);
    if (rst !== 1'b1 || busy !== 1'b0 || sample !== 1'b0 || testen !== 1'b0)
      fail("outputs not idle after reset");
    monitoring = 1'b1;
    clear_record();

    run_test_mode("test 0 mV", 0.0, 20, 40, 4, 1'b1);
    run_test_mode("test +5 mV", 0.005, 24, 30, 2, 1'b1);
    run_test_mode("test -5 mV", -0.005, 20, 40, 4, 1'b1);
    run_test_mode("test clamped", 0.0, 3, 40, 0, 1'b1);
    run_test_mode("test short", 0.0, 20, 1, 5, 1'b0);
    run_normal("normal", 30, 200, 2, 100.0e-9);
    run_normal("normal shortest", 0, 0, 0, 0.0);
    run_test_mode("test cds", 0.005, 20, 40, 4, 1'b1, 1'b1);
    run_normal("normal cds", 30, 200, 2, 100.0e-9, 1'b1, 12);
    run_normal("normal cds shortest", 0, 0, 0, 0.0, 1'b1, 0);
    run_standby("standby", 20, 200, 2, 100.0e-9);
    run_standby("standby long reset", 150, 200, 1, 100.0e-9);
    run_probe();

    $display("standby cycles %0d, least release after en rose %0d cycles", standby_cycles, wake_least);
    if (standby_cycles == 0) fail("no standby cycle seen");
    if (model.early_releases != 0) fail($sformatf("model flagged %0d early releases", model.early_releases));
    finish_run();
  end

endmodule
