`timescale 1ns/1ps

module crail_sequencer_tb;

  localparam real PERIOD = 50.0;
  localparam int RESET_MIN = 20;
  localparam int STEP_MIN = 2;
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

  real vtest = VTEST;
  real iin = 0.0;
  real col;
  real ctia;
  real vin;

  crail_sequencer sequencer (.*);

  crail_channel_model model (
    .rst(rst), .b(b), .testen(testen), .vtest(vtest), .iin(iin),
    .col(col), .ctia(ctia), .vin(vin)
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

      if (rst !== 1'b1 && !busy) fail("rst low while idle");
    end
    busy_last = busy;
  end

  // serial load, first bit reset_cycles[7], last bit step_cycles[0]
  task automatic load_settings(input int reset_cycles, input int integrate_cycles, input int range,
                               input bit test, input int step_cycles);
    logic [34:0] word;
    word = {reset_cycles[7:0], integrate_cycles[15:0], range[1:0], test, step_cycles[7:0]};
    for (int i = 34; i >= 0; i--) begin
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
                              input int step_cycles);
    int reset_length;
    int step_length;
    int integrate_length;
    int frames;
    int release_cycle;
    logic [3:0] expected_b;

    reset_length = at_least(reset_cycles, RESET_MIN);
    step_length = at_least(step_cycles, STEP_MIN);
    integrate_length = at_least(integrate_cycles, 1);
    if (test && integrate_length <= step_length) integrate_length = step_length + 1;
    frames = test ? 4 : 1;

    if (frame_count != frames) fail($sformatf("%s: %0d frames, expected %0d", label, frame_count, frames));
    if (busy_rise != start_cycle) fail($sformatf("%s: busy rose at cycle %0d, start seen at %0d", label, busy_rise,
                                                 start_cycle));

    for (int k = 0; k < frame_count && k < frames; k++) begin
      release_cycle = frame_release[k];
      expected_b = test ? 4'b0001 << k : 4'b0001 << range;
      if (frame_b[k] !== expected_b)
        fail($sformatf("%s frame %0d: b = %b, expected %b", label, k, frame_b[k], expected_b));
      if (frame_reset[k] != reset_length)
        fail($sformatf("%s frame %0d: reset %0d cycles, expected %0d", label, k, frame_reset[k], reset_length));
      if (frame_testen[k] !== test)
        fail($sformatf("%s frame %0d: testen %b at the end of reset", label, k, frame_testen[k]));
      if (test && frame_step[k] != release_cycle + step_length)
        fail($sformatf("%s frame %0d: testen fell %0d cycles after release, expected %0d", label, k,
                       frame_step[k] - release_cycle, step_length));
      if (!test && frame_step[k] != -1) fail($sformatf("%s frame %0d: testen fell in a normal frame", label, k));
      if (frame_end[k] != release_cycle + integrate_length + 1)
        fail($sformatf("%s frame %0d: rst rose %0d cycles after release, expected %0d", label, k,
                       frame_end[k] - release_cycle, integrate_length + 1));

      if (frame_samples[k] != (test ? 2 : 1)) begin
        fail($sformatf("%s frame %0d: %0d samples", label, k, frame_samples[k]));
      end else if (test) begin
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
                               input int integrate_cycles, input int step_cycles, input bit ratios);
    int start_cycle;
    model.set_offset(offset);
    iin = 0.0;
    load_settings(reset_cycles, integrate_cycles, 1, 1'b1, step_cycles);
    repeat (2) @(negedge clk);
    clear_record();
    pulse_start(start_cycle);
    wait_idle(label);
    check_frames(label, start_cycle, reset_cycles, integrate_cycles, 1, 1'b1, step_cycles);
    if (ratios) check_ratios(label);
  endtask

  // one normal frame, then a second on the same settings after shifting garbage in during the frame
  task automatic run_normal(input string label, input int reset_cycles, input int integrate_cycles,
                            input int range, input real amps);
    int start_cycle;
    real slope;
    real expected;
    real error;

    model.set_offset(0.0);
    iin = amps;
    load_settings(reset_cycles, integrate_cycles, range, 1'b0, 2);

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
      check_frames($sformatf("%s pass %0d", label, pass), start_cycle, reset_cycles, integrate_cycles, range, 1'b0, 2);

      if (frame_count == 1 && frame_samples[0] == 1 && integrate_cycles > RAMP_START) begin
        slope = (sample_col[0][0] - ramp_col[0]) / ((integrate_cycles - RAMP_START) * PERIOD * 1.0e-9);
        expected = amps / model.loop_capacitance(range);
        error = slope / expected - 1.0;
        $display("%s pass %0d: column slope %.4e V/s, expected %.4e V/s, error %+.3f %%", label, pass, slope,
                 expected, 100.0 * error);
        if (error > SLOPE_TOLERANCE || error < -SLOPE_TOLERANCE)
          fail($sformatf("%s pass %0d: column slope error %+.3f %%", label, pass, 100.0 * error));
      end
    end
    iin = 0.0;
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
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

    finish_run();
  end

endmodule
