// Lock and loss-of-lock detector on the synchronized feedback count and the PFD's win level.
`timescale 1ps / 1ps
module eisrot_lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       clear_lol,
    input  logic [7:0] fb_count,
    input  logic       win,
    output logic       lock,
    output logic       lol
);

  localparam int LOCK_CYCLES = 256;
  localparam int WIN_LIMIT = 4;  // of the last 16 cycles

  logic [7:0]  previous_count;
  logic        win_sample;
  logic        slip;
  logic        clean;
  logic [8:0]  clean_cycles;
  logic [15:0] win_history;
  logic [4:0]  win_total;

  // one fb edge a reference cycle, exactly
  assign slip  = (fb_count - previous_count) != 8'd1;
  assign clean = !win_sample && !slip;

  always_comb begin
    win_total = 5'd0;
    for (int index = 0; index < 16; index++) begin
      win_total = win_total + {4'd0, win_history[index]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous_count <= 8'd0;
      win_sample     <= 1'b0;
      clean_cycles   <= 9'd0;
      win_history    <= 16'd0;
      lock           <= 1'b0;
      lol            <= 1'b0;
    end else begin
      previous_count <= fb_count;
      win_sample     <= win;

      if (!enable) begin
        clean_cycles <= 9'd0;
        win_history  <= 16'd0;
        lock         <= 1'b0;
      end else begin
        win_history <= {win_history[14:0], win_sample};

        if (!clean) begin
          clean_cycles <= 9'd0;
        end else if (clean_cycles != 9'(LOCK_CYCLES)) begin
          clean_cycles <= clean_cycles + 9'd1;
        end

        if (lock && (slip || win_total >= 5'(WIN_LIMIT))) begin
          lock         <= 1'b0;
          clean_cycles <= 9'd0;
        end else if (clean_cycles == 9'(LOCK_CYCLES)) begin
          lock <= 1'b1;
        end
      end

      // lol is sticky until cleared or recalibrated
      if (clear_lol) begin
        lol <= 1'b0;
      end else if (enable && lock && (slip || win_total >= 5'(WIN_LIMIT))) begin
        lol <= 1'b1;
      end
    end
  end

endmodule
