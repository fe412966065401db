// Register block: overrides, commands and status.
`timescale 1ps / 1ps
module eisrot_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0]  reg_wdata,          // bits 7 to 5 unused
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic        band_override_enable,
    output logic [3:0]  band_override,
    output logic        trim_override_enable,
    output logic [4:0]  trim_override,
    output logic        restart,
    output logic        clear_lol,
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic        sense_fail,
    input  logic        closed,
    input  logic [2:0]  kicks,
    input  logic [3:0]  state_code,
    input  logic [3:0]  band,
    input  logic [4:0]  trim,
    input  logic [12:0] band_count,
    input  logic [13:0] gain_difference
);

  // ADDRESSES
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] BAND_OVERRIDE = 4'h1;
  localparam logic [3:0] TRIM_OVERRIDE = 4'h2;
  localparam logic [3:0] COMMAND = 4'h3;
  localparam logic [3:0] STATUS = 4'h4;
  localparam logic [3:0] SEQUENCE = 4'h5;
  localparam logic [3:0] BAND = 4'h6;
  localparam logic [3:0] TRIM = 4'h7;
  localparam logic [3:0] BAND_COUNT_LOW = 4'h8;
  localparam logic [3:0] BAND_COUNT_HIGH = 4'h9;
  localparam logic [3:0] GAIN_LOW = 4'hA;
  localparam logic [3:0] GAIN_HIGH = 4'hB;

  logic [7:0] band_count_low;
  logic [7:0] band_count_high;
  logic [7:0] gain_low;
  logic [7:0] gain_high;

  assign band_count_low  = band_count[7:0];
  assign band_count_high = {3'd0, band_count[12:8]};
  assign gain_low        = gain_difference[7:0];
  assign gain_high       = {2'd0, gain_difference[13:8]};

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_override_enable <= 1'b0;
      trim_override_enable <= 1'b0;
      band_override        <= 4'd8;
      trim_override        <= 5'd16;
      restart              <= 1'b0;
      clear_lol            <= 1'b0;
    end else begin
      restart   <= reg_we && reg_addr == COMMAND && reg_wdata[0];
      clear_lol <= reg_we && reg_addr == COMMAND && reg_wdata[1];
      if (reg_we) begin
        case (reg_addr)
          CONTROL: begin
            band_override_enable <= reg_wdata[0];
            trim_override_enable <= reg_wdata[1];
          end
          BAND_OVERRIDE: band_override <= reg_wdata[3:0];
          TRIM_OVERRIDE: trim_override <= reg_wdata[4:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  always_comb begin
    case (reg_addr)
      CONTROL:         reg_rdata = {6'd0, trim_override_enable, band_override_enable};
      BAND_OVERRIDE:   reg_rdata = {4'd0, band_override};
      TRIM_OVERRIDE:   reg_rdata = {3'd0, trim_override};
      STATUS:          reg_rdata = {3'd0, closed, sense_fail, cal_fail, lol, lock};
      SEQUENCE:        reg_rdata = {1'b0, kicks, state_code};
      BAND:            reg_rdata = {4'd0, band};
      TRIM:            reg_rdata = {3'd0, trim};
      BAND_COUNT_LOW:  reg_rdata = band_count_low;
      BAND_COUNT_HIGH: reg_rdata = band_count_high;
      GAIN_LOW:        reg_rdata = gain_low;
      GAIN_HIGH:       reg_rdata = gain_high;
      default:         reg_rdata = 8'd0;
    endcase
  end

endmodule
