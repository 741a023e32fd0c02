// logic_tb: the logic's self-checking bench (Verilator). The RTL (rtl/sucil_ctrl.sv) closes its
// loops around the model of the analog top (model/sucil_plant.sv, typical-corner parameters):
// every case starts the plant, resets the logic, drives the reference, and checks what the
// logic does and what the loop does with it. Each failed check prints a line "FAIL case: what";
// at the end the bench prints
//   failures          failed checks, all cases
//   cases             cases run
//   cal_fail_flagged  1 when every case in which calibration can't succeed ended with cal_fail
//                     set, pump and injection off (else 0)
//   lock_us_nN        cold start at N = 8 .. 12: the register LOCKTIME (reference cycles from
//                     the start of calibration to lock) times the reference period
// The logic's design notes ("SUCIL logic", section "Logic bench") list the cases.
//
// Plusargs: +params=FILE (the plant's parameter file), +case=NAME (run one case only).
`timescale 1ps / 1fs

module logic_tb;
  // ---------------- reference source: period, enable (a loss), phase shift ----------------
  real  tref_ps = 4000.0;
  real  shift_ps = 0.0;
  logic ref_en = 1'b1;
  logic ref_pin = 1'b0;
  real  t_next = 2000.0;
  initial begin
    real p, w;
    forever begin
      w = t_next + shift_ps - $realtime;
      if (w > 0.0) #(w);
      p = tref_ps;                           // a period keeps the length it started with
      if (ref_en) ref_pin = 1'b1;
      #(0.5 * p);
      if (ref_en) ref_pin = 1'b0;
      t_next = t_next + p;
    end
  end

  // ---------------- plant <-> logic ----------------
  logic        clk_ref, samp_q, fcnt_q, fb, pfd_trip;
  logic [23:0] snap;
  logic [3:0]  band, ndiv;
  logic [4:0]  sel, dcdl;
  logic [1:0]  icp, pre_sel, kick_req;
  logic        cp_en, inj_en, lim_en, pre, pfd_rst_n, fcnt_en, samp_half, locked, cal_fail;
  logic        rst_n = 1'b0, reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0, reg_rdata;

  logic        init = 1'b0;
  real         init_vctrl = 0.35, init_phase = 0.0, snap_duty = -1.0, snap_spread_ps = 0.0;
  real         fb_extra_ps = 0.0;
  int          init_mode = 0, init_divcount = 1, seed = 1;
  logic [3:0]  init_order = 4'd0;
  logic [1:0]  kick_fail = 2'd0, samp_force = 2'd0;
  real         obs_vctrl, obs_f_ghz, obs_ref_phase, obs_ref_t, obs_bal_err, obs_pfd_err;
  real         obs_inj_off, obs_inj_x;
  int          obs_pulses, obs_sel_unsafe, obs_mux_runts, obs_trips;
  logic        obs_ref_tick;

  string params_file;
  initial if (!$value$plusargs("params=%s", params_file)) params_file = "tb/params_tt.txt";

  sucil_plant u_plant (
    .ref_pin, .clk_ref, .samp_q, .snap, .fcnt_q, .fb, .pfd_trip,
    .band, .sel, .dcdl, .ndiv, .icp, .pre_sel, .cp_en, .inj_en, .lim_en, .pre, .pfd_rst_n,
    .fcnt_en, .samp_half, .kick_req,
    .init, .init_vctrl, .init_mode, .init_phase, .init_ref_t0(t_next), .init_tref(tref_ps),
    .init_divcount, .init_order, .kick_fail, .samp_force, .snap_duty, .snap_spread_ps, .seed,
    .fb_extra_ps,
    .obs_vctrl, .obs_f_ghz, .obs_ref_phase, .obs_ref_t, .obs_bal_err, .obs_pfd_err,
    .obs_inj_off, .obs_inj_x, .obs_pulses, .obs_sel_unsafe, .obs_mux_runts, .obs_trips,
    .obs_ref_tick);

  sucil_ctrl u_ctrl (.*);

  // ---------------- bookkeeping ----------------
  int    failures = 0, cases = 0, cal_fail_cases = 0, cal_fail_ok = 0;
  string case_name = "";
  string only = "";
  real   t_rst;                   // reset release of the case
  int    pulses0, unsafe0, runts0, trips0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (at %.1f ns)", case_name, what, $realtime * 1e-3);
    end
  endtask

  // +case=NAME[,NAME...]: run only these cases
  function automatic bit want(input string name);
    int b;
    if (only == "") return 1;
    b = 0;
    for (int i = 0; i <= only.len(); i++)
      if (i == only.len() || only[i] == ",") begin
        if (only.substr(b, i - 1) == name) return 1;
        b = i + 1;
      end
    return 0;
  endfunction

  // edge times: the reference after the IP's buffer, the divider; fb against the nearest refi
  real t_refi = -1e9, t_refi_prev = -1e9, t_fb = -1e9;
  real fb_ref_max = 0.0;          // largest |fb - refi| since the last clear
  always @(posedge clk_ref) begin t_refi_prev = t_refi; t_refi = $realtime; end
  always @(posedge fb) begin
    real d;
    t_fb = $realtime;
    d = t_fb - t_refi;
    if (d > 0.5 * tref_ps) d = d - tref_ps;
    if (d < 0) d = -d;
    if (d > fb_ref_max) fb_ref_max = d;
  end

  // PFD resets: count them, and check each release comes at mid-period (a falling edge of
  // the reference, 2 ns from the rising edges the PFD compares)
  int  pfd_resets = 0, pfd_rel_bad = 0;
  real t_refi_fall = -1e9;
  logic locked_once = 1'b0;
  always @(negedge clk_ref) t_refi_fall = $realtime;
  always @(negedge pfd_rst_n) pfd_resets++;
  always @(posedge pfd_rst_n) if (rst_n && locked_once && ($realtime - t_refi_fall > 200.0))
    pfd_rel_bad++;
  always @(posedge locked) locked_once = 1'b1;

  // kicksync times each release from a main-ring phase, with the main ring inside 2.0 to 3.0
  // GHz (the kick's design notes): every fall of a kick request must find the ring within the
  // band search's tolerance (12/64) of N x fref
  int kicks = 0, kicks_off = 0;
  always @(negedge kick_req[0] or negedge kick_req[1]) if (rst_n) begin
    real ft;
    ft = real'(ndiv) * 1.0e3 / tref_ps;             // GHz
    kicks++;
    if (obs_f_ghz < ft * (1.0 - 12.0 / 64.0) || obs_f_ghz > ft * (1.0 + 12.0 / 64.0)) begin
      kicks_off++;
      if (trace != 0) $display("  kick released at %.3f GHz, target %.3f GHz", obs_f_ghz, ft);
    end
  end

  // +trace=1: one line at each change of state or of a code
  int trace = 0;
  initial void'($value$plusargs("trace=%d", trace));
  always @(u_ctrl.st or dcdl or sel or band or locked or cal_fail or inj_en or cp_en or icp)
    if (trace != 0)
      $display("  trace %.1f ns: st %0d band %0d sel %0d dcdl %0d icp %0d cp %0d inj %0d lim %0d locked %0d fail %0d | vctrl %.4f f %.4f bal %.2f injoff %.2f x %.4f",
               $realtime * 1e-3, u_ctrl.st, band, sel, dcdl, icp, cp_en, inj_en, lim_en,
               locked, cal_fail, obs_vctrl, obs_f_ghz, obs_bal_err, obs_inj_off, obs_inj_x);

  // +trace=2: also the ring's timing against the PFD balance at each reference edge
  always @(obs_ref_tick) if (trace == 2)
    $display("  edge %.1f ns: st %0d bal %.3f ps x %.4f sel %0d dcdl %0d", $realtime * 1e-3,
             u_ctrl.st, obs_bal_err, obs_inj_x, sel, dcdl);

  // The DCDL search's result, judged where injection is first enabled after it (no pulse has
  // acted yet, so the ring's phase is the pump's alone): the time from samp (at the code and
  // samp_half the search left) to the nearest stage-1 crossing, from the ring's phase at the
  // last reference pin edge and its frequency. Round to nearest leaves it within half a DCDL
  // step with pgen's half-step option as the logic uses it, within one step without it.
  real search_err_ps = 1e9, search_step_ps = 0.0;
  always @(posedge inj_en) if (u_ctrl.st == 5'd16) begin
    real f, ph, w, d;
    int c;
    c = int'(dcdl);
    f = obs_f_ghz * 1e-3;                             // cycles per ps
    ph = obs_ref_phase + (u_plant.refbuf_ps + u_plant.dcdl_ps[c] + u_plant.pgen_samp_ps
                          + (samp_half ? u_plant.pgen_half_ps : 0.0) + u_plant.samp_off_ps) * f;
    w = ph - $floor(ph);
    d = w - 0.5 * $floor(2.0 * w + 0.5);              // cycles past the nearest crossing
    search_err_ps = -d / f;                           // crossing later than samp: positive
    search_step_ps = u_plant.dcdl_ps[c < 31 ? c + 1 : c] - u_plant.dcdl_ps[c < 31 ? c : c - 1];
  end

  // ---------------- register port ----------------
  `include "model/sucil_regport.svh"

  // ---------------- case start and waits ----------------
  // the plant's planted conditions back to none (a case sets its own after this)
  task automatic defaults();
    kick_fail = 2'd0; samp_force = 2'd0; snap_duty = -1.0; snap_spread_ps = 0.0;
    fb_extra_ps = 0.0; ref_en = 1'b1; shift_ps = 0.0;
  endtask

  // start a case: logic in reset, the reference at period tp, the plant started from a seeded
  // phase and divider count and the given port map; the logic released two cycles later. For
  // N other than 12 the register NDIV is written at once (a write of N restarts calibration);
  // t_rst is the instant calibration starts.
  task automatic start_case(input string name, input int n, input int s, input logic [3:0] order,
                            input real tp);
    case_name = name;
    cases++;
    if (trace != 0) $display("  case %s starts at %.1f ns", name, $realtime * 1e-3);
    rst_n = 1'b0;
    #(40000.0);                              // the previous case's events die out
    tref_ps = tp;
    seed = s;
    init_order = order;
    init_mode = 0;
    init_vctrl = 0.35;
    init_phase = real'((s * 7919) % 1000) / 1000.0;
    init_divcount = 1 + (s * 104729) % n;
    #(4 * tp);
    reg_addr = 4'd0;
    init = 1'b1;
    #(tp);
    init = 1'b0;
    #(2 * tp);
    rst_n = 1'b1;
    #(4 * tp);                               // the logic's reset synchroniser has released
    pulses0 = obs_pulses; unsafe0 = obs_sel_unsafe; runts0 = obs_mux_runts; trips0 = obs_trips;
    kicks_off0 = kicks_off;
    locked_once = 1'b0; pfd_resets = 0; pfd_rel_bad = 0;
    if (n != 12) reg_write(4'h1, 16'(n));
    t_rst = $realtime;
  endtask

  // wait until locked or cal_fail, or the time-out (ns after now); returns the time waited
  task automatic wait_done(input real tmax_ns, output real t_ns);
    real t0;
    t0 = $realtime;
    while (!locked && !cal_fail && ($realtime - t0) < tmax_ns * 1e3) #(1000.0);
    t_ns = ($realtime - t0) * 1e-3;
  endtask

  // the loop in lock, watched for 1 us (250 reference cycles):
  //  - output cycles in each reference cycle: N (the divider never slips)
  //  - drift of the ring against its PFD balance over the last 10 cycles: 2 ps at most
  //  - the background trim (trim = 1): the sampler reads both signs at the edges whose pulse
  //    the trim withholds (samp sits on the crossing, within the trim's reach; a decision made
  //    inside a pulse reads the switch's hold of stage 1 and is not counted) and the DCDL code
  //    stays within 3 steps, never at an end of its range; with the code forced (trim = 0) it
  //    does not move
  //  - injection pulses reach the ring
  // Printed beside them: how far samp lies from the crossing before the pulse acts, and how far
  // the pulse lies from the no-shift point (pgen's timing, design review R16: the loop bench's
  // row inj_timing judges it, not this bench).
  task automatic check_lock_quality(input int n, input string tag, input bit trim = 1);
    real bmin, bmax, ph_prev, dcyc, samp_err;
    int  bad_count, q1, q0, k;
    logic [4:0] cmin, cmax;
    bmin = 1e9; bmax = -1e9; bad_count = 0; ph_prev = -1.0; q1 = 0; q0 = 0;
    cmin = dcdl; cmax = dcdl;
    for (k = 0; k < 250; k++) begin
      @(obs_ref_tick);
      if (ph_prev >= 0.0) begin
        dcyc = obs_ref_phase - ph_prev;
        if (dcyc < real'(n) - 0.5 || dcyc > real'(n) + 0.5) bad_count++;
      end
      if (k >= 240) begin
        if (obs_bal_err < bmin) bmin = obs_bal_err;
        if (obs_bal_err > bmax) bmax = obs_bal_err;
      end
      ph_prev = obs_ref_phase;
      if (!u_plant.samp_q_pulsed) begin
        if (samp_q) q1++; else q0++;
      end
      if (dcdl < cmin) cmin = dcdl;
      if (dcdl > cmax) cmax = dcdl;
    end
    samp_err = obs_inj_x * 0.5e3 / obs_f_ghz + u_plant.pgen_samp_ps - u_plant.pgen_centre_ps
               + u_plant.samp_off_ps;
    check(bad_count == 0, $sformatf("%s: %0d reference cycles without %0d output cycles", tag,
                                    bad_count, n));
    check(bmax - bmin <= 2.0, $sformatf("%s: drift %.2f ps over 10 reference cycles (2 ps)",
                                        tag, bmax - bmin));
    if (trim) begin
      check(q1 > 0 && q0 > 0, $sformatf("%s: the sampler read %0d ones and %0d zeros with no pulse in 1 us: samp is off the crossing",
                                        tag, q1, q0));
      check(cmax - cmin <= 3 && cmin != 5'd0 && cmax != 5'd31,
            $sformatf("%s: DCDL code between %0d and %0d in 1 us (the trim at an end of its range, or moving)",
                      tag, cmin, cmax));
    end else begin
      check(cmax == cmin, $sformatf("%s: forced DCDL code moved (%0d..%0d)", tag, cmin, cmax));
    end
    check(obs_pulses > pulses0, $sformatf("%s: no injection pulse reached the ring", tag));
    $display("  %s: %s: drift %.3f ps, sampler %0d/%0d ones with no pulse, DCDL %0d..%0d, samp %.2f ps from the crossing before the pulse, pulse %.2f ps from the no-shift point, band %0d sel %0d icp %0d, f(vctrl) %.5f GHz",
             case_name, tag, bmax - bmin, q1, q1 + q0, cmin, cmax, samp_err, obs_inj_off, band,
             sel, icp, obs_f_ghz);
  endtask

  int kicks_off0 = 0;
  task automatic check_common(input string tag);
    check(kicks_off == kicks_off0, $sformatf("%s: %0d kick releases with the ring off N x fref by more than 12/64",
                                             tag, kicks_off - kicks_off0));
    kicks_off0 = kicks_off;
    check(obs_sel_unsafe == unsafe0, $sformatf("%s: %0d selection changes in the select register's unsafe window",
                                              tag, obs_sel_unsafe - unsafe0));
    check(obs_mux_runts == runts0, $sformatf("%s: %0d multiplexer switches onto a high phase",
                                            tag, obs_mux_runts - runts0));
  endtask

  // calibration that can't succeed: cal_fail with the pump and injection off, and they stay off
  task automatic check_cal_fail(input logic [2:0] cause_a, input logic [2:0] cause_b,
                                input string tag);
    logic [15:0] st;
    bit ok;
    real t0;
    ok = cal_fail && !cp_en && !inj_en && !lim_en && pre;
    check(cal_fail, $sformatf("%s: no cal_fail", tag));
    check(!cp_en && !inj_en, $sformatf("%s: cal_fail with the pump or injection on", tag));
    reg_read(4'h8, st);
    check(st[13:11] == cause_a || st[13:11] == cause_b,
          $sformatf("%s: cal_fail cause %0d", tag, st[13:11]));
    t0 = $realtime;
    while ($realtime - t0 < 400000.0) begin
      #(1000.0);
      if (cp_en || inj_en || !cal_fail) ok = 0;
    end
    check(ok, $sformatf("%s: pump or injection on within 400 ns after cal_fail", tag));
    cal_fail_cases++;
    if (ok) cal_fail_ok++;
  endtask

  // ---------------- the cases ----------------
  real lock_us [8:12];
  initial begin
    real t_ns, t_lock;
    logic [15:0] r, codes;
    int n_cases_before;
    void'($value$plusargs("case=%s", only));
    for (int n = 8; n <= 12; n++) lock_us[n] = -1.0;
    #(10000.0);

    // 1-5. cold start at each N, from a seeded start phase and a wrong port map
    for (int n = 8; n <= 12; n++) begin
      string nm;
      nm = $sformatf("cold_n%0d", n);
      if (!want(nm)) continue;
      defaults();
      start_case(nm, n, 11 + n, 4'(n - 7), 4000.0);
      wait_done(6000.0, t_ns);
      // the cold start: the logic's own count (LOCKTIME) of reference cycles from the start
      // of calibration (reset released, or the write of N) to lock
      reg_read(4'hC, r);
      t_lock = real'(r) * tref_ps * 1e-3;
      check(locked && !cal_fail, $sformatf("no lock in 6 us (cal_fail %0d)", cal_fail));
      if (locked) begin
        lock_us[n] = t_lock * 1e-3;
        check(t_lock <= 3000.0, $sformatf("cold start %.3f us (3 us)", t_lock * 1e-3));
        check(search_err_ps <= 1.5 * search_step_ps && -search_err_ps <= 1.5 * search_step_ps,
              $sformatf("the DCDL search left samp %.2f ps from the crossing (step %.2f ps)",
                        search_err_ps, search_step_ps));
        $display("  %s: locked %.3f us after calibration started; the search left samp %.2f ps from the crossing",
                 case_name, t_lock * 1e-3, search_err_ps);
        check(ndiv == 4'(n), $sformatf("ndiv %0d", ndiv));
        // R15: icp from the gain G that the two counts gave (COUNTS), by the rule and the
        // thresholds the registers hold (GAINT01, GAINT2): 3 if 12 G < T0 N, 2 if < T1 N, ...
        begin
          int g, want_icp, t0, t1, t2;
          logic [15:0] rt;
          reg_read(4'h6, rt); t0 = int'(rt[7:0]); t1 = int'(rt[15:8]);
          reg_read(4'h7, rt); t2 = int'(rt[7:0]);
          reg_read(4'hA, r);
          g = int'(r[15:9]);
          want_icp = (12 * g < t0 * n) ? 3 : (12 * g < t1 * n) ? 2 : (12 * g < t2 * n) ? 1 : 0;
          check(g < 127 && int'(icp) == want_icp,
                $sformatf("icp %0d with G = %0d at N = %0d (%0d by the rule)", icp, g, n, want_icp));
          $display("  %s: band count %0d (target %0d), gain G = %0d, icp %0d", case_name,
                   r[8:0], 16 * n, g, icp);
        end
        #(3000000.0);
        check(locked, "lock not held for 3 us");
        check_lock_quality(n, "3 to 4 us after lock");
        check_common("cold start");
      end
    end

    // R4: the coarse choice for every placement of the crossing against samp. The divider's
    // delay is lengthened by k T/48 (k = 0 .. 47: every selection, both polarities of the
    // crossing, the wrap 23|0, half steps between), at N = 8 and N = 12: each start locks in
    // 3 us without cal_fail, with at most one nudge of the DCDL search, and the search leaves
    // samp within 1.5 DCDL steps of the crossing (round to nearest, plus what the loop still
    // settles)
    if (want("coarse_sweep")) begin
      int nn [2] = '{8, 12};
      int n_nudge, n_lock_bad, n_trim_bad;
      real worst_us, worst_err;
      for (int i = 0; i < 2; i++) begin
        n_nudge = 0; n_lock_bad = 0; n_trim_bad = 0; worst_us = 0.0; worst_err = 0.0;
        for (int k = 0; k < 48; k++) begin
          defaults();
          fb_extra_ps = real'(k) * 4000.0 / real'(nn[i]) / 48.0;
          start_case("coarse_sweep", nn[i], 30 + k, 4'd0, 4000.0);
          if (i > 0 || k > 0) cases--;
          wait_done(4000.0, t_ns);
          t_lock = ($realtime - t_rst) * 1e-3;
          if (!locked || t_lock > 3000.0) begin
            n_lock_bad++;
            $display("  coarse_sweep: N = %0d, k = %0d: locked %0d cal_fail %0d after %.3f us",
                     nn[i], k, locked, cal_fail, t_lock * 1e-3);
          end
          if (t_lock > worst_us * 1e3) worst_us = t_lock * 1e-3;
          reg_read(4'hD, r);
          if (r[12:11] > 2'd1) n_nudge++;
          if (search_err_ps > worst_err) worst_err = search_err_ps;
          if (-search_err_ps > worst_err) worst_err = -search_err_ps;
          if (locked && (search_err_ps > 1.5 * search_step_ps || -search_err_ps > 1.5 * search_step_ps)) begin
            n_trim_bad++;
            $display("  coarse_sweep: N = %0d, k = %0d: the search left samp %.2f ps from the crossing (DCDL step %.2f ps), sel %0d dcdl %0d",
                     nn[i], k, search_err_ps, search_step_ps, sel, dcdl);
          end
          check_common($sformatf("N = %0d, k = %0d", nn[i], k));
        end
        $display("  coarse_sweep: N = %0d: 48 placements, %0d without lock in 3 us, %0d with two nudges, %0d with the search off the crossing by over 1.5 DCDL steps, worst %.2f ps, slowest lock %.3f us",
                 nn[i], n_lock_bad, n_nudge, n_trim_bad, worst_err, worst_us);
        check(n_lock_bad == 0, $sformatf("N = %0d: %0d placements without lock in 3 us", nn[i], n_lock_bad));
        check(n_nudge == 0, $sformatf("N = %0d: %0d placements needed two nudges", nn[i], n_nudge));
        check(n_trim_bad == 0, $sformatf("N = %0d: %0d placements where the search left samp off the crossing", nn[i], n_trim_bad));
      end
    end

    // R19: the DCDL search at a selection two steps from the one the coarse choice found (the
    // selection forced through SELOVR, the code that the search found first telling which
    // way puts the crossing outside the DCDL's range): no flip there, so the search nudges the
    // selection the way the sampler's sign points, and locks with samp on the crossing
    if (want("nudge")) begin
      logic [4:0] sel0, sel2;
      defaults();
      start_case("nudge", 12, 16, 4'd0, 4000.0);
      wait_done(6000.0, t_ns);
      check(locked, "no lock before the forced selection");
      reg_read(4'h9, codes);
      sel0 = codes[8:4];
      // a selection one step up moves the crossing one step earlier against samp (lower codes)
      if (codes[13:9] < 5'd16) sel2 = (sel0 >= 5'd22) ? sel0 - 5'd22 : sel0 + 5'd2;
      else                     sel2 = (sel0 <= 5'd1) ? sel0 + 5'd22 : sel0 - 5'd2;
      reg_write(4'h3, {2'd0, 6'd24, 3'd0, sel2});
      reg_write(4'h0, 16'h8008);           // ovr_sel, restart
      t_rst = $realtime;
      #(20000.0);
      wait_done(6000.0, t_ns);
      t_lock = ($realtime - t_rst) * 1e-3;
      check(locked, "no lock from the forced selection");
      reg_read(4'hD, r);
      check(r[12:11] != 2'd0, "no nudge");
      check(search_err_ps <= 1.5 * search_step_ps && -search_err_ps <= 1.5 * search_step_ps,
            $sformatf("the search left samp %.2f ps from the crossing", search_err_ps));
      $display("  nudge: selection %0d forced (coarse choice %0d, code %0d): %0d nudges to %0d, locked %.3f us after the restart, samp %.2f ps from the crossing",
               sel2, sel0, codes[13:9], r[12:11], sel, t_lock * 1e-3, search_err_ps);
      reg_write(4'h0, 16'h0000);
    end

    // The slow corner's phsnap lag: phsnap lags the sampler by the phase buffer's delay and
    // the sampler's aperture, which grow with the gate delay (about 52 ps on this plant, 67 ps
    // in the model bench's ss file), while the coarse choice assumes SELOVR.snap_lag. A cold
    // start at N = 12 with snap_lag written 9 (23.4 ps, about two steps short of the plant's
    // lag, the way a slow corner stands against the reset value) makes the coarse choice land
    // past the DCDL's range: the early end checks nudge the selection the way the sampler
    // points, as often as needed (at most three), and the start locks within 3 us with samp
    // on the crossing
    if (want("lag_slow")) begin
      defaults();
      start_case("lag_slow", 12, 21, 4'd0, 4000.0);
      reg_write(4'h3, {2'd0, 6'd9, 3'd0, 5'd0});
      reg_write(4'h0, 16'h8000);           // restart with the short lag
      t_rst = $realtime;
      wait_done(6000.0, t_ns);
      t_lock = ($realtime - t_rst) * 1e-3;
      check(locked, "no lock with snap_lag 9");
      check(t_lock <= 3000.0, $sformatf("lock %.3f us after the restart (3 us)", t_lock * 1e-3));
      reg_read(4'hD, r);
      check(r[12:11] != 2'd0, "no nudge: the coarse choice did not land past the range");
      check(search_err_ps <= 1.5 * search_step_ps && -search_err_ps <= 1.5 * search_step_ps,
            $sformatf("the search left samp %.2f ps from the crossing", search_err_ps));
      $display("  lag_slow: snap_lag 9: %0d nudges to selection %0d, locked %.3f us after the restart, samp %.2f ps from the crossing",
               r[12:11], sel, t_lock * 1e-3, search_err_ps);
      if (locked) begin #(3000000.0); check_lock_quality(12, "lag_slow"); check_common("lag_slow"); end
      reg_write(4'h3, {2'd0, 6'd24, 3'd0, 5'd0});
    end

    // The background trim over 20 us in lock at N = 8 and 12 (failure note "logic: in lock the
    // background trim walked the DCDL code to 0"): its samples are taken at edges whose pulse
    // is withheld, so the code holds where the search left it: it moves by at most 2 steps,
    // INFO.trim_end stays clear, the pulse stands within 3 ps of its no-shift point after the
    // 20 us, and the lock's quality holds (check_lock_quality over the last microsecond)
    if (want("trim_hold")) begin
      int nn [2] = '{8, 12};
      logic [4:0] c0;
      for (int i = 0; i < 2; i++) begin
        defaults();
        start_case("trim_hold", nn[i], 40 + i, 4'd0, 4000.0);
        if (i > 0) cases--;
        wait_done(6000.0, t_ns);
        check(locked, $sformatf("N = %0d: no lock", nn[i]));
        if (!locked) continue;
        c0 = dcdl;
        #(19000000.0);
        check_lock_quality(nn[i], $sformatf("N = %0d, 19 to 20 us after lock", nn[i]));
        reg_read(4'hD, r);
        check(!r[13], $sformatf("N = %0d: INFO.trim_end set", nn[i]));
        check(int'(dcdl) - int'(c0) <= 2 && int'(c0) - int'(dcdl) <= 2,
              $sformatf("N = %0d: DCDL code %0d at lock, %0d 20 us later", nn[i], c0, dcdl));
        check(obs_inj_off <= 3.0 && obs_inj_off >= -3.0,
              $sformatf("N = %0d: pulse %.2f ps from its no-shift point 20 us after lock (3 ps)",
                        nn[i], obs_inj_off));
        $display("  trim_hold: N = %0d: DCDL code %0d at lock, %0d 20 us later, pulse %.2f ps from the no-shift point",
                 nn[i], c0, dcdl, obs_inj_off);
      end
    end

    // 6-7. a calibration that can't succeed: no band brackets N x fref
    if (want("cal_fail_high")) begin
      defaults();
      start_case("cal_fail_high", 12, 3, 4'd0, 2000.0);     // 500 MHz x 12 = 6.0 GHz
      wait_done(8000.0, t_ns);
      check_cal_fail(3'd2, 3'd2, "target above every band");
    end
    if (want("cal_fail_low")) begin
      defaults();
      start_case("cal_fail_low", 8, 4, 4'd0, 16000.0);      // 62.5 MHz x 8 = 0.5 GHz
      wait_done(40000.0, t_ns);
      check_cal_fail(3'd2, 3'd2, "target below every band");
    end

    // 8. a wrong port map the first kick leaves as it is: the order check sees it, kicks again
    if (want("order_retry")) begin
      defaults();
      kick_fail = 2'b11;
      start_case("order_retry", 12, 5, 4'd3, 4000.0);
      // kicksync's behaviour (the plant's stand-in): a ring is held while its request is high
      // and released at its main-ring phase after the request falls; the plant judges the
      // kick kick_ps after the release. The first kicks (both rings) are planted to fail;
      // the retry's kicks take
      @(negedge kick_req[1]);
      #(u_plant.kick_ps + 4000.0);
      kick_fail = 2'b00;
      wait_done(6000.0, t_ns);
      check(locked, "no lock after a retried kick");
      reg_read(4'h8, r);
      check(r[10:9] == 2'd1, $sformatf("order attempts %0d, 1 expected", r[10:9]));
      if (locked) begin #(3000000.0); check_lock_quality(12, "3 us after the retry"); end
    end

    // 9. each wrong port map, no kick taking: no order after three kicks, cal_fail
    if (want("order_wrong_maps")) begin
      for (int m = 1; m <= 8; m++) begin
        defaults();
        kick_fail = 2'b11;
        start_case("order_wrong_maps", 12, 6 + m, 4'(m), 4000.0);
        if (m > 1) cases--;
        wait_done(3000.0, t_ns);
        check_cal_fail(3'd1, 3'd1, $sformatf("port map %0d", m));
      end
    end

    // 10. case 5: buffered phases with duty and spacing errors still pass the order check
    if (want("order_duty_spacing")) begin
      real duties [3] = '{0.45, 0.55, 0.52};
      for (int k = 0; k < 3; k++) begin
        defaults();
        snap_duty = duties[k];
        snap_spread_ps = 3.0;
        start_case("order_duty_spacing", 12, 20 + k, 4'(k), 4000.0);
        if (k > 0) cases--;
        wait_done(6000.0, t_ns);
        check(locked, $sformatf("duty %.2f, spread 3 ps: no lock", duties[k]));
        reg_read(4'h8, r);
        check(r[10:9] == 2'd0, $sformatf("duty %.2f, spread 3 ps: %0d order retries", duties[k], r[10:9]));
      end
    end

    // 11-12. a stuck sampler (at 0, at 1): found inside the DCDL search, cal_fail
    for (int q = 0; q < 2; q++) begin
      string nm;
      nm = $sformatf("stuck_sampler_%0d", q);
      if (!want(nm)) continue;
      defaults();
      samp_force = 2'(2 + q);
      start_case(nm, 12, 7 + q, 4'd0, 4000.0);
      wait_done(8000.0, t_ns);
      check_cal_fail(3'd4, 3'd5, $sformatf("sampler stuck at %0d", q));
    end

    // 13. reference lost for 20 ns in lock, at three points of the reference period
    if (want("loss_20ns")) begin
      defaults();
      start_case("loss_20ns", 12, 9, 4'd0, 4000.0);
      wait_done(6000.0, t_ns);
      check(locked, "no lock before the loss");
      #(500000.0);
      for (int k = 0; k < 3; k++) begin
        loss_and_back(20.0, 0.15 + 0.3 * k, 12, $sformatf("20 ns loss at %.2f T", 0.15 + 0.3 * k));
      end
    end

    // a 20 ns loss while the loop settles after the coarse move (pump on, injection off): the
    // loss flag turns the pump off before the reference returns, and calibration starts again
    // and locks
    if (want("loss_calibrating")) begin
      defaults();
      start_case("loss_calibrating", 12, 17, 4'd0, 4000.0);
      while (u_ctrl.st != 5'd12 && ($realtime - t_rst) < 4e6) #(1000.0);
      #(100000.0);
      ref_en = 1'b0;
      #(19000.0);
      check(!cp_en && !inj_en, $sformatf("cp_en %0d inj_en %0d 1 ns before the reference returns",
                                         cp_en, inj_en));
      #(1000.0);
      ref_en = 1'b1;
      #(40000.0);
      check(pre && !cp_en, "calibration did not start again after the loss");
      wait_done(6000.0, t_ns);
      check(locked, "no lock after the loss while calibrating");
      reg_read(4'hC, r);
      check(real'(r) * tref_ps * 1e-3 <= 3000.0, $sformatf("lock %.3f us after the restart (3 us)",
                                                           real'(r) * tref_ps * 1e-6));
      $display("  loss_calibrating: locked %.3f us after calibration started again",
               real'(r) * tref_ps * 1e-6);
    end

    // 14. reference lost for 1 us in lock (second review, case 2)
    if (want("loss_1us")) begin
      defaults();
      start_case("loss_1us", 12, 10, 4'd0, 4000.0);
      wait_done(6000.0, t_ns);
      check(locked, "no lock before the loss");
      #(500000.0);
      loss_and_back(1000.0, 0.6, 12, "1 us loss");
    end

    // 15. one over-long PFD pulse with no missing edge: the reference's phase steps by 250 ps
    if (want("pfd_long_pulse")) begin
      int tr0, ev0;
      defaults();
      start_case("pfd_long_pulse", 12, 12, 4'd0, 4000.0);
      wait_done(6000.0, t_ns);
      check(locked, "no lock before the step");
      #(500000.0);
      tr0 = obs_trips;
      reg_read(4'hB, r); ev0 = int'(r[15:8]);
      shift_ps = shift_ps + 250.0;
      #(100000.0);
      check(obs_trips > tr0, "the limiter did not trip on a 250 ps pulse");
      check(!locked && !lim_en, "lock or lim_en kept after the trip");
      wait_relock(3000.0, 12, "after the trip", ev0);
      reg_read(4'h8, r);
      check(r[8] && !r[7], $sformatf("status: trip_seen %0d loss_seen %0d", r[8], r[7]));
    end

    // 16. a write of N in lock restarts calibration, which locks at the new N
    if (want("n_write")) begin
      defaults();
      start_case("n_write", 12, 13, 4'd0, 4000.0);
      wait_done(6000.0, t_ns);
      check(locked, "no lock at N = 12");
      #(300000.0);
      reg_write(4'h1, 16'd10);
      #(20000.0);
      check(!locked && pre && !cp_en && !inj_en, "calibration did not restart on a write of N");
      wait_done(6000.0, t_ns);
      check(locked, "no lock at N = 10 after the write");
      check(ndiv == 4'd10, $sformatf("ndiv %0d after writing 10", ndiv));
      check(t_ns <= 3000.0, $sformatf("relock after the write %.3f us (3 us)", t_ns * 1e-3));
      $display("  n_write: locked at N = 10 %.3f us after the write", t_ns * 1e-3);
      if (locked) begin #(3000000.0); check_lock_quality(10, "N = 10"); check_common("N write"); end
    end

    // 17. in lock, ref and fb within 5 ps: no false loss over 4 us
    if (want("no_false_loss")) begin
      defaults();
      start_case("no_false_loss", 12, 14, 4'd0, 4000.0);
      wait_done(6000.0, t_ns);
      check(locked, "no lock");
      #(1000000.0);
      reg_read(4'hB, r);
      fb_ref_max = 0.0;
      #(4000000.0);
      reg_read(4'hB, codes);
      $display("  %s: |fb - refi| at most %.2f ps over 4 us", case_name, fb_ref_max);
      check(fb_ref_max <= 5.0, $sformatf("fb and refi %.2f ps apart (the case needs 5 ps)", fb_ref_max));
      check(codes[7:0] == r[7:0] && locked, "a loss or trip was flagged in lock");
      check(u_ctrl.loss_fb == 1'b0, "the loss flag is set");
    end

    // 18. registers and overrides: defaults, a refused N, codes forced by the registers
    if (want("registers")) begin
      defaults();
      start_case("registers", 12, 15, 4'd0, 4000.0);
      reg_read(4'h1, r); check(r == 16'd12, $sformatf("NDIV reset %0d", r));
      reg_read(4'h4, r); check(r == 16'd96, $sformatf("ACQ reset %0d", r));
      reg_read(4'h3, r); check(r == 16'h1800, $sformatf("SELOVR reset %h", r));
      // the pump-current thresholds (T0 22, T1 27, T2 40) and the band plan's end-band
      // tolerance (12/64)
      reg_read(4'h6, r); check(r == 16'h1B16, $sformatf("GAINT01 reset %h", r));
      reg_read(4'h7, r); check(r == 16'h0C28, $sformatf("GAINT2 reset %h", r));
      reg_write(4'h6, 16'h2A15); reg_read(4'h6, r); check(r == 16'h2A15, "GAINT01 read back");
      reg_write(4'h6, 16'h1B16);
      reg_write(4'h1, 16'd13);
      reg_read(4'h1, r); check(r == 16'd12, "a write of N = 13 was taken");
      reg_read(4'h8, r); check(r[15], "a write of N = 13 did not set bad_write");
      wait_done(6000.0, t_ns);
      check(locked, "no lock");
      reg_read(4'h9, codes);
      // the same codes forced: band, selection, DCDL from OVR/SELOVR, the searches skipped
      reg_write(4'h2, {3'd0, codes[13:9], 2'd0, codes[15:14], codes[3:0]});
      reg_write(4'h3, {2'd0, 6'd24, 3'd0, codes[8:4]});
      reg_write(4'h0, 16'h803C);       // ovr_band, ovr_sel, ovr_dcdl, ovr_icp, restart
      #(20000.0);
      wait_done(6000.0, t_ns);
      check(locked, "no lock with the codes forced");
      reg_read(4'h9, r);
      check(r == codes, $sformatf("codes %h with overrides %h", r, codes));
      check(band == codes[3:0] && sel == codes[8:4] && dcdl == codes[13:9],
            "outputs differ from the forced codes");
      if (locked) begin #(500000.0); check_lock_quality(12, "forced codes", 0); end
      reg_write(4'h0, 16'h0000);
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("cal_fail_flagged = %0d", (cal_fail_cases > 0 && cal_fail_ok == cal_fail_cases) ? 1 : 0);
    for (int n = 8; n <= 12; n++)
      if (lock_us[n] >= 0) $display("lock_us_n%0d = %.4f", n, lock_us[n]);
    $finish;
  end

  // a loss of the reference for dur_ns, starting at the fraction ph of its period; checks that
  // the loss flag takes injection, the pump and lim_en off before the reference returns, that
  // the PFD is reset at mid-period once it is back, and that the lock comes back
  task automatic loss_and_back(input real dur_ns, input real ph, input int n, input string tag);
    real t_a, t_b;
    logic [15:0] r;
    int ev0, res0;
    reg_read(4'hB, r); ev0 = int'(r[15:8]);
    res0 = pfd_resets;
    // the loss starts ph into a reference period
    @(posedge ref_pin);
    #(ph * tref_ps);
    ref_en = 1'b0;
    t_a = $realtime;
    #(dur_ns * 1e3 - 1000.0);
    check(!inj_en && !cp_en && !lim_en,
          $sformatf("%s: inj_en %0d cp_en %0d lim_en %0d 1 ns before the reference returns",
                    tag, inj_en, cp_en, lim_en));
    #(1000.0);
    ref_en = 1'b1;
    t_b = $realtime;
    wait_relock(3000.0, n, tag, ev0);
    check(pfd_resets > res0, $sformatf("%s: no PFD reset after the reference came back", tag));
    check(pfd_rel_bad == 0, $sformatf("%s: a PFD reset released away from mid-period", tag));
  endtask

  // after a trip or a loss: recovery completes (RECOVER -> LOCKED), lim_en and injection come
  // back, and the loop is in lock at its old point. Printed: the logic's relock (locked again)
  // and the phase's (the last instant the ring was more than 2 ps from where it ends, 1.2 us
  // after the reference's return), both from the return.
  task automatic wait_relock(input real tmax_ns, input int n, input string tag, input int ev0);
    real t0, t_lock_ns, t_phase, fin;
    real tb_t [300], tb_b [300];
    logic [15:0] r;
    logic inj_seen;
    int k;
    t0 = $realtime;
    t_lock_ns = -1.0;
    for (k = 0; k < 300; k++) begin
      @(obs_ref_tick);
      tb_t[k] = $realtime; tb_b[k] = obs_bal_err;
      if (t_lock_ns < 0.0 && locked && k > 2) t_lock_ns = ($realtime - t0) * 1e-3;
    end
    fin = tb_b[299];
    t_phase = 0.0;
    for (k = 0; k < 300; k++)
      if (tb_b[k] - fin > 2.0 || fin - tb_b[k] > 2.0) t_phase = tb_t[k] - t0;
    while (!locked && ($realtime - t0) < tmax_ns * 1e3) #(1000.0);
    // injection on: in lock the background trim withholds the pulse at two edges in 16, so
    // inj_en is watched over three reference cycles
    inj_seen = inj_en;
    repeat (3) begin @(obs_ref_tick); inj_seen |= inj_en; end
    check(locked && lim_en && inj_seen && cp_en,
          $sformatf("%s: not back in lock in %.0f ns (locked %0d lim_en %0d inj_en seen %0d)", tag,
                    tmax_ns, locked, lim_en, inj_seen));
    reg_read(4'hB, r);
    check(int'(r[15:8]) > ev0, $sformatf("%s: no recovery counted", tag));
    $display("  %s: %s: locked again %.1f ns, phase within 2 ps of its value 1.2 us on %.1f ns after the reference returned",
             case_name, tag, t_lock_ns, t_phase * 1e-3);
    if (locked) begin #(3000000.0); check_lock_quality(n, tag); end
  endtask
endmodule
