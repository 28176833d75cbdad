`timescale 1ns/1ps

module crail_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sen,
  input  logic       sdi,
  input  logic       start,
  output logic       rst,
  output logic [3:0] b,
  output logic       testen,
  output logic       sample,
  output logic       busy
);

  localparam logic [15:0] RESET_MIN = 16'd20;
  localparam logic [15:0] STEP_MIN = 16'd2;

  // reset_cycles 20, integrate_cycles 1000, range 0, test 0, step_cycles 2
  localparam logic [34:0] SETTINGS_DEFAULT = {8'd20, 16'd1000, 2'd0, 1'b0, 8'd2};

  typedef enum logic [1:0] {IDLE, RESET, INTEGRATE} state_t;

  // reset release
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // settings register
  logic [34:0] settings;
  logic [7:0]  reset_cycles;
  logic [15:0] integrate_cycles;
  logic [1:0]  range;
  logic        test;
  logic [7:0]  step_cycles;

  // shifting is ignored during a frame, so a frame always runs on the settings it started with
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)          settings <= SETTINGS_DEFAULT;
    else if (sen && !busy) settings <= {settings[33:0], sdi};

  assign {reset_cycles, integrate_cycles, range, test, step_cycles} = settings;

  // clamped periods
  logic [15:0] reset_length;
  logic [15:0] step_length;
  logic [15:0] integrate_length;

  always_comb begin
    reset_length = {8'd0, reset_cycles};
    if (reset_length < RESET_MIN) reset_length = RESET_MIN;

    step_length = {8'd0, step_cycles};
    if (step_length < STEP_MIN) step_length = STEP_MIN;

    integrate_length = integrate_cycles;
    if (integrate_length == 16'd0) integrate_length = 16'd1;
    if (test && integrate_length <= step_length) integrate_length = step_length + 16'd1;
  end

  // frame sequence
  state_t      state;
  logic [15:0] count;
  logic [1:0]  frame;
  logic        start_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state      <= IDLE;
      count      <= 16'd0;
      frame      <= 2'd0;
      start_last <= 1'b0;
      rst        <= 1'b1;
      b          <= 4'b0001;
      testen     <= 1'b0;
      sample     <= 1'b0;
      busy       <= 1'b0;
    end else begin
      start_last <= start;
      sample     <= 1'b0;

      case (state)
        IDLE: begin
          if (start && !start_last) begin
            state <= RESET;
            count <= 16'd0;
            frame <= 2'd0;
            busy  <= 1'b1;
          end
        end

        // rst is high here for one cycle before and reset_length - 1 cycles after b and testen move
        RESET: begin
          count <= count + 16'd1;
          if (count == 16'd0) begin
            b      <= test ? 4'b0001 << frame : 4'b0001 << range;
            testen <= test;
          end
          if (count == reset_length - 16'd1) begin
            rst   <= 1'b0;
            count <= 16'd0;
            state <= INTEGRATE;
          end
        end

        // count is the number of whole cycles since release
        INTEGRATE: begin
          count <= count + 16'd1;
          if (test && count == step_length - 16'd2) sample <= 1'b1;
          if (count == step_length - 16'd1) testen <= 1'b0;
          if (count == integrate_length - 16'd1) sample <= 1'b1;
          if (count == integrate_length) begin
            rst   <= 1'b1;
            count <= 16'd0;
            if (test && frame != 2'd3) begin
              frame <= frame + 2'd1;
              state <= RESET;
            end else begin
              busy  <= 1'b0;
              state <= IDLE;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
