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
  output logic       busy,
  output logic       en
);

  localparam logic [15:0] RESET_MIN = 16'd20;
  localparam logic [15:0] STEP_MIN = 16'd2;
  localparam logic [6:0]  WAKE_CYCLES = 7'd100;

  // standby 0, cds 0, reset_cycles 20, integrate_cycles 1000, range 0, test 0, step_cycles 2
  localparam logic [36:0] SETTINGS_DEFAULT = {1'b0, 1'b0, 8'd20, 16'd1000, 2'd0, 1'b0, 8'd2};

  typedef enum logic [1:0] {IDLE, RESET, INTEGRATE} state_t;

  // reset release
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // settings register
  logic [36:0] settings;
  logic        standby;
  logic        cds;
  logic [7:0]  reset_cycles;
  logic [15:0] integrate_cycles;
  logic [1:0]  range;
  logic        test;
  logic [7:0]  step_cycles;

  // shifting is ignored during a frame, so a frame always runs on the settings it started with
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)          settings <= SETTINGS_DEFAULT;
    else if (sen && !busy) settings <= {settings[35:0], sdi};

  assign {standby, cds, reset_cycles, integrate_cycles, range, test, step_cycles} = settings;

  // standby
  // en follows the standby field only while sen is low, because every bit of a load passes through it
  logic [6:0] wake;
  logic       awake;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)  en <= 1'b1;
    else if (!sen) en <= !standby;

  // wake counts whole cycles since en rose, or since the sequencer left reset, so a release on the edge
  // after it is full comes WAKE_CYCLES after either
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                        wake <= 7'd0;
    else if (!en)                        wake <= 7'd0;
    else if (wake != WAKE_CYCLES - 7'd1) wake <= wake + 7'd1;

  assign awake = wake == WAKE_CYCLES - 7'd1;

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
    if ((test || cds) && integrate_length <= step_length) integrate_length = step_length + 16'd1;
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
        // standby holds rst low, because the reset switch would join IN to the ota's output, which
        // standby holds low, and the clamp would feed it
        IDLE: begin
          rst <= en;
          if (start && !start_last && en && !standby) begin
            state <= RESET;
            count <= 16'd0;
            frame <= 2'd0;
            busy  <= 1'b1;
          end
        end

        // rst is high here for one cycle before and reset_length - 1 cycles after b and testen move,
        // and the release waits until the channel has been awake for WAKE_CYCLES
        RESET: begin
          if (count == 16'd0) begin
            b      <= test ? 4'b0001 << frame : 4'b0001 << range;
            testen <= test;
          end
          if (count != reset_length - 16'd1) begin
            count <= count + 16'd1;
          end else if (awake) begin
            rst   <= 1'b0;
            count <= 16'd0;
            state <= INTEGRATE;
          end
        end

        // count is the number of whole cycles since release
        INTEGRATE: begin
          count <= count + 16'd1;
          if ((test || cds) && count == step_length - 16'd2) sample <= 1'b1;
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
