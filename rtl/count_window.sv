`timescale 1ns/1ps

module count_window (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        start,
  input  logic        settle,
  input  logic        count_busy,
  input  logic [12:0] count,
  output logic        count_en,
  output logic        done,
  output logic        timeout,
  output logic [12:0] result
);

  typedef enum logic [1:0] {IDLE, SETTLE, OPEN, DRAIN} phase_t;

  localparam logic [9:0] HANDSHAKE_LAST = 10'd63;
  localparam logic [9:0] WINDOW_LAST    = 10'd1023;

  phase_t      phase_q, phase_d;
  logic [9:0]  timer_q, timer_d;
  logic        busy_seen_q, busy_seen_d;
  logic        count_en_q, done_q, done_d, timeout_q, timeout_d;
  logic [12:0] result_q, result_d;

  always_comb begin
    phase_d     = phase_q;
    timer_d     = timer_q + 10'd1;
    busy_seen_d = busy_seen_q | count_busy;
    done_d      = 1'b0;
    timeout_d   = 1'b0;
    result_d    = result_q;

    // a start while a window runs drops it; the settle then covers the handshake's fall
    if (start) begin
      timer_d     = '0;
      busy_seen_d = 1'b0;
      if (settle || phase_q != IDLE || count_busy)
        phase_d = SETTLE;
      else
        phase_d = OPEN;
    end else begin
      case (phase_q)
        SETTLE:
          if (timer_q == HANDSHAKE_LAST) begin
            timer_d     = '0;
            busy_seen_d = 1'b0;
            if (count_busy) begin
              phase_d   = IDLE;
              timeout_d = 1'b1;
            end else begin
              phase_d = OPEN;
            end
          end

        OPEN:
          if (timer_q == HANDSHAKE_LAST && !busy_seen_d) begin
            phase_d   = IDLE;
            timeout_d = 1'b1;
          end else if (timer_q == WINDOW_LAST) begin
            phase_d = DRAIN;
            timer_d = '0;
          end

        DRAIN:
          if (!count_busy) begin
            phase_d  = IDLE;
            done_d   = 1'b1;
            result_d = count;
          end else if (timer_q == HANDSHAKE_LAST) begin
            phase_d   = IDLE;
            timeout_d = 1'b1;
          end

        default:
          timer_d = '0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q     <= IDLE;
      timer_q     <= '0;
      busy_seen_q <= 1'b0;
      count_en_q  <= 1'b0;
      done_q      <= 1'b0;
      timeout_q   <= 1'b0;
      result_q    <= '0;
    end else begin
      phase_q     <= phase_d;
      timer_q     <= timer_d;
      busy_seen_q <= busy_seen_d;
      count_en_q  <= (phase_d == OPEN);
      done_q      <= done_d;
      timeout_q   <= timeout_d;
      result_q    <= result_d;
    end
  end

  assign count_en = count_en_q;
  assign done     = done_q;
  assign timeout  = timeout_q;
  assign result   = result_q;

endmodule
