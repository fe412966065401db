// Lock and loss-of-lock detector on the synchronized feedback count and the PFD's win level.
`timescale 1ps / 1ps
module eisrot_lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       clear_lol,
    input  logic       restart,
    input  logic [7:0] fb_count,
    input  logic       win,
    output logic       lock,
    output logic       lol
);

  localparam int LOCK_CYCLES = 256;
  localparam int WIN_LIMIT = 4;  // of the last 16 cycles

  logic [7:0]  previous_count;
  logic        win_meta;
  logic        win_sample;
  logic        slip;
  logic        clean;
  logic        lost;
  logic [8:0]  clean_cycles;
  logic [15:0] win_history;
  logic [4:0]  win_total;

  // one fb edge a reference cycle, exactly
  assign slip  = (fb_count - previous_count) != 8'd1;
  assign clean = !win_sample && !slip;
  assign lost  = slip || win_total >= 5'(WIN_LIMIT);

  always_comb begin
    win_total = 5'd0;
    for (int index = 0; index < 16; index++) begin
      win_total = win_total + {4'd0, win_history[index]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous_count <= 8'd0;
      win_meta       <= 1'b0;
      win_sample     <= 1'b0;
      clean_cycles   <= 9'd0;
      win_history    <= 16'd0;
      lock           <= 1'b0;
      lol            <= 1'b0;
    end else begin
      previous_count <= fb_count;
      // win is a level of the PFD, asynchronous to the reference edge
      win_meta       <= win;
      win_sample     <= win_meta;

      if (!enable) begin
        clean_cycles <= 9'd0;
        win_history  <= 16'd0;
        lock         <= 1'b0;
      end else begin
        win_history <= {win_history[14:0], win_sample};

        if (lock && lost) begin
          lock         <= 1'b0;
          clean_cycles <= 9'd0;
        end else if (!clean) begin
          clean_cycles <= 9'd0;
        end else if (clean_cycles == 9'(LOCK_CYCLES - 1)) begin
          // lock on a clean 256th cycle only
          clean_cycles <= 9'(LOCK_CYCLES);
          lock         <= 1'b1;
        end else if (clean_cycles != 9'(LOCK_CYCLES)) begin
          clean_cycles <= clean_cycles + 9'd1;
        end
      end

      // lol is sticky until cleared or recalibrated; an event wins over a clear
      if (restart) begin
        lol <= 1'b0;
      end else if (enable && lock && lost) begin
        lol <= 1'b1;
      end else if (clear_lol) begin
        lol <= 1'b0;
      end
    end
  end

endmodule
