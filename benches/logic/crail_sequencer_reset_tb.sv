`timescale 1ns/1ps

module crail_sequencer_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int SEED = 7;
  localparam int RESETS = 20;
  localparam int WAKE_CYCLES = 100;
  localparam int SYNC_CYCLES = 2;

  logic       clk;
  logic       rst_n;
  logic       sen;
  logic       sdi;
  logic       start;
  logic       rst;
  logic [3:0] b;
  logic       testen;
  logic       sample;
  logic       busy;
  logic       en;

  bit clock_on = 1'b0;
  int unknown = 0;
  int checks = 0;
  int seed = SEED;
  int failures = 0;
  int releases = 0;
  int since_reset = 0;
  logic rst_last = 1'b1;

  crail_sequencer sequencer (.*);

  always begin
    wait (clock_on);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // releases with en high, in whole cycles since rst_n rose
  always @(posedge rst_n) since_reset = 0;
  always @(posedge clk) since_reset++;

  always @(negedge clk) begin
    if (rst_n === 1'b1 && en === 1'b1 && rst_last === 1'b1 && rst === 1'b0) begin
      releases++;
      if (since_reset < SYNC_CYCLES + WAKE_CYCLES) begin
        failures++;
        $display("FAIL at %.0f ns: release %0d cycles after rst_n rose", $realtime, since_reset);
      end
    end
    rst_last = rst;
  end

  string names [9] = '{"en", "busy", "sample", "testen", "b[0]", "b[1]", "b[2]", "b[3]", "rst"};

  task automatic check_outputs(input string when);
    logic [8:0] outputs;
    outputs = {rst, b, testen, sample, busy, en};
    checks++;
    for (int i = 0; i < 9; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        if (unknown <= 20)
          $display("unknown output %s at %.0f ns (%s): rst=%b b=%b testen=%b sample=%b busy=%b en=%b", names[i],
                   $realtime, when, rst, b, testen, sample, busy, en);
      end
  endtask

  task automatic check_cycles(input int count, input string when);
    repeat (count) begin
      @(negedge clk);
      check_outputs(when);
    end
  endtask

  // serial load, first bit standby, last bit step_cycles[0]
  task automatic load_settings(input logic [36:0] word);
    for (int i = 36; i >= 0; i--) begin
      @(negedge clk);
      sen = 1'b1;
      sdi = word[i];
      check_outputs("load");
    end
    @(negedge clk);
    sen = 1'b0;
    sdi = 1'b0;
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  initial begin
    // power-up with every input and every flop unknown
    #7;
    rst_n = 1'b0;
    #1;
    check_outputs("reset asserted, clock stopped");

    clk = 1'b0;
    clock_on = 1'b1;
    check_cycles(4, "reset asserted, inputs unknown");

    sen = 1'b0;
    start = 1'b0;
    sdi = $urandom(seed) % 2;
    check_cycles(2, "reset asserted");

    // release away from the clock edge
    #(PERIOD * 0.3);
    rst_n = 1'b1;
    check_cycles(100, "after release");

    // a test-mode run, or a standby every fourth time, then resets at random points of it
    for (int i = 0; i < RESETS; i++) begin
      load_settings({i % 4 == 3, i[0], 8'd20, 16'd30, 2'd2, 1'b1, 8'd3});
      pulse_start();
      repeat ($urandom(seed) % 300) begin
        @(negedge clk);
        check_outputs("during a frame");
      end
      #($urandom(seed) % 50);
      rst_n = 1'b0;
      #1;
      check_outputs("reset asserted during a frame");
      if (rst !== 1'b1 || busy !== 1'b0 || en !== 1'b1) begin
        unknown++;
        $display("reset during a frame left rst=%b busy=%b en=%b", rst, busy, en);
      end
      check_cycles(3, "reset asserted");
      #(PERIOD * 0.3);
      rst_n = 1'b1;
      check_cycles(10, "after release");
    end

    if (checks < 1000) $fatal(1, "only %0d checks made", checks);
    if (releases == 0) begin
      failures++;
      $display("FAIL at %.0f ns: no release after any reset", $realtime);
    end
    $display("checks = %0d, releases = %0d", checks, releases);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 200000);
    $fatal(1, "reset test did not finish");
  end

endmodule
