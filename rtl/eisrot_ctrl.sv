// Control logic of the EISROT clock generator, clocked by the reference.
`timescale 1ps / 1ps
module eisrot_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic [4:0] q,
    input  logic       cw,
    input  logic       taps_ok,
    input  logic       win,
    output logic       ring_hold,
    output logic       kick,
    output logic       kick_long,
    output logic       det_en,
    output logic [3:0] band,
    output logic [4:0] trim,
    // force is a Verilog keyword, so the port keeps its name as an escaped identifier
    output logic [1:0] \force ,
    output logic       pfd_en,
    output logic       div_run,
    output logic       div_clr,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       sense_fail,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

  logic [7:0]  fb_count;
  logic [1:0]  cw_sync;
  logic [1:0]  taps_sync;
  logic        band_override_enable;
  logic [3:0]  band_override;
  logic        trim_override_enable;
  logic [4:0]  trim_override;
  logic        restart;
  logic        clear_lol;
  logic        closed;
  logic [2:0]  kicks;
  logic [3:0]  state_code;
  logic [12:0] band_count;
  logic [13:0] gain_difference;

  // DETECTOR SYNCHRONIZERS
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cw_sync   <= 2'b00;
      taps_sync <= 2'b00;
    end else begin
      cw_sync   <= {cw_sync[0], cw};
      taps_sync <= {taps_sync[0], taps_ok};
    end
  end

  // FEEDBACK COUNT
  eisrot_fb_count fb_counter (
      .ref_clk(ref_clk),
      .fb_clk (fb_clk),
      .rst_n  (rst_n),
      .count  (fb_count)
  );

  // SEQUENCER
  eisrot_sequencer sequencer (
      .clk                 (ref_clk),
      .rst_n               (rst_n),
      .restart             (restart),
      .cw                  (cw_sync[1]),
      .taps_ok             (taps_sync[1]),
      .fb_count            (fb_count),
      .q                   (q),
      .band_override_enable(band_override_enable),
      .band_override       (band_override),
      .trim_override_enable(trim_override_enable),
      .trim_override       (trim_override),
      .ring_hold           (ring_hold),
      .kick                (kick),
      .kick_long           (kick_long),
      .det_en              (det_en),
      .band                (band),
      .trim                (trim),
      .force_level         (\force ),
      .pfd_en              (pfd_en),
      .div_run             (div_run),
      .div_clr             (div_clr),
      .closed              (closed),
      .cal_fail            (cal_fail),
      .sense_fail          (sense_fail),
      .kicks               (kicks),
      .band_count          (band_count),
      .gain_difference     (gain_difference),
      .state_code          (state_code)
  );

  // LOCK DETECTOR
  eisrot_lock_detect lock_detector (
      .clk      (ref_clk),
      .rst_n    (rst_n),
      .enable   (closed),
      .clear_lol(clear_lol),
      .restart  (restart),
      .fb_count (fb_count),
      .win      (win),
      .lock     (lock),
      .lol      (lol)
  );

  // REGISTERS
  eisrot_regs registers (
      .clk                 (ref_clk),
      .rst_n               (rst_n),
      .reg_addr            (reg_addr),
      .reg_wdata           (reg_wdata),
      .reg_we              (reg_we),
      .reg_rdata           (reg_rdata),
      .band_override_enable(band_override_enable),
      .band_override       (band_override),
      .trim_override_enable(trim_override_enable),
      .trim_override       (trim_override),
      .restart             (restart),
      .clear_lol           (clear_lol),
      .lock                (lock),
      .lol                 (lol),
      .cal_fail            (cal_fail),
      .sense_fail          (sense_fail),
      .closed              (closed),
      .kicks               (kicks),
      .state_code          (state_code),
      .band                (band),
      .trim                (trim),
      .band_count          (band_count),
      .gain_difference     (gain_difference)
  );

endmodule
