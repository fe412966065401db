// Start-up, band search, gain trim and loop closure.
`timescale 1ps / 1ps
module eisrot_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        cw,                    // synchronized
    input  logic        taps_ok,               // synchronized
    input  logic [7:0]  fb_count,
    input  logic [4:0]  q,
    input  logic        band_override_enable,
    input  logic [3:0]  band_override,
    input  logic        trim_override_enable,
    input  logic [4:0]  trim_override,
    output logic        ring_hold,
    output logic        kick,
    output logic        kick_long,
    output logic        det_en,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic [1:0]  force_level,
    output logic        pfd_en,
    output logic        div_run,
    output logic        div_clr,
    output logic        closed,
    output logic        cal_fail,
    output logic        sense_fail,
    output logic [2:0]  kicks,
    output logic [12:0] band_count,
    output logic [13:0] gain_difference,
    output logic [3:0]  state_code
);

  // COUNT TARGETS
  // Oscillator cycles in 32 reference cycles: 1024 at 4.0 GHz, one count is 3.9 MHz.
  localparam logic [12:0] TARGET = 13'd1024;
  localparam logic [12:0] MODE_LOW = 13'd845;  // 3.3 GHz
  localparam logic [12:0] MODE_HIGH = 13'd1229;  // 4.8 GHz
  localparam logic [12:0] FINE_HALF = 13'd11;  // 43 MHz, under half the least fine range
  // Icp units times the 128-cycle gain difference. The pump's pulse gain is a third above its DC
  // current, so 24 units at 66 counts (215 MHz/V at 1.2 V) give the loop of the plan's 32.
  localparam logic [14:0] GAIN_PRODUCT = 15'd1584;  // 24 units at 66 counts
  localparam logic [2:0] MAX_KICKS = 3'd4;  // first kick and three retries

  localparam logic [1:0] FORCE_LOOP = 2'b00;
  localparam logic [1:0] FORCE_LOW = 2'b01;
  localparam logic [1:0] FORCE_MID = 2'b10;
  localparam logic [1:0] FORCE_HIGH = 2'b11;

  typedef enum logic [3:0] {
    BIAS       = 4'd0,
    HOLD       = 4'd1,
    KICK       = 4'd2,
    WAIT       = 4'd3,
    READ       = 4'd4,
    SEARCH     = 4'd5,
    NEIGHBOUR  = 4'd6,
    GAIN_LOW   = 4'd7,
    GAIN_HIGH  = 4'd8,
    TRIM       = 4'd9,
    CLEAR      = 4'd10,
    CLOSED     = 4'd11,
    CAL_FAILED = 4'd12,
    SENSE_FAILED = 4'd13,
    TAPS_WAIT  = 4'd14,
    TAPS_READ  = 4'd15
  } state_t;

  state_t      state;
  logic [4:0]  timer;
  logic        cw_good;
  logic        taps_good;
  logic        starting;
  logic        checked;
  logic [3:0]  band_request;
  logic        band_step;
  logic        first_count;

  logic        count_start;
  logic        count_long;
  logic        count_done;
  logic [12:0] count_value;

  logic [3:0]  band_select;
  logic [3:0]  search_result;
  logic [2:0]  search_bit;
  logic        search_kept;
  logic [12:0] kept_count;
  logic [12:0] last_count;
  logic [12:0] low_count;
  logic [5:0]  units;
  logic [14:0] product;
  logic [4:0]  trim_select;

  logic [12:0] distance_count;
  logic [12:0] distance_kept;
  logic [12:0] distance_last;
  logic [13:0] difference;
  logic [14:0] half_difference;

  // COUNTER
  eisrot_count counter (
      .clk        (clk),
      .rst_n      (rst_n),
      .abort      (restart || band_step),
      .start      (count_start),
      .long_window(count_long),
      .close      (state == CLEAR),
      .fb_count   (fb_count),
      .q          (q),
      .div_run    (div_run),
      .div_clr    (div_clr),
      .done       (count_done),
      .value      (count_value)
  );

  // DISTANCES
  function automatic logic [12:0] distance(input logic [12:0] count);
    return (count > TARGET) ? count - TARGET : TARGET - count;
  endfunction

  assign distance_count  = distance(count_value);
  assign distance_kept   = distance(kept_count);
  assign distance_last   = distance(last_count);
  assign difference      = {1'b0, count_value} - {1'b0, low_count};
  assign half_difference = {2'd0, gain_difference[13:1]};
  assign state_code      = state;
  assign starting        = state == BIAS || state == HOLD || state == KICK || state == WAIT
                        || state == READ;
  // the band is held from the final band's tap read until the loop opens
  assign checked         = state == TAPS_WAIT || state == TAPS_READ || state == TRIM || state == CLEAR
                        || state == CLOSED;
  assign band_request    = band_override_enable ? band_override : band_select;
  assign band_step       = checked && band_request != band;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= BIAS;
      timer           <= 5'd15;
      ring_hold       <= 1'b1;
      kick            <= 1'b0;
      kick_long       <= 1'b0;
      det_en          <= 1'b0;
      force_level <= FORCE_MID;
      pfd_en          <= 1'b0;
      closed          <= 1'b0;
      cal_fail        <= 1'b0;
      sense_fail      <= 1'b0;
      kicks           <= 3'd0;
      cw_good         <= 1'b0;
      taps_good       <= 1'b0;
      band            <= 4'd8;
      first_count     <= 1'b0;
      count_start     <= 1'b0;
      count_long      <= 1'b0;
      band_select     <= 4'd8;
      search_result   <= 4'd0;
      search_bit      <= 3'd3;
      search_kept     <= 1'b0;
      kept_count      <= 13'd0;
      last_count      <= 13'd0;
      low_count       <= 13'd0;
      band_count      <= 13'd0;
      gain_difference <= 14'd0;
      units           <= 6'd0;
      product         <= 15'd0;
      trim_select     <= 5'd16;
    end else if (restart) begin
      // a restart in the bias wait lets the wait run out
      if (state != BIAS) state <= HOLD;
      band        <= 4'd8;
      ring_hold   <= 1'b1;
      kick        <= 1'b0;
      kick_long   <= 1'b0;
      det_en      <= 1'b0;
      force_level <= FORCE_MID;
      pfd_en      <= 1'b0;
      closed      <= 1'b0;
      cal_fail    <= 1'b0;
      sense_fail  <= 1'b0;
      kicks       <= 3'd0;
      count_start <= 1'b0;
    end else begin
      count_start <= 1'b0;
      kick        <= 1'b0;
      // Every kick fires in the middle band; overrides wait for the start check.
      band        <= starting ? 4'd8 : checked ? band : band_request;

      // A band step on a running ring counts only after taps_ok is read again in the new band
      // (R5-4), so a step after the final read opens the loop and reads the taps again.
      if (band_step) begin
        band        <= band_request;
        pfd_en      <= 1'b0;
        closed      <= 1'b0;
        force_level <= FORCE_MID;
        det_en      <= 1'b1;
        timer       <= 5'd3;
        state       <= TAPS_WAIT;
      end else case (state)
        BIAS: begin
          if (timer == 5'd0) state <= HOLD;
          else timer <= timer - 5'd1;
        end

        // One cycle of hold quenches the ring before every kick.
        HOLD: begin
          ring_hold <= 1'b0;
          kick      <= 1'b1;
          kick_long <= (kicks != 3'd0);
          kicks     <= kicks + 3'd1;
          state     <= KICK;
        end

        // The detector starts once the kick has ended. The long kick pulls taps 0 and 1 for longer
        // than the tap timers' dead time at 125 C, which would latch a fault after the taps were seen.
        KICK: begin
          det_en <= 1'b1;
          timer  <= 5'd3;
          state  <= WAIT;
        end

        WAIT: begin
          if (timer == 5'd0) begin
            timer     <= 5'd3;
            cw_good   <= 1'b1;
            taps_good <= 1'b1;
            state     <= READ;
          end else begin
            timer <= timer - 5'd1;
          end
        end

        // all four samples must read the intended sense with every tap alive
        READ: begin
          if (timer == 5'd0) begin
            det_en <= 1'b0;
            if (cw_good && cw && taps_good && taps_ok) begin
              search_result <= 4'd0;
              search_bit    <= 3'd3;
              search_kept   <= 1'b0;
              first_count   <= 1'b1;
              band_select   <= band_override_enable ? band_override : 4'd8;
              count_long    <= 1'b0;
              count_start   <= 1'b1;
              state         <= SEARCH;
            end else if (kicks == MAX_KICKS) begin
              ring_hold  <= 1'b1;
              sense_fail <= 1'b1;
              state      <= SENSE_FAILED;
            end else begin
              ring_hold <= 1'b1;
              state     <= HOLD;
            end
          end else begin
            cw_good   <= cw_good && cw;
            taps_good <= taps_good && taps_ok;
            timer     <= timer - 5'd1;
          end
        end

        // Binary search with vctrl at mid-supply. The frequency falls as the band code rises,
        // so a band at or above the target is kept and the neighbour is one code up.
        SEARCH: begin
          if (count_done) begin
            first_count <= 1'b0;
            last_count  <= count_value;
            if (first_count && (count_value < MODE_LOW || count_value > MODE_HIGH)) begin
              // a reversed three-front mode reads as the intended sense
              if (kicks == MAX_KICKS) begin
                ring_hold  <= 1'b1;
                sense_fail <= 1'b1;
                state      <= SENSE_FAILED;
              end else begin
                ring_hold <= 1'b1;
                band      <= 4'd8;
                state     <= HOLD;
              end
            end else if (band_override_enable) begin
              band_count  <= count_value;
              count_long  <= 1'b1;
              force_level <= FORCE_LOW;
              count_start <= 1'b1;
              state       <= GAIN_LOW;
            end else begin
              if (count_value >= TARGET) begin
                search_result <= band_select;
                search_kept   <= 1'b1;
                kept_count    <= count_value;
              end
              if (search_bit == 3'd0) begin
                state       <= NEIGHBOUR;
                count_start <= 1'b1;
                if (count_value >= TARGET) begin
                  band_select <= (band_select == 4'd15) ? 4'd15 : band_select + 4'd1;
                end else if (search_kept) begin
                  band_select <= search_result + 4'd1;
                end else begin
                  band_select <= 4'd0;
                end
              end else begin
                search_bit  <= search_bit - 3'd1;
                band_select <= ((count_value >= TARGET) ? band_select : search_result)
                             | (4'd1 << (search_bit - 3'd1));
                count_start <= 1'b1;
              end
            end
          end
        end

        // One count of the neighbouring band picks the nearer of the two.
        NEIGHBOUR: begin
          if (count_done) begin
            if (search_kept) begin
              if (search_result == 4'd15 || distance_kept <= distance_count) begin
                band_select <= search_result;
                band_count  <= kept_count;
              end else begin
                band_count <= count_value;
              end
            end else if (distance_last < distance_count) begin
              band_select <= 4'd1;
              band_count  <= last_count;
            end else begin
              band_count <= count_value;
            end
            count_long  <= 1'b1;
            force_level <= FORCE_LOW;
            count_start <= 1'b1;
            state       <= GAIN_LOW;
          end
        end

        GAIN_LOW: begin
          if (count_done) begin
            low_count   <= count_value;
            force_level <= FORCE_HIGH;
            count_start <= 1'b1;
            state       <= GAIN_HIGH;
          end
        end

        GAIN_HIGH: begin
          if (count_done) begin
            gain_difference <= difference;
            force_level     <= FORCE_MID;
            det_en          <= 1'b1;
            timer           <= 5'd3;
            state           <= TAPS_WAIT;
          end
        end

        // A band step can leave a running ring with dead taps, so the final band is read again.
        TAPS_WAIT: begin
          if (timer == 5'd0) begin
            timer     <= 5'd3;
            taps_good <= 1'b1;
            state     <= TAPS_READ;
          end else begin
            timer <= timer - 5'd1;
          end
        end

        // A dead tap here counts as a failed start, since the mode came from the kick: hold, kick
        // again in band 8 and search again as a retry, and sense_fail after the third retry.
        TAPS_READ: begin
          if (timer == 5'd0) begin
            det_en <= 1'b0;
            if (taps_good && taps_ok) begin
              units   <= 6'd0;
              product <= 15'd0;
              state   <= TRIM;
            end else if (kicks == MAX_KICKS) begin
              ring_hold  <= 1'b1;
              sense_fail <= 1'b1;
              state      <= SENSE_FAILED;
            end else begin
              ring_hold <= 1'b1;
              band      <= 4'd8;
              state     <= HOLD;
            end
          end else begin
            taps_good <= taps_good && taps_ok;
            timer     <= timer - 5'd1;
          end
        end

        // Units of Icp = round(GAIN_PRODUCT / difference), by repeated addition.
        TRIM: begin
          if (!band_override_enable && distance(band_count) > FINE_HALF) begin
            cal_fail <= 1'b1;
            state    <= CAL_FAILED;
          end else if (gain_difference[13] || gain_difference == 14'd0) begin
            cal_fail <= 1'b1;
            state    <= CAL_FAILED;
          end else if (product + half_difference >= GAIN_PRODUCT) begin
            if (units < 6'd16) begin
              trim_select <= 5'd0;
              cal_fail    <= 1'b1;
              state       <= CAL_FAILED;
            end else begin
              trim_select <= 5'(units - 6'd16);
              state       <= CLEAR;
            end
          end else if (units == 6'd47) begin
            trim_select <= 5'd31;
            cal_fail    <= 1'b1;
            state       <= CAL_FAILED;
          end else begin
            product <= product + {1'b0, gain_difference};
            units   <= units + 6'd1;
          end
        end

        // the counter clears the divider in this cycle
        CLEAR: begin
          state <= CLOSED;
        end

        // div_run and pfd_en rise on the edge that ends the clear, with force released.
        CLOSED: begin
          closed <= 1'b1;
          pfd_en <= 1'b1;
          force_level <= FORCE_LOOP;
        end

        CAL_FAILED, SENSE_FAILED: begin
        end
      endcase
    end
  end

  // TRIM IN USE
  // The override replaces the trim in use, never the calibrated code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) trim <= 5'd16;
    else trim <= trim_override_enable ? trim_override : trim_select;
  end

endmodule
