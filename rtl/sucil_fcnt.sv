`timescale 1ps/1ps
// sucil_fcnt: band-search count of fcnt's /4 output over a window of reference cycles.
//
// Two clock domains. The reference side opens the prescaler (fcnt_en), then raises the window
// level win for WIN reference cycles. The counter side runs on fcnt_q itself (up to 900 MHz:
// 3.6 GHz / 4) and counts its rising edges while its synchronised copy of win is high. When
// win falls it copies the count into hold and flips done_tog: hold is then left alone until
// the next window, and the reference side, seeing the toggle through two flip-flops, reads a
// value that has been still for two of its cycles (hold and toggle; no bit of the count is
// synchronised on its own). Both ends of the window pass the same synchroniser, so the count
// is WIN x 4 ns x f(fcnt_q) within one count: 8 N for WIN = 32 at the target N x 250 MHz.
//
// A ring that does not run gives no fcnt_q edge and no toggle: after TIMEOUT cycles the
// reference side reads 0 (a band that cannot reach the target).
module sucil_fcnt #(
  parameter int WIN     = 32,   // window in reference cycles: +-1 count is +-1.0 % at N = 12
  parameter int OPEN    = 3,    // cycles from fcnt_en to the window: the prescaler's gate and
                                // the counter side's reset release (two fcnt_q edges)
  parameter int TIMEOUT = 16    // cycles to wait for done_tog after the window
) (
  input  logic       clk_ref,
  input  logic       rst_ref_n,  // reference-domain reset (synchronised)
  input  logic       rst_n,      // IP reset, asynchronous; released by the counter side itself
  input  logic       fcnt_q,     // fcnt's /4 output
  input  logic       start,      // one cycle: open a window
  output logic       busy,
  output logic       done,       // one cycle: count is valid
  output logic [8:0] count,
  output logic       fcnt_en
);
  // ---------------- reference side ----------------
  typedef enum logic [1:0] {IDLE, OPENING, WINDOW, CLOSING} st_t;
  st_t         st;
  logic [5:0]  t;
  logic        win;
  logic        done_s, done_seen;
  logic [8:0]  hold;        // counter side, read only after done_tog has moved
  logic        done_tog;    // counter side: flips when hold has been written

  sucil_sync u_done (.clk(clk_ref), .rst_n(rst_ref_n), .d(done_tog), .q(done_s));

  assign busy = (st != IDLE);

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      st        <= IDLE;
      t         <= '0;
      win       <= 1'b0;
      fcnt_en   <= 1'b0;
      done      <= 1'b0;
      done_seen <= 1'b0;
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
          if (done_s != done_seen) begin
            done_seen <= done_s;
            count     <= hold;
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

  // ---------------- counter side (clock fcnt_q) ----------------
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
endmodule
