`timescale 1ps/1ps
// sucil_ctrl: the logic of SUCIL (synthesisable SystemVerilog, on the reference clock).
//
// Start-up and lock sequence (architecture, "Logic"; design review R4, R6, R7, R15, R19; second
// review cases 2 and 5). The logic's design notes ("SUCIL logic") give each step's
// timing and the cold-start budget.
//
//   PRESET    pre high (vctrl held at the band-search point, pre_sel 0), pump and injection
//             off, PFD held in reset
//   BAND      binary search over the 16 bands on the fcnt count (both edges of fcnt_q) in a
//             32-cycle window (target 16 N counts); the band counted nearest the target of the
//             two that bracket it.
//             No band brackets N x 250 MHz (the end bands miss it by more than band_tol):
//             cal_fail (cause 2). The band search comes before the kicks, so that kicksync
//             retimes them with the main ring inside 2.0 to 3.0 GHz (the kick's design notes)
//   KHOLD     both kick requests high: the auxiliary rings are held (kicksync)
//   KREL1/2   kick_req[0], then kick_req[1] fall: kicksync releases each ring at its chosen
//             main-ring phase; the mode settles
//   ORDER     8 phsnap readings, each must hold one contiguous run of 10 to 14 ones around the
//             24 ports (case 5); any other word is a wrong order: kick again, at most 3 kicks
//             in all, then cal_fail (cause 1)
//   GAIN      a second count of the chosen band at the second preset level (pre_sel 1): the
//             difference G is the oscillator's gain; icp is chosen from 12 G against T N (R15)
//   ACQ       preset released, PFD released at mid-period, pump on (injection off): frequency
//             acquisition for at least ACQ cycles; then 32 readings of phsnap in a row must lie
//             within one half step of the first (the phase has come to rest, not merely slowed:
//             the loop's tail decays with about the filter's zero, 100 to 170 ns), else
//             cal_fail after ACQ_TO cycles of checking (cause 3)
//   COARSE    one phsnap reading gives the crossing of phase 0 against samp; the selection
//             that brings the nearer crossing (rising or falling) to samp is chosen (R4)
//   MOVE      the selection moves one position a reference cycle to it (R4, R7)
//   SETTLE    the loop settles once: SETTLE cycles after a move of two positions or more,
//             half of it after one (a nudge), an eighth after none
//   DLO/DHI   the sampler is read at both ends of the DCDL's range. A working sampler flips
//             across it (the range is a phase step plus the mux's spread): no flip means the
//             crossing lies outside, or a stuck sampler (R19). The ends are first read half-way
//             through the settle (the early end checks; the DCDL moves only samp, so the loop
//             settles on): no flip there nudges the selection one step the way the sign points
//             at once, a flip lets the settle end and the SAR follow. phsnap's lag behind the
//             sampler (snap_lag, one value) grows with the gate delay, so at the slow and fast
//             corners the coarse choice may land past the range: the nudges follow the lag
//             there, at most three in one direction; no flip at the end of a settle after
//             that, or a change of direction, is cal_fail (cause 4); signs the wrong way round
//             there are cal_fail (cause 5)
//   SAR       5 decisions, each at half a step (samp_half 1): round to nearest
//   INJ       injection on; lock when 16 readings agree within one step (else cause 6)
//   LOCKED    lim_en on; background trim: samples at the code's point and half a step later
//             (samp_half 0 and 1), each taken at a reference edge whose pulse is withheld (two
//             in 16: with a pulse on, the sampler reads the switch's hold of stage 1, not the
//             crossing), move it one step only when 8 pairs in a row agree; a pair that
//             disagrees holds it (pgen's half step is one-sided, so a crossing in the other
//             half of a step moves the code one step and back, at most once in 512 ns)
//   (a loss of reference from COARSE to INJ, once the pump holds fb on the reference, starts
//   calibration again; the loss flag holds the pump and injection off meanwhile)
//   RECOVER   on a PFD limiter trip, a loss of reference or a lost lock (case 2): injection
//             and lim_en off at once (the loss flag also gates them, and the pump, while the
//             reference is gone); once the reference is back the PFD is reset for one period
//             (mid-period to mid-period) and the pump runs as soon as the divider side has
//             cleared the loss flag; when phsnap shows the phase back within three steps (an
//             eighth of an output cycle) twice in a row, injection comes back, and lim_en once
//             the lock holds again
//   FAIL      cal_fail: pump and injection off, pre high; left by a restart or a reset
//
// Timing of the analog-facing outputs: every code and enable, and locked and cal_fail with them
// (so that cal_fail never shows beside a pump still on), is registered on the FALLING edge
// of clk_ref, half a reference period away from the edges that the PFD compares, that the DCDL
// delays and that the multiplexer's select register (retimed on fb) takes: no code changes
// while an edge it shapes is in flight. Multi-bit values cross clock domains by hold and toggle
// (the fcnt count, sucil_fcnt); the selection enters the divider's domain through pmux's own
// register, one position a move; N changes only in PRESET, so a divider that counts a wrong
// ratio while it changes harms nothing, and a write of N restarts calibration (R7).
//
// Inputs and their timing:
//   clk_ref    reference clock, 250 MHz; rst_n asynchronous assertion, synchronised release
//   samp_q     sampler decision, valid from just after each samp edge (samp follows the
//              reference edge by the DCDL and pgen): taken at the next rising clk_ref edge.
//              1 = main-ring stage-1 outp above outn (phase 0 high) at samp
//   snap[23:0] phsnap word, same timing; bit k = buffered phase k high at samp
//   fcnt_q     fcnt's /4 output, counted in its own domain (sucil_fcnt)
//   fb         divider output, clock of the loss detector (sucil_loss)
//   pfd_trip   PFD limiter's latch (asynchronous; synchronised here)
// Outputs:
//   band sel dcdl ndiv    codes to the analog top (binary, LSB bit 0)
//   icp        pump-current code chosen from G (0 until GAIN; override ovr_icp)
//   pre_sel    preset level while pre is high: the band-search point (level 0, 0.45 vdd, for
//              N >= 11; level 1, 0.51 vdd, for N <= 10) and the gain point 0.06 vdd above it
//              (level 1 or level 2): pregen's levels, set so that the band search counts where
//              the oscillator's band plan puts it at both ends of the range (model bench: at
//              0.45 vdd alone the slowest band made 2.62 GHz at ff, beyond 2.0 GHz's tolerance)
//   cp_en inj_en lim_en   pump, injection and limiter enables; each is also forced low by the
//              loss detector's flag while the reference is gone
//   pre        vctrl preset; pfd_rst_n PFD reset (active low)
//   fcnt_en    prescaler enable for a count window
//   samp_half  0: samp half a DCDL step before the pulse centre, 1: half a step after
//              (pgen's half-step option; the search decides at 1, i.e. round to nearest)
//   kick_req   [0] auxiliary ring 1, [1] ring 2: high holds the ring (kick), its fall asks
//              kicksync to release it at the chosen main-ring phase
//   locked     lock held (LOCKED); cal_fail  calibration could not succeed (FAIL)
module sucil_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  logic        samp_q,
  input  logic [23:0] snap,
  input  logic        fcnt_q,
  input  logic        fb,
  input  logic        pfd_trip,
  output logic [3:0]  band,
  output logic [4:0]  sel,
  output logic [4:0]  dcdl,
  output logic [3:0]  ndiv,
  output logic [1:0]  icp,
  output logic [1:0]  pre_sel,
  output logic        cp_en,
  output logic        inj_en,
  output logic        lim_en,
  output logic        pre,
  output logic        pfd_rst_n,
  output logic        fcnt_en,
  output logic        samp_half,
  output logic [1:0]  kick_req,
  output logic        locked,
  output logic        cal_fail
);
  // ---------------- step lengths (reference cycles) ----------------
  localparam int PRESET_N = 32;   // pregen takes vctrl from 0 V to L0 (time constant 20 / 27 /
                                  // 15 ns at tt / ss / ff; within 1 mV in 120 / 158 / 90 ns):
                                  // the first band count starts 148 ns after pre rises, vctrl
                                  // then within 0.3 mV of L0 at tt and 1.5 mV at ss
  localparam int KHOLD_N  = 4;    // a held ring's nodes settle
  localparam int KREL_N   = 3;    // ring 1 released, then ring 2 "a few ns later"
  localparam int MODE_N   = 12;   // the coupled rings settle into their mode
  localparam int KSET_N   = 2;    // kicksync has released ring 2 (one to three ring periods
                                  // after the request falls): the preset may move to L1
  localparam int READS_N  = 8;    // order check readings (the free-running ring moves between them)
  localparam int ATTEMPTS = 3;    // kicks before cal_fail
  localparam int BANDW_N  = 2;    // band switched: the ring's frequency settles
  localparam int PRESW_N  = 16;   // preset level changed L0 -> L1 (42 mV): pregen's time constant
                                  // is 20 / 27 / 15 ns (tt / ss / ff; within 1 mV in 76 / 100 /
                                  // 57 ns); after 64 ns vctrl is 3.9 mV off at ss, which the
                                  // 128 ns count averages to 0.8 mV: G read 2 % low (one
                                  // count of G is 3 to 6 % at N = 12)
  localparam int PREBK_N  = 4;    // back to L0 before acquisition (the pump takes vctrl from
                                  // wherever the preset leaves it)
  localparam int ACQW_N   = 32;   // readings (128 ns) within ACQ_TOL that show the phase at
                                  // rest after frequency acquisition
  localparam int ACQ_TO   = 768;  // acquisition check time-out (3.07 us): cal_fail, cause 3
  localparam int LOCK_N   = 16;   // readings that show the lock holding
  localparam int LOCK_TO  = 256;  // lock detect time-out
  localparam int SMALL_N  = 2;    // readings under an eighth of a cycle before injection returns
  localparam int UNLOCK_N = 4;    // readings away from the lock point before recovery
  localparam int TRIM_N   = 8;    // agreeing pairs before the background trim moves
  localparam int RECOV_TO = 2047; // recovery time-out: calibration restarts
  localparam logic [2:0] RC_RESET = 3'd0;  // recovery: PFD reset, pump waits for the loss flag
  localparam logic [2:0] RC_PUMP  = 3'd1;  // recovery: pump alone until the error is small
  localparam logic [2:0] RC_INJ   = 3'd2;  // recovery: injection back, lim_en once locked
  localparam int NUDGE_MAX = 3;   // selection nudges of the DCDL search: the phsnap lag's
                                  // error over the corners (snap_lag is one value: 39 to
                                  // 67 ps from ff to ss on the model) and the coarse
                                  // choice's rounding need at most two; one more for margin
  localparam logic [5:0] SMALL_TOL  = 6'd6;  // half steps: three steps, an eighth of a
                                             // cycle (injection pulls the right way from
                                             // within a quarter, six steps)
  localparam logic [5:0] STABLE_TOL = 6'd2;  // half steps: one step
  localparam logic [5:0] ACQ_TOL    = 6'd1;  // half steps: the readings' own quantisation
  localparam logic [5:0] UNLOCK_TOL = 6'd6;  // half steps: three steps, T/8

  // ---------------- states ----------------
  localparam logic [4:0] ST_PRESET = 5'd1,  ST_KHOLD  = 5'd2,  ST_KREL1  = 5'd3,
                         ST_KREL2  = 5'd4,  ST_ORDER  = 5'd5,  ST_BAND   = 5'd6,
                         ST_GAIN   = 5'd7,  ST_ACQ    = 5'd8,  ST_ACQCHK = 5'd9,
                         ST_COARSE = 5'd10, ST_MOVE   = 5'd11, ST_SETTLE = 5'd12,
                         ST_DLO    = 5'd13, ST_DHI    = 5'd14, ST_SAR    = 5'd15,
                         ST_INJ    = 5'd16, ST_LOCKED = 5'd17, ST_RECOVER = 5'd18,
                         ST_FAIL   = 5'd19;
  // cal_fail causes
  localparam logic [2:0] FC_ORDER = 3'd1, FC_BAND = 3'd2, FC_ACQ = 3'd3, FC_NOFLIP = 3'd4,
                         FC_SIGN  = 3'd5, FC_LOCK = 3'd6;

  // ---------------- resets, inputs ----------------
  logic rst_ref_n;
  sucil_rstsync u_rst (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

  logic        q_r;
  logic [23:0] snap_r;
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      q_r    <= 1'b0;
      snap_r <= '0;
    end else begin
      q_r    <= samp_q;
      snap_r <= snap;
    end

  logic trip_s, loss_fb, loss_s;
  sucil_sync u_trip (.clk(clk_ref), .rst_n(rst_ref_n), .d(pfd_trip), .q(trip_s));
  sucil_sync u_lsy  (.clk(clk_ref), .rst_n(rst_ref_n), .d(loss_fb),  .q(loss_s));

  logic       sv;           // reading valid
  logic [5:0] p2;
  sucil_snapdec u_dec (.w(snap_r), .valid(sv), .start(), .len(), .p2(p2));

  // ---------------- registers ----------------
  logic        c_hold, c_trim_dis, c_ovr_band, c_ovr_sel, c_ovr_dcdl, c_ovr_icp;
  logic [3:0]  c_ndiv, c_band_ovr;
  logic [1:0]  c_icp_ovr;
  logic [4:0]  c_dcdl_ovr, c_sel_ovr;
  logic [5:0]  c_snap_lag, c_band_tol;
  logic [11:0] c_acq, c_settle;
  logic [7:0]  c_t0, c_t1, c_t2;
  logic        restart;
  logic [15:0] ro_status, ro_codes, ro_counts, ro_events, ro_locktime, ro_info;

  sucil_regs u_regs (
    .clk(clk_ref), .rst_n(rst_ref_n), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
    .rdata(reg_rdata), .hold(c_hold), .trim_dis(c_trim_dis), .ovr_band(c_ovr_band),
    .ovr_sel(c_ovr_sel), .ovr_dcdl(c_ovr_dcdl), .ovr_icp(c_ovr_icp), .ndiv(c_ndiv),
    .band_ovr(c_band_ovr), .icp_ovr(c_icp_ovr), .dcdl_ovr(c_dcdl_ovr), .sel_ovr(c_sel_ovr),
    .snap_lag(c_snap_lag), .acq_cyc(c_acq), .settle_cyc(c_settle), .gain_t0(c_t0),
    .gain_t1(c_t1), .gain_t2(c_t2), .band_tol(c_band_tol), .restart(restart),
    .bad_write(), .ro_status(ro_status), .ro_codes(ro_codes), .ro_counts(ro_counts),
    .ro_events(ro_events), .ro_locktime(ro_locktime), .ro_info(ro_info));

  // ---------------- band-search counter ----------------
  logic       cnt_start, cnt_done, fcnt_en_i;
  logic [8:0] cnt_val;
  sucil_fcnt u_fcnt (.clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .rst_n(rst_n), .fcnt_q(fcnt_q),
                     .start(cnt_start), .busy(), .done(cnt_done), .count(cnt_val),
                     .fcnt_en(fcnt_en_i));

  // ---------------- loss detector ----------------
  logic arm;
  sucil_loss u_loss (.clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .rst_n(rst_n), .fb(fb),
                     .arm(arm), .loss(loss_fb));

  // ---------------- sequencer state ----------------
  logic [4:0]  st;
  logic [11:0] cnt;          // step timer
  logic [4:0]  rcnt;         // readings counter
  logic [2:0]  sub;          // sub-step
  logic [3:0]  band_i, trial;
  logic [4:0]  sel_i, dcdl_i;
  logic [3:0]  ndiv_i;
  logic [1:0]  lvl_band, lvl_gain;   // preset levels of the band search and of the gain count
  assign lvl_band = (ndiv_i >= 4'd11) ? 2'd0 : 2'd1;
  assign lvl_gain = lvl_band + 2'd1;
  logic [1:0]  icp_i, pre_sel_i, kick_i;
  logic        cp_en_i, inj_en_i, lim_en_i, pre_i, pfd_rst_n_i, half_i;
  logic        locked_r, cal_fail_r;
  logic [1:0]  attempts;
  logic        order_bad;
  logic [2:0]  fail_cause;
  logic [3:0]  bsar;         // band search accumulator
  logic [1:0]  bbit;         // band search bit under test
  logic        bfinal;       // counting band 0 after the search
  logic [8:0]  btab [16];    // count of each band counted
  logic [8:0]  count0, gain_g;
  logic        fall;         // target crossing: 0 rising, 1 falling edge of phase 0
  logic signed [4:0] delta;  // selection moves still to make
  logic [2:0]  dj;           // decision cycle
  logic [1:0]  ones;         // 'up' samples of a decision
  logic        up_lo;
  logic [4:0]  sar_acc;
  logic [2:0]  sar_b;
  logic [1:0]  nudges;
  logic        nudge_dir;    // 1: +1
  logic [2:0]  moved;        // positions moved since the last settle
  logic        early;        // the end checks of this settle are the early ones
  logic        flipped;      // the early end checks saw the flip: no end checks after it
  logic [11:0] settle_n;     // cycles of the settle under way
  logic [5:0]  p2_ref, p2_lock;
  logic [3:0]  tf;           // trim frame cycle
  logic        tup0;         // first sample of a trim pair
  logic [3:0]  tup, tdn;
  logic        trim_end;     // the background trim wants to move past an end of the DCDL range
  logic        trim_on;      // the background trim reads the sampler (not disabled or forced)
  assign trim_on = !c_trim_dis && !c_ovr_dcdl;
  logic [2:0]  rc;           // recovery step
  logic        loss_seen, trip_seen;
  logic [7:0]  n_events, n_recov;
  logic [15:0] timer, lock_time;
  logic        self_restart; // the sequencer starts calibration again (a loss while calibrating,
                             // a recovery that timed out)

  // ---------------- arithmetic of a reading ----------------
  // crossing position error against a reference position, in half steps, wrapped to -24..23
  function automatic logic signed [6:0] wrap48(input logic [5:0] a, input logic [5:0] b);
    logic signed [7:0] d;
    d = $signed({2'b00, a}) - $signed({2'b00, b});
    if (d >= 8'sd24)  d = d - 8'sd48;
    if (d < -8'sd24)  d = d + 8'sd48;
    return d[6:0];
  endfunction
  function automatic logic [5:0] abs7(input logic signed [6:0] d);
    logic signed [6:0] a;
    a = (d < 0) ? -d : d;
    return a[5:0];
  endfunction
  function automatic logic [5:0] add48(input logic [5:0] a, input logic signed [6:0] d);
    logic signed [7:0] s;
    s = $signed({2'b00, a}) + d;
    if (s >= 8'sd48) s = s - 8'sd48;
    if (s < 8'sd0)   s = s + 8'sd48;
    return s[5:0];
  endfunction

  // coarse choice: phsnap lags the sampler by snap_lag x Tref/1536, i.e. m2 half steps at N
  logic [9:0]  lag_prod;
  logic [5:0]  m2, t_r2, t_f2, p2_pred;
  logic signed [6:0] d_r, d_f, d_best, sel_d;
  logic        fall_pick;
  logic signed [4:0] delta_pick;
  always_comb begin
    lag_prod = c_snap_lag * ndiv_i + 10'd16;
    m2       = {1'b0, lag_prod[9:5]};                     // at most 24
    t_r2     = (m2 == 6'd0) ? 6'd0 : 6'd48 - m2;          // riser of phase 0 at samp
    t_f2     = 6'd24 - m2;                                // riser of phase 12 at samp
    // with the selection overridden, judge the crossing where the move will put it
    sel_d    = $signed({2'b00, c_sel_ovr}) - $signed({2'b00, sel_i});
    if (sel_d >= 7'sd12)  sel_d = sel_d - 7'sd24;
    if (sel_d < -7'sd12)  sel_d = sel_d + 7'sd24;
    // the run's ends are the last phases that rose and fell before the sampling instant: on
    // average half a step early, so the crossing is taken one half step later than p2
    p2_pred  = c_ovr_sel ? add48(p2, (sel_d <<< 1) + 7'sd1) : add48(p2, 7'sd1);
    d_r      = wrap48(t_r2, p2_pred);
    d_f      = wrap48(t_f2, p2_pred);
    fall_pick = (abs7(d_f) < abs7(d_r));
    d_best   = fall_pick ? d_f : d_r;                    // -12..12 half steps
    delta_pick = c_ovr_sel ? sel_d[4:0] : 5'((d_best + 7'sd1) >>> 1);   // steps, rounded
  end

  // up: the crossing lies later than samp (the code should grow). Phase 0 rising: q = 0 before
  // it; phase 0 falling: q = 1 before it.
  logic up;
  assign up = (q_r == fall);

  // readings against the lock point
  logic signed [6:0] err_lock, err_ref;
  assign err_lock = wrap48(p2, p2_lock);
  assign err_ref  = wrap48(p2, p2_ref);

  // band search
  logic [8:0]  target;       // 16 N counts in 32 cycles at N x 250 MHz (fcnt_q's two edges)
  logic [14:0] tol_prod;
  logic [8:0]  tol;
  assign target   = {1'b0, ndiv_i, 4'b0000};
  assign tol_prod = target * c_band_tol;
  assign tol      = tol_prod[14:6];

  // pump-current code from the gain (R15): bandwidth goes with Icp Kv / N and Kv with G
  logic [12:0] g12;
  logic [11:0] th0, th1, th2;
  logic [1:0]  icp_pick;
  always_comb begin
    g12 = {4'd0, gain_g} * 13'd12;
    th0 = c_t0 * ndiv_i;
    th1 = c_t1 * ndiv_i;
    th2 = c_t2 * ndiv_i;
    if      (g12 < {1'b0, th0}) icp_pick = 2'd3;
    else if (g12 < {1'b0, th1}) icp_pick = 2'd2;
    else if (g12 < {1'b0, th2}) icp_pick = 2'd1;
    else                        icp_pick = 2'd0;
  end

  // band under test: the override, band 0 after a search that found every trial too slow,
  // or the search's next trial
  always_comb begin
    if (c_ovr_band)  trial = c_band_ovr;
    else if (bfinal) trial = 4'd0;
    else             trial = bsar | (4'd1 << bbit);
  end

  // gain: |count at pre_sel 1 - count at pre_sel 0|
  logic [8:0] gdiff;
  assign gdiff = (cnt_val >= count0) ? cnt_val - count0 : count0 - cnt_val;

  // ---------------- the sequencer ----------------
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      st <= ST_PRESET;
      cnt <= '0; rcnt <= '0; sub <= '0;
      band_i <= 4'd8; sel_i <= '0; dcdl_i <= 5'd16; ndiv_i <= 4'd12;
      icp_i <= '0; pre_sel_i <= '0; kick_i <= '0;
      cp_en_i <= 1'b0; inj_en_i <= 1'b0; lim_en_i <= 1'b0; pre_i <= 1'b1;
      pfd_rst_n_i <= 1'b0; half_i <= 1'b0;
      locked_r <= 1'b0; cal_fail_r <= 1'b0;
      attempts <= '0; order_bad <= 1'b0; fail_cause <= '0;
      bsar <= '0; bbit <= '0; bfinal <= 1'b0;
      count0 <= '0; gain_g <= '0; fall <= 1'b0; delta <= '0;
      dj <= '0; ones <= '0; up_lo <= 1'b0; sar_acc <= '0; sar_b <= '0;
      nudges <= '0; nudge_dir <= 1'b0; settle_n <= '0; moved <= '0; early <= 1'b0;
      flipped <= 1'b0; p2_ref <= '0; p2_lock <= '0;
      tf <= '0; tup0 <= 1'b0; tup <= '0; tdn <= '0; trim_end <= 1'b0; rc <= RC_RESET;
      loss_seen <= 1'b0; trip_seen <= 1'b0; n_events <= '0; n_recov <= '0;
      timer <= '0; lock_time <= '0; arm <= 1'b0; cnt_start <= 1'b0; self_restart <= 1'b0;
      for (int i = 0; i < 16; i++) btab[i] <= '0;
    end else begin
      cnt_start <= 1'b0;
      self_restart <= 1'b0;
      if (timer != 16'hFFFF) timer <= timer + 16'd1;

      if (restart || self_restart) begin
        // a write of N, or CTRL.restart: calibration starts again from the preset
        st <= ST_PRESET; cnt <= '0; rcnt <= '0; sub <= '0;
        ndiv_i <= c_ndiv; band_i <= c_ovr_band ? c_band_ovr : 4'd8; dcdl_i <= 5'd16;
        pre_sel_i <= '0; kick_i <= '0; cp_en_i <= 1'b0; inj_en_i <= 1'b0; lim_en_i <= 1'b0;
        pre_i <= 1'b1; pfd_rst_n_i <= 1'b0; half_i <= 1'b0;
        locked_r <= 1'b0; cal_fail_r <= 1'b0; attempts <= '0; fail_cause <= '0;
        nudges <= '0; arm <= 1'b0; trim_end <= 1'b0; timer <= '0; lock_time <= '0;
        loss_seen <= 1'b0; trip_seen <= 1'b0; n_events <= '0; n_recov <= '0;
      end else if (loss_s && (st >= ST_COARSE) && (st <= ST_INJ)) begin
        // the reference went away while calibrating with the pump on: start again (the loss
        // flag has held the pump and injection off meanwhile)
        self_restart <= 1'b1;
      end else begin
        case (st)
          // -------- reset and preset: pre high, pump, injection, limiter off --------
          ST_PRESET: begin
            pre_i <= 1'b1; pre_sel_i <= lvl_band; cp_en_i <= 1'b0; inj_en_i <= 1'b0;
            lim_en_i <= 1'b0; pfd_rst_n_i <= 1'b0; kick_i <= '0; arm <= 1'b0;
            ndiv_i <= c_ndiv;
            if (!c_hold) cnt <= cnt + 12'd1;
            if (!c_hold && cnt == 12'(PRESET_N - 1)) begin
              cnt <= '0; st <= ST_BAND; sub <= '0; bsar <= '0; bbit <= 2'd3; bfinal <= 1'b0;
            end
          end
          // -------- mode set: kick requests, then the order check --------
          // The kicks are timed at L0 (pre_sel 0), where the band search put the ring inside
          // 2.0 to 3.0 GHz; once both rings are released, vctrl moves to L1 (pre_sel 1) while
          // the mode settles and phsnap checks it, so that the gain count can start when the
          // order is right. A retry holds the rings until vctrl is back at L0.
          ST_KHOLD: begin
            kick_i <= 2'b11; pre_sel_i <= lvl_band;
            cnt <= cnt + 12'd1;
            if (cnt >= 12'((attempts == 2'd0) ? KHOLD_N - 1 : PRESW_N - 1)) begin
              cnt <= '0; st <= ST_KREL1;
            end
          end
          ST_KREL1: begin
            kick_i <= 2'b10;
            cnt <= cnt + 12'd1;
            if (cnt == 12'(KREL_N - 1)) begin cnt <= '0; st <= ST_KREL2; end
          end
          ST_KREL2: begin
            kick_i <= 2'b00;
            if (cnt == 12'(KSET_N - 1)) pre_sel_i <= lvl_gain;
            cnt <= cnt + 12'd1;
            if (cnt == 12'(MODE_N - 1)) begin
              cnt <= '0; rcnt <= '0; order_bad <= 1'b0; st <= ST_ORDER;
            end
          end
          ST_ORDER: begin
            rcnt <= rcnt + 5'd1;
            if (!sv) order_bad <= 1'b1;
            if (rcnt == 5'(READS_N - 1)) begin
              rcnt <= '0;
              if (order_bad || !sv) begin
                if (attempts == 2'(ATTEMPTS - 1)) begin
                  fail_cause <= FC_ORDER; st <= ST_FAIL;
                end else begin
                  attempts <= attempts + 2'd1; st <= ST_KHOLD;
                end
              end else begin
                // vctrl has been on its way to L1 since KSET_N cycles into KREL2
                st <= ST_GAIN; sub <= '0; cnt <= 12'(MODE_N + READS_N - KSET_N);
              end
            end
          end
          // -------- band search on the fcnt count, vctrl at the band-search point --------
          // sub 0: set the band under test; 1: wait, start the count; 2: take the count
          ST_BAND: begin
            case (sub)
              3'd0: begin
                band_i <= trial; cnt <= '0; sub <= 3'd1;
              end
              3'd1: begin
                cnt <= cnt + 12'd1;
                if (cnt == 12'(BANDW_N - 1)) begin cnt_start <= 1'b1; sub <= 3'd2; end
              end
              3'd2: if (cnt_done) begin
                btab[band_i] <= cnt_val;
                sub <= 3'd0;
                if (c_ovr_band) begin
                  count0 <= cnt_val; sub <= 3'd3;
                end else if (!bfinal) begin
                  if (cnt_val >= target) bsar <= band_i;
                  if (bbit == 2'd0) begin
                    // band 0 is never a trial: count it if every trial was too slow
                    if (cnt_val < target && band_i == 4'd1) bfinal <= 1'b1;
                    else sub <= 3'd3;
                  end else bbit <= bbit - 2'd1;
                end else begin
                  sub <= 3'd3;     // band 0 counted
                end
              end
              default: begin
                // choose: bsar is the slowest band at or above the target; bsar + 1 is below
                if (c_ovr_band) begin
                  st <= ST_KHOLD; sub <= '0; cnt <= '0;
                end else if (bsar == 4'd15) begin
                  if (btab[15] > target + tol) begin
                    fail_cause <= FC_BAND; st <= ST_FAIL;
                  end else begin
                    count0 <= btab[15]; band_i <= 4'd15;
                    st <= ST_KHOLD; sub <= '0; cnt <= '0;
                  end
                end else if (bsar == 4'd0 && btab[0] < target) begin
                  if (btab[0] + tol < target) begin
                    fail_cause <= FC_BAND; st <= ST_FAIL;
                  end else begin
                    count0 <= btab[0]; band_i <= 4'd0;
                    st <= ST_KHOLD; sub <= '0; cnt <= '0;
                  end
                end else if ((target - btab[bsar + 4'd1]) < (btab[bsar] - target)) begin
                  count0 <= btab[bsar + 4'd1]; band_i <= bsar + 4'd1;
                  st <= ST_KHOLD; sub <= '0; cnt <= '0;
                end else begin
                  count0 <= btab[bsar]; band_i <= bsar;
                  st <= ST_KHOLD; sub <= '0; cnt <= '0;
                end
              end
            endcase
          end
          // -------- the oscillator's gain: a second count at the second preset level --------
          ST_GAIN: begin
            case (sub)
              3'd0: begin
                pre_sel_i <= lvl_gain; cnt <= cnt + 12'd1;
                if (cnt >= 12'(PRESW_N - 1)) begin cnt_start <= 1'b1; sub <= 3'd1; end
              end
              3'd1: if (cnt_done) begin
                gain_g <= gdiff; pre_sel_i <= lvl_band; cnt <= '0; sub <= 3'd2;
              end
              default: begin
                icp_i <= c_ovr_icp ? c_icp_ovr : icp_pick;
                cnt <= cnt + 12'd1;
                if (cnt == 12'(PREBK_N - 1)) begin
                  cnt <= '0; sub <= '0; st <= ST_ACQ;
                end
              end
            endcase
          end
          // -------- frequency acquisition: pump on, injection off --------
          ST_ACQ: begin
            pre_i <= 1'b0; pfd_rst_n_i <= 1'b1; cp_en_i <= 1'b1;
            cnt <= cnt + 12'd1;
            if (cnt >= c_acq) begin cnt <= '0; rcnt <= '0; st <= ST_ACQCHK; end
          end
          // the phase must have come to rest, not merely slowed: ACQW_N readings in a row
          // within one half step of the window's first. The loop's tail after the slips
          // decays with about the filter's zero (R C1: 100 to 170 ns, ff to ss), so a window
          // of 128 ns passes with the phase within a few ps of the balance; one step over 8
          // readings (the first cut) passed at ss with it still 70 ps away (failure note
          // "logic: at ss the coarse choice read a phase the pump had not yet brought home")
          ST_ACQCHK: begin
            cnt <= cnt + 12'd1;
            if (!sv || rcnt == '0 || abs7(err_ref) > ACQ_TOL) begin
              p2_ref <= p2; rcnt <= sv ? 5'd1 : 5'd0;
            end else begin
              rcnt <= rcnt + 5'd1;
              if (rcnt == 5'(ACQW_N - 1)) begin
                // the pump holds fb on the reference: the loss detector can watch from here
                rcnt <= '0; cnt <= '0; st <= ST_COARSE; arm <= 1'b1;
              end
            end
            if (cnt == 12'(ACQ_TO)) begin
              fail_cause <= FC_ACQ; st <= ST_FAIL;
            end
          end
          // -------- coarse choice from one phsnap reading, then one step a cycle --------
          ST_COARSE: begin
            cnt <= cnt + 12'd1;
            if (sv) begin
              fall <= fall_pick; delta <= delta_pick; nudges <= '0; moved <= '0;
              st <= ST_MOVE; cnt <= '0;
            end else if (cnt == 12'd15) begin
              fail_cause <= FC_ACQ; st <= ST_FAIL;
            end
          end
          ST_MOVE: begin
            if (delta != 0 && moved != 3'd7) moved <= moved + 3'd1;
            if (delta > 0) begin
              sel_i <= (sel_i == 5'd23) ? 5'd0 : sel_i + 5'd1; delta <= delta - 5'sd1;
            end else if (delta < 0) begin
              sel_i <= (sel_i == 5'd0) ? 5'd23 : sel_i - 5'd1; delta <= delta + 5'sd1;
            end else begin
              cnt <= '0; st <= ST_SETTLE; early <= 1'b0; flipped <= 1'b0;
              // the settle follows the phase step the moves made: none (the phase is at
              // rest since the acquisition check), an eighth of SETTLE; one position (a
              // nudge, or a coarse move of one), half of it (on the model at tt the loop's
              // tail after a one-position step is then within about 1.5 ps, and settles on
              // through the SAR); more, the whole of it
              settle_n <= (moved == 3'd0) ? {3'b0, c_settle[11:3]} :
                          (moved == 3'd1) ? {1'b0, c_settle[11:1]} : c_settle;
            end
          end
          // Half-way through the settle the sampler is read at both ends of the range (the
          // early end checks; the DCDL only moves samp, so the loop settles on meanwhile).
          // The phase is then within a few ps of its end, and the range (26 to 41 ps) is
          // longer than a step, so a nudge decided there is wrong by one step at most: no flip
          // nudges at once, instead of after the whole settle; a flip lets the settle finish
          // and the SAR follow without checking the ends again. Not at every placement at
          // N = 8 with pump code 1: there the phase is still farther off half-way after six
          // moves, and a few placements end in cal_fail (pending search_n8_code1).
          ST_SETTLE: begin
            cnt <= cnt + 12'd1;
            if (!early && !c_ovr_dcdl && cnt >= {1'b0, settle_n[11:1]}) begin
              early <= 1'b1; dj <= '0; ones <= '0; st <= ST_DLO;
            end else if (cnt >= settle_n) begin
              cnt <= '0; dj <= '0; ones <= '0;
              if (c_ovr_dcdl) begin
                dcdl_i <= c_dcdl_ovr; st <= ST_INJ; rcnt <= '0;
              end else if (flipped) begin
                st <= ST_SAR; sar_acc <= '0; sar_b <= 3'd4;
              end else begin
                early <= 1'b0; st <= ST_DLO;        // the end checks that decide
              end
            end
          end
          // -------- DCDL search on the sampler, injection off (R19: no flip is cal_fail) ----
          // each decision: code set at dj 0, samples at dj 3, 4, 5 (the code reaches the DCDL
          // at mid-period, the next reference edge samples, q is taken one edge later),
          // majority of three
          ST_DLO, ST_DHI, ST_SAR: begin
            if (dj == 3'd0) begin
              if (st == ST_DLO)      begin dcdl_i <= 5'd0;  half_i <= 1'b0; end
              else if (st == ST_DHI) begin dcdl_i <= 5'd31; half_i <= 1'b1; end
              else begin dcdl_i <= (sar_acc | (5'd1 << sar_b)) - 5'd1; half_i <= 1'b1; end
            end
            dj <= dj + 3'd1;
            if (early && st != ST_SAR) cnt <= cnt + 12'd1;   // the settle goes on meanwhile
            if (dj == 3'd3 || dj == 3'd4) ones <= ones + {1'b0, up};
            if (dj == 3'd5) begin
              dj <= '0; ones <= '0;
              if (st == ST_DLO) begin
                up_lo <= (ones + {1'b0, up}) >= 2'd2;
                st <= ST_DHI;
              end else if (st == ST_DHI) begin
                dcdl_i <= 5'd16; half_i <= 1'b0;
                if (up_lo && !((ones + {1'b0, up}) >= 2'd2)) begin
                  // flips inside: the SAR, at once or after the rest of the settle
                  if (early) begin
                    flipped <= 1'b1; st <= ST_SETTLE;
                  end else begin
                    st <= ST_SAR; sar_acc <= '0; sar_b <= 3'd4;
                  end
                end else if (!up_lo && ((ones + {1'b0, up}) >= 2'd2)) begin
                  // signs the wrong way: judged only at the end of the settle
                  if (early) st <= ST_SETTLE;
                  else begin fail_cause <= FC_SIGN; st <= ST_FAIL; end
                end else if (nudges == 2'(NUDGE_MAX) || (nudges != 2'd0 && nudge_dir != up_lo)) begin
                  // stuck, or no crossing: judged only at the end of the settle
                  if (early) st <= ST_SETTLE;
                  else begin fail_cause <= FC_NOFLIP; st <= ST_FAIL; end
                end else begin
                  // crossing later than the whole range: move the ring earlier (selection +1)
                  nudges <= nudges + 2'd1; nudge_dir <= up_lo; moved <= '0;
                  delta <= up_lo ? 5'sd1 : -5'sd1; dcdl_i <= 5'd16; half_i <= 1'b0;
                  st <= ST_MOVE;
                end
              end else begin
                if ((ones + {1'b0, up}) >= 2'd2) begin
                  if (sar_b == 3'd0) dcdl_i <= sar_acc | 5'd1;
                  sar_acc <= sar_acc | (5'd1 << sar_b);
                end else if (sar_b == 3'd0) dcdl_i <= sar_acc;
                if (sar_b == 3'd0) begin
                  half_i <= 1'b0; st <= ST_INJ; rcnt <= '0; cnt <= '0;
                end else sar_b <= sar_b - 3'd1;
              end
            end
          end
          // -------- injection on, lock detect --------
          ST_INJ: begin
            inj_en_i <= 1'b1;
            cnt <= cnt + 12'd1;
            if (!sv || rcnt == '0 || abs7(err_ref) > STABLE_TOL) begin
              p2_ref <= p2; rcnt <= sv ? 5'd1 : 5'd0;
            end else begin
              rcnt <= rcnt + 5'd1;
              if (rcnt == 5'(LOCK_N - 1)) begin
                p2_lock <= p2_ref; locked_r <= 1'b1; lim_en_i <= 1'b1; arm <= 1'b1;
                lock_time <= timer; st <= ST_LOCKED; tf <= '0; tup <= '0; tdn <= '0;
                rcnt <= '0;
              end
            end
            if (cnt == 12'(LOCK_TO)) begin fail_cause <= FC_LOCK; st <= ST_FAIL; end
          end
          // -------- in lock: limiter on, background trim, watch for loss, trip, unlock ------
          ST_LOCKED: begin
            if (loss_s || trip_s || rcnt == 5'(UNLOCK_N)) begin
              if (loss_s) loss_seen <= 1'b1;
              if (trip_s) trip_seen <= 1'b1;
              if (n_events != 8'hFF) n_events <= n_events + 8'd1;
              inj_en_i <= 1'b0; lim_en_i <= 1'b0; cp_en_i <= 1'b0; locked_r <= 1'b0;
              arm <= 1'b0; half_i <= 1'b0; rc <= RC_RESET; cnt <= '0; rcnt <= '0;
              st <= ST_RECOVER;
            end else begin
              // lock monitor: readings away from the lock point by T/8 or more
              if (!sv || abs7(err_lock) > UNLOCK_TOL) rcnt <= rcnt + 5'd1;
              else rcnt <= '0;
              // background trim: 8 cycles at samp_half 0, 8 at 1, a sample at each end. The
              // sampled edges carry no pulse: while a pulse is on, the injection switch holds
              // stage 1 at the sign of the transition under way, and the sampler, which
              // decides inside the pulse, reads that, not the crossing (failure note "logic: in
              // lock the background trim walked the DCDL code to 0"). The sample read at
              // frame cycle 7 (15) is the decision at the reference edge of frame cycle 5
              // (13), two edges before; that edge's pulse follows inj_en as set at frame cycle
              // 4 (12), which the outputs take half a cycle later
              tf <= tf + 4'd1;
              half_i <= tf[3];
              inj_en_i <= !(trim_on && (tf == 4'd4 || tf == 4'd12));
              if (tf == 4'd7) tup0 <= up;
              if (tf == 4'd15 && trim_on) begin
                if (tup0 && up) begin
                  tdn <= '0;
                  if (tup == 4'(TRIM_N - 1)) begin
                    tup <= '0;
                    if (dcdl_i != 5'd31) dcdl_i <= dcdl_i + 5'd1;
                    else trim_end <= 1'b1;
                  end else tup <= tup + 4'd1;
                end else if (!tup0 && !up) begin
                  tup <= '0;
                  if (tdn == 4'(TRIM_N - 1)) begin
                    tdn <= '0;
                    if (dcdl_i != 5'd0) dcdl_i <= dcdl_i - 5'd1;
                    else trim_end <= 1'b1;
                  end else tdn <= tdn + 4'd1;
                end else begin
                  tup <= '0; tdn <= '0;
                end
              end
            end
          end
          // -------- recovery after a trip, a loss or a lost lock (second review, case 2) -----
          ST_RECOVER: begin
            cnt <= cnt + 12'd1;
            case (rc)
              // The ring drifts while pump and injection are both off (at ss, N = 8, 4.5 ps a
              // cycle: the pulse stands 17 ps from its no-shift point, design review R16), and
              // the pump then integrates that error into vctrl, which the locked loop gives
              // back only slowly. So the PFD is reset for one period (mid-period to
              // mid-period) at once, and the pump is enabled after it: while the loss flag is
              // set it gates the pump off, so the pump starts when the divider side has
              // cleared the flag (the same gate that stopped it when the flag rose); the
              // detector is re-armed once the flag is seen clear, and a second loss starts the
              // recovery again. After a trip with no loss the pump starts one period after the
              // reset. The first cut waited 8 more cycles for two clean edges and a cycle for
              // the reset (failure note "logic: relock at ss was slow after the recovery's
              // wait")
              RC_RESET: begin   // PFD reset one period, then the pump waits for the flag to clear
                arm <= 1'b0; inj_en_i <= 1'b0; lim_en_i <= 1'b0;
                if (cnt == 12'd0) begin pfd_rst_n_i <= 1'b0; cp_en_i <= 1'b0; end
                else begin pfd_rst_n_i <= 1'b1; cp_en_i <= 1'b1; end
                if (!loss_s && cnt >= 12'd3) begin
                  arm <= 1'b1; rc <= RC_PUMP; cnt <= '0; rcnt <= '0;
                end else if (cnt == 12'd63) self_restart <= 1'b1;  // fb does not run: start again
              end
              RC_PUMP: begin   // pump alone until the error is under an eighth of a cycle
                if (loss_s) begin rc <= RC_RESET; cnt <= '0; end
                else if (sv && abs7(err_lock) <= SMALL_TOL) begin
                  rcnt <= rcnt + 5'd1;
                  if (rcnt == 5'(SMALL_N - 1)) begin
                    inj_en_i <= 1'b1; rc <= RC_INJ; rcnt <= '0; cnt <= '0;
                  end
                end else rcnt <= '0;
                if (cnt == 12'(RECOV_TO)) self_restart <= 1'b1;
              end
              default: begin   // RC_INJ: injection back; lim_en once the lock holds again
                if (loss_s) begin rc <= RC_RESET; cnt <= '0; inj_en_i <= 1'b0; end
                else if (sv && abs7(err_lock) <= STABLE_TOL) begin
                  rcnt <= rcnt + 5'd1;
                  if (rcnt == 5'(LOCK_N - 1)) begin
                    lim_en_i <= 1'b1; locked_r <= 1'b1; rcnt <= '0; tf <= '0;
                    tup <= '0; tdn <= '0; st <= ST_LOCKED;
                    if (n_recov != 8'hFF) n_recov <= n_recov + 8'd1;
                  end
                end else rcnt <= '0;
                if (cnt == 12'(RECOV_TO)) self_restart <= 1'b1;
              end
            endcase
          end
          // -------- calibration failed: pump and injection off until a restart --------
          ST_FAIL: begin
            cal_fail_r <= 1'b1; cp_en_i <= 1'b0; inj_en_i <= 1'b0; lim_en_i <= 1'b0;
            pre_i <= 1'b1; pre_sel_i <= '0; pfd_rst_n_i <= 1'b0; kick_i <= '0;
            half_i <= 1'b0; arm <= 1'b0; locked_r <= 1'b0;
          end
          default: st <= ST_PRESET;
        endcase
      end
    end

  // ---------------- outputs: registered on the falling edge (mid-period) ----------------
  logic cp_en_o, inj_en_o, lim_en_o;
  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      band <= 4'd8; sel <= '0; dcdl <= 5'd16; ndiv <= 4'd12; icp <= '0; pre_sel <= '0;
      cp_en_o <= 1'b0; inj_en_o <= 1'b0; lim_en_o <= 1'b0; pre <= 1'b1; pfd_rst_n <= 1'b0;
      fcnt_en <= 1'b0; samp_half <= 1'b0; kick_req <= '0; locked <= 1'b0; cal_fail <= 1'b0;
    end else begin
      band <= band_i; sel <= sel_i; dcdl <= dcdl_i; ndiv <= ndiv_i; icp <= icp_i;
      pre_sel <= pre_i ? pre_sel_i : 2'd0;
      cp_en_o <= cp_en_i; inj_en_o <= inj_en_i; lim_en_o <= lim_en_i; pre <= pre_i;
      pfd_rst_n <= pfd_rst_n_i; fcnt_en <= fcnt_en_i; samp_half <= half_i;
      kick_req <= kick_i; locked <= locked_r; cal_fail <= cal_fail_r;
    end

  // the loss flag acts while the reference, and with it this logic's clock, is gone
  assign cp_en  = cp_en_o  & ~loss_fb;
  assign inj_en = inj_en_o & ~loss_fb;
  assign lim_en = lim_en_o & ~loss_fb;

  // ---------------- read-only registers ----------------
  assign ro_status   = {1'b0, (st == ST_RECOVER), fail_cause, attempts, trip_seen, loss_seen,
                        cal_fail_r, locked_r, st};
  assign ro_codes    = {icp_i, dcdl_i, sel_i, band_i};
  assign ro_counts   = {(gain_g > 9'd127) ? 7'd127 : gain_g[6:0], count0};
  assign ro_events   = {n_recov, n_events};
  assign ro_locktime = lock_time;
  assign ro_info     = {2'd0, trim_end, nudges, p2_lock, fall, ndiv_i};
endmodule
