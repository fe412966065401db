// Feedback edge counter, Gray coded, carried into the reference domain.
`timescale 1ps / 1ps
module eisrot_fb_count (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       rst_n,
    output logic [7:0] count
);

  logic [7:0] binary;
  logic [7:0] gray;
  logic [7:0] gray_meta;
  logic [7:0] gray_sync;

  // FEEDBACK DOMAIN
  // The falling edge of fb_clk lies half a reference period from the aligned rising edges,
  // so the synchronizer never samples a changing count in lock.
  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= 8'd0;
      gray   <= 8'd0;
    end else begin
      binary <= binary + 8'd1;
      gray   <= (binary + 8'd1) ^ ((binary + 8'd1) >> 1);
    end
  end

  // SYNCHRONIZER
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= 8'd0;
      gray_sync <= 8'd0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // GRAY TO BINARY
  always_comb begin
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      count[bit_index] = ^(gray_sync >> bit_index);
    end
  end

endmodule
