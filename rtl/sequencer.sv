`timescale 1ns/1ps

module sequencer (
  input  logic        clk,
  input  logic        rst_ni,

  input  logic        enable,
  input  logic        manual,
  input  logic        manual_inj_en,
  input  logic        manual_trk_en,
  input  logic [1:0]  manual_preset,
  input  logic        control_write,
  input  logic        restart,
  input  logic        lol_clear,
  input  logic [7:0]  f_ref,
  input  logic [4:0]  band_override,
  input  logic [4:0]  icp_override,

  input  logic        vbg_ok_s,
  input  logic        ref_lost_s,
  input  logic        early_s,

  input  logic        window_done,
  input  logic        window_timeout,
  input  logic [12:0] window_count,
  output logic        window_start,
  output logic        window_settle,

  input  logic        slip_event,
  input  logic        slip_clr,
  input  logic        vwin_outside,
  input  logic        vwin_exit,
  input  logic        pair_near,
  input  logic        pair_clean,
  input  logic        pair_off,
  output logic        check_clear,
  output logic        slip_clear_request,
  output logic        slip_count_en,
  output logic        trim_search,
  output logic [7:0]  trim_search_code,

  output logic [3:0]  state,
  output logic [4:0]  band,
  output logic [4:0]  icp,
  output logic [1:0]  preset,
  output logic        trk_en,
  output logic        inj_en,
  output logic        div_rst_n,
  output logic        lock,
  output logic        lol,
  output logic        fail,
  output logic [2:0]  cause
);

  typedef enum logic [3:0] {
    RESET  = 4'd0, BIAS   = 4'd1, SEARCH = 4'd2, KVCO   = 4'd3, TRIM   = 4'd4, TRACK  = 4'd5,
    ALIGN  = 4'd6, INJECT = 4'd7, LOCKED = 4'd8, FAIL   = 4'd9, MANUAL = 4'd10
  } state_t;

  localparam logic [2:0]  NO_BIAS = 3'd1, NO_DIVIDER = 3'd2, NO_BAND = 3'd3, KVCO_RANGE = 3'd4,
                          LOCK_TIMEOUT = 3'd5, ALIGN_RANGE = 3'd6;
  localparam logic [12:0] TARGET = 13'd2048;
  localparam logic [12:0] BAND_TOLERANCE = 13'd64;
  localparam logic [15:0] ALIGN_SETTLE = 16'd128;     // the tracking loop settles after a trim step
  localparam logic [6:0]  ALIGN_VOTE = 7'd64;

  state_t      state_q, state_d;
  logic [15:0] timer_q, timer_d;
  logic [3:0]  tries_q, tries_d;
  logic [2:0]  bit_q, bit_d;
  logic        phase_q, phase_d;
  logic [12:0] low_count_q, low_count_d, high_count_q, high_count_d;
  logic [3:0]  vbg_run_q, vbg_run_d;
  logic        vbg_good_q, vbg_good_d;
  logic [4:0]  band_q, band_d, icp_q, icp_d;
  logic [1:0]  preset_q, preset_d;
  logic        trk_en_q, trk_en_d, inj_en_q, inj_en_d, div_rst_n_q, div_rst_n_d;
  logic        lock_q, lock_d, lol_q, lol_d, fail_q;
  logic [2:0]  cause_q, cause_d;
  logic [7:0]  search_code_q, search_code_d;
  logic [6:0]  early_count_q, early_count_d;

  function automatic logic [12:0] distance(input logic [12:0] count);
    return (count >= TARGET) ? count - TARGET : TARGET - count;
  endfunction

  // band search: keep the bit while the ring is not fast, then weigh the two neighbours
  logic        keep, take_upper, loss, align_upset, early_kept;
  logic [6:0]  early_votes;
  logic [7:0]  align_code;
  logic [4:0]  decided_band, lower_band;
  logic [12:0] lower_count, upper_count, chosen_distance;

  assign keep         = window_count <= TARGET;
  assign decided_band = keep ? band_q : band_q & ~(5'd1 << bit_q);

  // with no trial kept the neighbour window measures band 0 under band 1's count
  always_comb begin
    if (low_count_q != '0) begin
      lower_band  = band_q - 5'd1;
      lower_count = low_count_q;
      upper_count = window_count;
    end else begin
      lower_band  = band_q;
      lower_count = window_count;
      upper_count = high_count_q;
    end
    take_upper      = distance(upper_count) < distance(lower_count);
    chosen_distance = take_upper ? distance(upper_count) : distance(lower_count);
  end

  // pump trim from the Kvco counts
  logic signed [13:0] dn_wide;
  logic signed [12:0] dn;
  logic        [4:0]  trim_code;
  logic               trim_out_of_range;

  assign dn_wide = $signed({1'b0, high_count_q}) - $signed({1'b0, low_count_q});
  assign dn      = (dn_wide > 14'sd4095) ? 13'sd4095 : (dn_wide < -14'sd4096) ? -13'sd4096 : dn_wide[12:0];

  icp_trim pump_trim (
    .dn(dn), .f_ref(f_ref), .code(trim_code), .out_of_range(trim_out_of_range)
  );

  assign loss        = ref_lost_s || pair_off || slip_event || vwin_exit;
  assign align_upset = slip_event || vwin_outside;

  // alignment search: keep the trial bit while the ring crosses before the sampler's clock
  assign early_votes = early_count_q + {6'd0, early_s};
  assign early_kept  = early_votes > (ALIGN_VOTE >> 1);
  assign align_code  = early_kept ? search_code_q : search_code_q & ~(8'd1 << bit_q);

  always_comb begin
    state_d            = state_q;
    timer_d            = timer_q;
    tries_d            = tries_q;
    bit_d              = bit_q;
    phase_d            = phase_q;
    low_count_d        = low_count_q;
    high_count_d       = high_count_q;
    band_d             = band_q;
    icp_d              = icp_q;
    lock_d             = lock_q;
    lol_d              = lol_q && !lol_clear;
    cause_d            = cause_q;
    search_code_d      = search_code_q;
    early_count_d      = early_count_q;
    window_start       = 1'b0;
    window_settle      = 1'b0;
    check_clear        = 1'b0;
    slip_clear_request = 1'b0;

    // bias good after 16 equal samples either way
    vbg_run_d  = '0;
    vbg_good_d = vbg_good_q;
    if (vbg_ok_s != vbg_good_q) begin
      vbg_run_d = vbg_run_q + 4'd1;
      if (vbg_run_q == 4'd15) begin
        vbg_good_d = vbg_ok_s;
        vbg_run_d  = '0;
      end
    end

    case (state_q)
      RESET:
        state_d = BIAS;

      BIAS: begin
        timer_d = timer_q + 16'd1;
        if (vbg_good_q)
          state_d = SEARCH;
        else if (timer_q == 16'hffff) begin
          state_d = FAIL;
          cause_d = NO_BIAS;
        end
      end

      SEARCH:
        if (window_timeout) begin
          state_d = FAIL;
          cause_d = NO_DIVIDER;
        end else if (window_done && !phase_q) begin
          if (keep)
            low_count_d = window_count;
          else
            high_count_d = window_count;

          if (bit_q != 3'd0) begin
            band_d        = decided_band | (5'd1 << (bit_q - 3'd1));
            bit_d         = bit_q - 3'd1;
            window_start  = 1'b1;
            window_settle = 1'b1;
          end else if (decided_band == 5'd31) begin
            if (distance(window_count) > BAND_TOLERANCE) begin
              state_d = FAIL;
              cause_d = NO_BAND;
            end else
              state_d = KVCO;
          end else begin
            phase_d       = 1'b1;
            band_d        = (low_count_d == '0) ? decided_band : decided_band + 5'd1;
            window_start  = 1'b1;
            window_settle = 1'b1;
          end
        end else if (window_done) begin
          band_d = take_upper ? lower_band + 5'd1 : lower_band;
          if (chosen_distance > BAND_TOLERANCE) begin
            state_d = FAIL;
            cause_d = NO_BAND;
          end else
            state_d = KVCO;
        end

      KVCO:
        if (window_timeout) begin
          state_d = FAIL;
          cause_d = NO_DIVIDER;
        end else if (window_done && !phase_q) begin
          low_count_d   = window_count;
          phase_d       = 1'b1;
          window_start  = 1'b1;
          window_settle = 1'b1;
        end else if (window_done) begin
          high_count_d = window_count;
          state_d      = TRIM;
        end

      TRIM:
        if (trim_out_of_range) begin
          state_d = FAIL;
          cause_d = KVCO_RANGE;
        end else begin
          icp_d   = trim_code;
          state_d = TRACK;
        end

      // acquisition: slips and count errors are expected here and fall to the time-out
      TRACK:
        if (ref_lost_s)
          state_d = SEARCH;
        else if (window_timeout) begin
          state_d = FAIL;
          cause_d = NO_DIVIDER;
        end else if (pair_near)
          state_d = ALIGN;
        else if (window_done) begin
          if (tries_q == 4'd15) begin
            state_d = FAIL;
            cause_d = LOCK_TIMEOUT;
          end else begin
            tries_d      = tries_q + 4'd1;
            window_start = 1'b1;
          end
        end

      // the search: injection off and tracking on, each trial trim held for ALIGN_SETTLE cycles and
      // then voted on the sampler over ALIGN_VOTE; the trim's own steps can set the slip flag, so
      // slips count only in the wait that follows, 256 cycles with no slip and vctrl inside
      ALIGN: begin
        window_start = window_done;
        if (ref_lost_s || pair_off)
          state_d = SEARCH;
        else if (window_timeout) begin
          state_d = FAIL;
          cause_d = NO_DIVIDER;
        end else if (!phase_q) begin
          timer_d = timer_q + 16'd1;
          if (timer_q >= ALIGN_SETTLE)
            early_count_d = early_votes;

          if (vwin_outside) begin
            timer_d       = '0;
            tries_d       = tries_q + 4'd1;
            early_count_d = '0;
            search_code_d = 8'h80;
            bit_d         = 3'd7;
            if (tries_q == 4'd15) begin
              state_d = FAIL;
              cause_d = LOCK_TIMEOUT;
            end
          end else if (timer_q == ALIGN_SETTLE + {9'd0, ALIGN_VOTE} - 16'd1) begin
            timer_d       = '0;
            early_count_d = '0;
            if (bit_q != 3'd0) begin
              search_code_d = align_code | (8'd1 << (bit_q - 3'd1));
              bit_d         = bit_q - 3'd1;
            end else if (align_code == 8'h00 || align_code == 8'hff) begin
              state_d = FAIL;
              cause_d = ALIGN_RANGE;
            end else begin
              search_code_d      = align_code;
              phase_d            = 1'b1;
              slip_clear_request = 1'b1;
            end
          end
        end else begin
          if (align_upset) begin
            timer_d = '0;
            tries_d = tries_q + 4'd1;
          end else if (slip_clr)
            timer_d = '0;
          else
            timer_d = timer_q + 16'd1;

          if (align_upset && tries_q == 4'd15) begin
            state_d = FAIL;
            cause_d = LOCK_TIMEOUT;
          end else if (!align_upset && !slip_clr && timer_q == 16'd255)
            state_d = INJECT;
        end
      end

      INJECT:
        if (loss)
          state_d = SEARCH;
        else if (window_timeout) begin
          state_d = FAIL;
          cause_d = NO_DIVIDER;
        end else if (pair_clean)
          state_d = LOCKED;
        else if (window_done) begin
          if (tries_q == 4'd15) begin
            state_d = FAIL;
            cause_d = LOCK_TIMEOUT;
          end else begin
            tries_d      = tries_q + 4'd1;
            window_start = 1'b1;
          end
        end

      LOCKED: begin
        window_start = window_done;
        if (loss || window_timeout)
          lol_d = 1'b1;
        if (loss)
          state_d = SEARCH;
        else if (window_timeout) begin
          state_d = FAIL;
          cause_d = NO_DIVIDER;
        end
      end

      FAIL:
        if (control_write)
          state_d = BIAS;

      MANUAL: begin
        band_d        = band_override;
        icp_d         = icp_override;
        window_start  = window_done || window_timeout;
        window_settle = window_timeout;
        if (!manual_inj_en)
          lock_d = 1'b0;
        else if (lock_q && (loss || window_timeout)) begin
          lock_d = 1'b0;
          lol_d  = 1'b1;
        end else if (pair_clean)
          lock_d = 1'b1;
      end

      default:
        state_d = RESET;
    endcase

    // overrides, last one wins
    if (state_q >= SEARCH && state_q <= LOCKED && !vbg_good_q) begin
      state_d = BIAS;
      if (state_q == LOCKED)
        lol_d = 1'b1;
    end
    if (restart)
      state_d = BIAS;
    if (manual)
      state_d = MANUAL;
    else if (state_q == MANUAL)
      state_d = RESET;
    if (!enable)
      state_d = RESET;

    // state entry, where a restart re-enters BIAS too
    if (state_d != state_q || (restart && state_d == BIAS)) begin
      timer_d       = '0;
      tries_d       = '0;
      phase_d       = 1'b0;
      lock_d        = 1'b0;
      check_clear   = 1'b1;
      window_start  = !(state_d == RESET || state_d == BIAS || state_d == TRIM || state_d == FAIL);
      window_settle = 1'b1;
      case (state_d)
        BIAS:
          cause_d = '0;
        SEARCH: begin
          band_d       = 5'd16;
          bit_d        = 3'd4;
          low_count_d  = '0;
          high_count_d = '0;
        end
        ALIGN: begin
          slip_clear_request = 1'b1;
          search_code_d      = 8'h80;
          bit_d              = 3'd7;
          early_count_d      = '0;
        end
        default: ;
      endcase
    end

    // outputs by state
    preset_d    = 2'd2;
    trk_en_d    = 1'b0;
    inj_en_d    = 1'b0;
    div_rst_n_d = 1'b1;
    case (state_d)
      RESET, BIAS, FAIL:
        div_rst_n_d = 1'b0;
      KVCO:
        preset_d = phase_d ? 2'd3 : 2'd1;
      TRIM:
        preset_d = 2'd3;
      TRACK, ALIGN: begin
        preset_d = 2'd0;
        trk_en_d = 1'b1;
      end
      INJECT, LOCKED: begin
        preset_d = 2'd0;
        trk_en_d = 1'b1;
        inj_en_d = 1'b1;
      end
      MANUAL: begin
        preset_d = manual_preset;
        trk_en_d = manual_trk_en;
        inj_en_d = manual_inj_en;
      end
      default: ;
    endcase
    if (state_d != MANUAL)
      lock_d = (state_d == LOCKED);
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= RESET;
      timer_q      <= '0;
      tries_q      <= '0;
      bit_q        <= '0;
      phase_q      <= 1'b0;
      low_count_q  <= '0;
      high_count_q <= '0;
      vbg_run_q    <= '0;
      vbg_good_q   <= 1'b0;
      band_q       <= 5'd16;
      icp_q        <= 5'd16;
      preset_q     <= 2'd2;
      trk_en_q     <= 1'b0;
      inj_en_q     <= 1'b0;
      div_rst_n_q  <= 1'b0;
      lock_q       <= 1'b0;
      lol_q        <= 1'b0;
      fail_q       <= 1'b0;
      cause_q      <= '0;
      search_code_q <= 8'h80;
      early_count_q <= '0;
    end else begin
      state_q      <= state_d;
      timer_q      <= timer_d;
      tries_q      <= tries_d;
      bit_q        <= bit_d;
      phase_q      <= phase_d;
      low_count_q  <= low_count_d;
      high_count_q <= high_count_d;
      vbg_run_q    <= vbg_run_d;
      vbg_good_q   <= vbg_good_d;
      band_q       <= band_d;
      icp_q        <= icp_d;
      preset_q     <= preset_d;
      trk_en_q     <= trk_en_d;
      inj_en_q     <= inj_en_d;
      div_rst_n_q  <= div_rst_n_d;
      lock_q       <= lock_d;
      lol_q        <= lol_d;
      fail_q       <= (state_d == FAIL);
      cause_q      <= cause_d;
      search_code_q <= search_code_d;
      early_count_q <= early_count_d;
    end
  end

  assign slip_count_en    = state_q == INJECT || state_q == LOCKED || state_q == MANUAL;
  assign trim_search      = state_q == ALIGN;
  assign trim_search_code = search_code_q;
  assign state     = state_q;
  assign band      = band_q;
  assign icp       = icp_q;
  assign preset    = preset_q;
  assign trk_en    = trk_en_q;
  assign inj_en    = inj_en_q;
  assign div_rst_n = div_rst_n_q;
  assign lock      = lock_q;
  assign lol       = lol_q;
  assign fail      = fail_q;
  assign cause     = cause_q;

endmodule
