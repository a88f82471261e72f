// ----------------------------------------------------------------------------
// calibrator.sv    Start-up amplitude calibration of the TIA gain code
// ----------------------------------------------------------------------------
module calibrator (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       below,
  input  logic       above,
  output logic [3:0] code,
  output logic       locked,
  output logic       fail
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] WAIT = 2'd1;
  localparam logic [1:0] RUN  = 2'd2;
  localparam logic [1:0] DONE = 2'd3;

  logic [1:0]  state;
  logic [1:0]  below_sync;
  logic [1:0]  above_sync;
  logic        below_last;
  logic [15:0] timer;
  logic [3:0]  interval;
  logic        in_window;

  wire below_now = below_sync[1];
  wire above_now = above_sync[1];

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
      interval   <= '0;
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
        // oscillation re-arms at once.
        WAIT: begin
          timer      <= timer + 16'd1;
          below_last <= below_now;
          if (!below_now && !below_last) begin
            state    <= RUN;
            interval <= '0;
          end else if (timer == 16'hffff) begin
            state <= DONE;
            fail  <= 1'b1;
          end
        end

        RUN: begin
          interval <= interval + 4'd1;
          if (interval == 4'd15) begin
            if (above_now && below_now) begin
              state <= DONE;
              fail  <= 1'b1;
            end else if (above_now) begin
              in_window <= 1'b0;
              if (code == 4'd15) begin
                state <= DONE;
                fail  <= 1'b1;
              end else begin
                code <= code + 4'd1;
              end
            end else if (below_now) begin
              in_window <= 1'b0;
              if (code == 4'd0) begin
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
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
