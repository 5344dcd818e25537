// Calibration FSM

`timescale 1ns / 1ps

module pawgap_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       hold,
  input  logic       comp,
  input  logic [5:0] fuse,
  output logic [4:0] trim,
  output logic [5:0] slope,
  output logic       en,
  output logic       az,
  output logic       strobe,
  output logic       done
);

  // Polarity: a trim bit of 1 steers its unit current through the clamp
  // transistor of branch A, which lowers va. comp = 1 means va > vb at the
  // strobe, so a trial bit is kept when comp = 1 and cleared when comp = 0.

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    AUTOZERO,
    TRIAL,
    FINISH,
    HOLD
  } state_t;

  localparam logic [4:0] MID_CODE = 5'b10000;

  // The two synchronisers and the idle state take the first 3 of the 16
  // settle cycles, so done rises 50 cycles after the release of rst_n and ready.
  // The finish step waits 10 cycles because switching the preamp off kicks
  // Vref by about 0.5 % for 3 us, and done must mean that Vref has settled.
  localparam logic [3:0] SETTLE_LAST   = 4'd12;
  localparam logic [3:0] AUTOZERO_LAST = 4'd3;
  localparam logic [3:0] TRIAL_LAST    = 4'd3;
  localparam logic [3:0] FINISH_LAST   = 4'd9;

  // After done, only a brown-out restarts the search: hold (the ready with
  // hysteresis) must stay low for 32 cycles, so a battery droop keeps the code.
  localparam logic [5:0] HOLD_FILTER = 6'd32;

  logic [1:0] reset_sync;
  logic [1:0] ready_sync;
  logic [1:0] hold_sync;
  logic       reset_n;
  logic       ready_s;
  logic       hold_s;
  logic [5:0] hold_low;
  logic       restart;

  state_t     state;
  logic [3:0] count;
  logic [2:0] bit_index;

  // Synchronise the release of rst_n
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Capture the slope fuses
  // rst_n clears slope, not reset_n, because slope must load while reset_n is low.
  // It loads on the two edges that release reset_n, and no restart moves it after.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)        slope <= 6'd0;
    else if (!reset_n) slope <= fuse;
  end

  // Synchronise ready
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ready_sync <= 2'b00;
    else        ready_sync <= {ready_sync[0], ready};
  end

  assign ready_s = ready_sync[1];

  // Synchronise hold
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) hold_sync <= 2'b00;
    else        hold_sync <= {hold_sync[0], hold};
  end

  assign hold_s = hold_sync[1];

  // Count the cycles that hold has been low
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)    hold_low <= 6'd0;
    else if (hold_s) hold_low <= 6'd0;
    else if (hold_low != HOLD_FILTER) hold_low <= hold_low + 6'd1;
  end

  // Restart on a low of ready until done, then on a long low of hold
  assign restart = (state == HOLD) ? !hold_s && hold_low >= HOLD_FILTER - 6'd1 : !ready_s;

  // Step through the sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= IDLE;
      count     <= 4'd0;
      bit_index <= 3'd4;
      trim      <= MID_CODE;
      en        <= 1'b0;
      az        <= 1'b0;
      strobe    <= 1'b0;
      done      <= 1'b0;
    end else if (restart) begin
      state     <= IDLE;
      count     <= 4'd0;
      bit_index <= 3'd4;
      trim      <= MID_CODE;
      en        <= 1'b0;
      az        <= 1'b0;
      strobe    <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state <= SETTLE;
          count <= SETTLE_LAST;
          en    <= 1'b1;
        end

        SETTLE: begin
          if (count == 4'd0) begin
            state <= AUTOZERO;
            count <= AUTOZERO_LAST;
            az    <= 1'b1;
          end else begin
            count <= count - 4'd1;
          end
        end

        AUTOZERO: begin
          if (count == 4'd0) begin
            state     <= TRIAL;
            count     <= TRIAL_LAST;
            bit_index <= 3'd4;
            trim[4]   <= 1'b1;
            az        <= 1'b0;
          end else begin
            count <= count - 4'd1;
          end
        end

        TRIAL: begin
          count <= count - 4'd1;
          if (count == 4'd2) begin
            strobe <= 1'b1;
          end
          if (count == 4'd1) begin
            strobe          <= 1'b0;
            trim[bit_index] <= comp;
          end
          if (count == 4'd0) begin
            if (bit_index == 3'd0) begin
              state <= FINISH;
              count <= FINISH_LAST;
              en    <= 1'b0;
            end else begin
              count                  <= TRIAL_LAST;
              bit_index              <= bit_index - 3'd1;
              trim[bit_index - 3'd1] <= 1'b1;
            end
          end
        end

        FINISH: begin
          if (count == 4'd0) begin
            state <= HOLD;
            done  <= 1'b1;
          end else begin
            count <= count - 4'd1;
          end
        end

        default: begin
          state <= HOLD;
        end
      endcase
    end
  end

endmodule
