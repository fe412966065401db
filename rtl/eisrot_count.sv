// Frequency count: the frozen divider is cleared, run for a window of reference cycles and read.
`timescale 1ps / 1ps
module eisrot_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        start,
    input  logic        long_window,    // 128 cycles, else 32
    input  logic        close,          // clear, then run for good
    input  logic [7:0]  fb_count,
    input  logic [4:0]  q,
    output logic        div_run,
    output logic        div_clr,
    output logic        done,
    output logic [12:0] value           // oscillator cycles in the window
);

  localparam logic [7:0] SETTLE_CYCLES = 8'd16;  // force ladder and band switch
  localparam logic [7:0] DRAIN_CYCLES = 8'd3;  // divider latency and synchronizer
  localparam logic [12:0] CLEAR_STATE = 13'd5;  // the divider's clear presets its count to 5

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    CLEAR,
    RUN,
    DRAIN,
    LOOP_CLEAR,
    LOOP_RUN
  } phase_t;

  phase_t     phase;
  logic [7:0] timer;
  logic [7:0] start_count;
  logic [7:0] falls;
  logic [7:0] periods;

  // fb falls at counts of 16, 48, 80 and so on, so with the top stage set the last fall
  // counted opens an unfinished period
  assign falls   = fb_count - start_count;
  assign periods = falls - {7'd0, q[4]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      timer       <= 8'd0;
      start_count <= 8'd0;
      div_run     <= 1'b0;
      div_clr     <= 1'b0;
      done        <= 1'b0;
      value       <= 13'd0;
    end else if (abort) begin
      phase   <= IDLE;
      timer   <= 8'd0;
      div_run <= 1'b0;
      div_clr <= 1'b0;
      done    <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          if (close) begin
            phase   <= LOOP_CLEAR;
            div_clr <= 1'b1;
          end else if (start) begin
            phase <= SETTLE;
            timer <= SETTLE_CYCLES - 8'd1;
          end
        end
        SETTLE: begin
          if (timer == 8'd0) begin
            phase   <= CLEAR;
            div_clr <= 1'b1;
          end else begin
            timer <= timer - 8'd1;
          end
        end
        // run starts on the edge that ends the clear
        CLEAR: begin
          phase       <= RUN;
          div_clr     <= 1'b0;
          div_run     <= 1'b1;
          start_count <= fb_count;
          timer       <= long_window ? 8'd127 : 8'd31;
        end
        RUN: begin
          if (timer == 8'd0) begin
            phase   <= DRAIN;
            div_run <= 1'b0;
            timer   <= DRAIN_CYCLES;
          end else begin
            timer <= timer - 8'd1;
          end
        end
        DRAIN: begin
          if (timer == 8'd0) begin
            phase <= IDLE;
            done  <= 1'b1;
            value <= {periods, q} - CLEAR_STATE;
          end else begin
            timer <= timer - 8'd1;
          end
        end
        LOOP_CLEAR: begin
          phase   <= LOOP_RUN;
          div_clr <= 1'b0;
          div_run <= 1'b1;
        end
        LOOP_RUN: begin
        end
        default: phase <= IDLE;
      endcase
    end
  end

endmodule
