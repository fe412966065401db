// The control logic with one input and one output vector, for d_cosim in ngspice.
`timescale 1ps / 1ps
// in[0] ref_clk, in[1] rst_n, in[2] fb_clk, in[7:3] q, in[8] cw, in[9] win, in[13:10] reg_addr, in[21:14] reg_wdata, in[22] reg_we, in[23] taps_ok
// out[0] ring_hold, out[1] kick, out[2] kick_long, out[3] det_en, out[7:4] band, out[12:8] trim, out[14:13] force, out[15] pfd_en, out[16] div_run, out[17] div_clr, out[18] lock, out[19] lol, out[20] cal_fail, out[21] sense_fail, out[29:22] reg_rdata
module eisrot_cosim (
    input  logic [23:0] in,
    output logic [29:0] out
);

  eisrot_ctrl control (
      .ref_clk   (in[0]),
      .rst_n     (in[1]),
      .fb_clk    (in[2]),
      .q         (in[7:3]),
      .cw        (in[8]),
      .taps_ok   (in[23]),
      .win       (in[9]),
      .reg_addr  (in[13:10]),
      .reg_wdata (in[21:14]),
      .reg_we    (in[22]),
      .ring_hold (out[0]),
      .kick      (out[1]),
      .kick_long (out[2]),
      .det_en    (out[3]),
      .band      (out[7:4]),
      .trim      (out[12:8]),
      .\force    (out[14:13]),
      .pfd_en    (out[15]),
      .div_run   (out[16]),
      .div_clr   (out[17]),
      .lock      (out[18]),
      .lol       (out[19]),
      .cal_fail  (out[20]),
      .sense_fail(out[21]),
      .reg_rdata (out[29:22])
  );

endmodule
