`timescale 1ps/1ps
// sucil_fcnt: band-search count of fcnt's /4 output over a window of reference cycles, on
// both of its edges.
//
// Two clock domains. The reference side opens the prescaler (fcnt_en), then raises the window
// level win for WIN reference cycles. Two counter sides, one on the rising and one on the
// falling edges of fcnt_q, each synchronise win on their own edge and count their edges while
// their copy of win is high. When its copy falls a side copies its count into its hold and
// flips its toggle: the hold is then left alone until the next window, and the reference
// side, once it has seen both toggles move through two flip-flops each, reads the sum of two
// values that have been still for two of its cycles (no bit of a count is synchronised on its
// own). Both ends of a side's window pass the same synchroniser, and fcnt_q's halves are two
// ring cycles each (fcnt divides by 4 in a 2-bit Johnson counter), so the sum counts steps of
// two ring cycles: WIN x 4 ns x 2 f(fcnt_q) less one edge at each side's opening (a side
// clears at its first edge), within one count: 16 N - 2 for WIN = 32 at the target N x 250
// MHz. The gain count G (ctrl, R15), a difference of two counts, is then good to one count
// in about 26 at N = 12, where one side alone would give one in 13.
//
// A ring that does not run gives no fcnt_q edge and no toggle: after TIMEOUT cycles the
// reference side reads 0 (a band that cannot reach the target).
module sucil_fcnt #(
  parameter int WIN     = 32,   // window in reference cycles: +-1 count is +-0.5 % at N = 12
  parameter int OPEN    = 3,    // cycles from fcnt_en to the window: the prescaler's gate and
                                // the counter sides' reset release (two fcnt_q edges)
  parameter int TIMEOUT = 16    // cycles to wait for both toggles after the window
) (
  input  logic       clk_ref,
  input  logic       rst_ref_n,  // reference-domain reset (synchronised)
  input  logic       rst_n,      // IP reset, asynchronous; released by the counter side itself
  input  logic       fcnt_q,     // fcnt's /4 output
  input  logic       start,      // one cycle: open a window
  output logic       busy,
  output logic       done,       // one cycle: count is valid
  output logic [8:0] count,     // saturates at 511 (3.6 GHz makes 230)
  output logic       fcnt_en
);
  // ---------------- reference side ----------------
  typedef enum logic [1:0] {IDLE, OPENING, WINDOW, CLOSING} st_t;
  st_t         st;
  logic [5:0]  t;
  logic        win;
  logic        done_s, done_seen, done_fs, done_fseen;
  logic [8:0]  hold, hold_f;         // counter sides, read only after both toggles have moved
  logic        done_tog, done_ftog;  // counter sides: flip when their hold has been written
  logic [9:0]  sum;

  sucil_sync u_done  (.clk(clk_ref), .rst_n(rst_ref_n), .d(done_tog),  .q(done_s));
  sucil_sync u_donef (.clk(clk_ref), .rst_n(rst_ref_n), .d(done_ftog), .q(done_fs));

  assign busy = (st != IDLE);
  assign sum  = {1'b0, hold} + {1'b0, hold_f};

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      st        <= IDLE;
      t         <= '0;
      win       <= 1'b0;
      fcnt_en   <= 1'b0;
      done      <= 1'b0;
      done_seen <= 1'b0;
      done_fseen <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      case (st)
        IDLE: if (start) begin
          fcnt_en <= 1'b1;
          t       <= '0;
          st      <= OPENING;
        end
        OPENING: begin
          t <= t + 6'd1;
          if (t == 6'(OPEN - 1)) begin
            win <= 1'b1;
            t   <= '0;
            st  <= WINDOW;
          end
        end
        WINDOW: begin
          t <= t + 6'd1;
          if (t == 6'(WIN - 1)) begin
            win <= 1'b0;
            t   <= '0;
            st  <= CLOSING;
          end
        end
        CLOSING: begin
          t <= t + 6'd1;
          if (done_s != done_seen && done_fs != done_fseen) begin
            done_seen  <= done_s;
            done_fseen <= done_fs;
            count      <= sum[9] ? 9'h1FF : sum[8:0];
            fcnt_en   <= 1'b0;
            done      <= 1'b1;
            st        <= IDLE;
          end else if (t == 6'(TIMEOUT - 1)) begin
            count   <= '0;
            fcnt_en <= 1'b0;
            done    <= 1'b1;
            st      <= IDLE;
          end
        end
        default: st <= IDLE;
      endcase
    end

  // ---------------- counter side, rising edges of fcnt_q ----------------
  logic       rst_q_n;
  logic       win_s, win_d;
  logic [8:0] cnt;

  sucil_rstsync u_rq  (.clk(fcnt_q), .rst_n(rst_n), .rst_sync_n(rst_q_n));
  sucil_sync    u_win (.clk(fcnt_q), .rst_n(rst_q_n), .d(win), .q(win_s));

  always_ff @(posedge fcnt_q or negedge rst_q_n)
    if (!rst_q_n) begin
      win_d    <= 1'b0;
      cnt      <= '0;
      hold     <= '0;
      done_tog <= 1'b0;
    end else begin
      win_d <= win_s;
      if (win_s && !win_d)
        cnt <= '0;
      else if (win_s && (cnt != 9'h1FF))
        cnt <= cnt + 9'd1;
      if (!win_s && win_d) begin
        hold     <= cnt;
        done_tog <= ~done_tog;
      end
    end

  // ---------------- counter side, falling edges of fcnt_q ----------------
  // its own two-flop synchroniser of win on the falling edge; reset released by the rising
  // side's synchroniser, half a cycle before the next falling edge
  logic       win_f1, win_fs, win_fd;
  logic [8:0] cnt_f;

  always_ff @(negedge fcnt_q or negedge rst_q_n)
    if (!rst_q_n) begin
      win_f1    <= 1'b0;
      win_fs    <= 1'b0;
      win_fd    <= 1'b0;
      cnt_f     <= '0;
      hold_f    <= '0;
      done_ftog <= 1'b0;
    end else begin
      win_f1 <= win;
      win_fs <= win_f1;
      win_fd <= win_fs;
      if (win_fs && !win_fd)
        cnt_f <= '0;
      else if (win_fs && (cnt_f != 9'h1FF))
        cnt_f <= cnt_f + 9'd1;
      if (!win_fs && win_fd) begin
        hold_f    <= cnt_f;
        done_ftog <= ~done_ftog;
      end
    end
endmodule
