// ----------------------------------------------------------------------------
// calibrator.sv    Start-up amplitude calibration of the TIA gain code
// ----------------------------------------------------------------------------
module calibrator (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       below,
  input  logic       above,
  input  logic [3:0] settle,
  output logic [3:0] code,
  output logic       locked,
  output logic       fail
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] WAIT = 2'd1;
  localparam logic [1:0] RUN  = 2'd2;
  localparam logic [1:0] DONE = 2'd3;

  localparam logic [1:0] STEP_NONE = 2'd0;
  localparam logic [1:0] STEP_UP   = 2'd1;
  localparam logic [1:0] STEP_DOWN = 2'd2;

  logic [1:0]  state;
  logic [1:0]  below_sync;
  logic [1:0]  above_sync;
  logic        below_last;
  logic [15:0] timer;
  logic [3:0]  span;
  logic [13:0] count;
  logic        above_seen;
  logic        below_held;
  logic [1:0]  last_step;
  logic        in_window;

  wire below_now = below_sync[1];
  wire above_now = above_sync[1];

  // interval of 16 << span clocks
  wire [13:0] count_last = 14'((15'd16 << span) - 15'd1);
  wire [13:0] count_half = 14'(15'd8 << span);
  wire        judging    = count >= count_half;
  wire        check      = count == count_last;

  // flags over the judged half, this clock included
  wire above_flag = above_seen | above_now;
  wire below_flag = below_held & below_now;

  // synchronisers
  // Below resets high so that a reset never reads as low amplitude.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      below_sync <= 2'b11;
      above_sync <= 2'b00;
    end else begin
      below_sync <= {below_sync[0], below};
      above_sync <= {above_sync[0], above};
    end
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      below_last <= 1'b1;
      timer      <= '0;
      span       <= '0;
      count      <= '0;
      above_seen <= 1'b0;
      below_held <= 1'b1;
      last_step  <= STEP_NONE;
      in_window  <= 1'b0;
      code       <= '0;
      locked     <= 1'b0;
      fail       <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          timer      <= timer + 16'd1;
          below_last <= 1'b1;
          if (timer == 16'd31)
            state <= WAIT;
        end

        // Arm on the level of below, not an edge, so that a reset during
        // oscillation re-arms at once. Settle is taken here and held.
        WAIT: begin
          timer      <= timer + 16'd1;
          below_last <= below_now;
          if (!below_now && !below_last) begin
            state      <= RUN;
            span       <= (settle > 4'd10) ? 4'd10 : settle;
            count      <= '0;
            above_seen <= 1'b0;
            below_held <= 1'b1;
          end else if (timer == 16'hffff) begin
            state <= DONE;
            fail  <= 1'b1;
          end
        end

        RUN: begin
          count <= count + 14'd1;
          if (judging) begin
            above_seen <= above_flag;
            below_held <= below_flag;
          end

          if (check) begin
            count      <= '0;
            above_seen <= 1'b0;
            below_held <= 1'b1;

            if (above_flag && below_flag) begin
              state <= DONE;
              fail  <= 1'b1;
            end else if (above_flag) begin
              in_window <= 1'b0;
              last_step <= STEP_UP;
              // A check that undoes the previous step means the window is
              // narrower than a code step here, so the code would hunt.
              if (code == 4'd15 || last_step == STEP_DOWN) begin
                state <= DONE;
                fail  <= 1'b1;
              end else begin
                code <= code + 4'd1;
              end
            end else if (below_flag) begin
              in_window <= 1'b0;
              last_step <= STEP_DOWN;
              if (code == 4'd0 || last_step == STEP_UP) begin
                state <= DONE;
                fail  <= 1'b1;
              end else begin
                code <= code - 4'd1;
              end
            end else if (in_window) begin
              state  <= DONE;
              locked <= 1'b1;
            end else begin
              in_window <= 1'b1;
              last_step <= STEP_NONE;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
