// sucil_model: the model bench's top. The reference (sucil_refgen), the analog top's model
// (sucil_plant) and the logic: the RTL itself (rtl/sucil_ctrl.sv, built with +define+SUCIL_RTL)
// or held codes (+logic=held).
//
// Scenarios (+scenario=NAME; every figure printed as "name = value"):
//   step     the loop from a given start, the logic held (+logic=held: codes and enables from
//            the plusargs below, the ring +err ps late against its PFD balance at +vctrl) or
//            acting (+logic=rtl: a cold start to lock first); a reference phase step of
//            +refstep ps at +refstep_at ns (at or before 0: every edge stepped, from the
//            first); with +trace=1 one line a reference edge; with +probe=M one line
//            "probe k t phase vctrl f" at each of M instants half a reference period before
//            the k-th reference pin edge (the ring's phase in cycles, vctrl in V, the ring's
//            frequency in GHz there: where the loop bench times the output against the
//            reference, before that edge's pulse)
//   cold     reset, N written, until locked: cold_start_ns; then the loop in lock:
//            lock_inj_off_ps (pulse centre minus the no-shift point, mean of 20 pulses, 1 us
//            after lock), lock_bal_ps (the ring against the PFD balance, the same cycles)
//   relock   a cold start; the background trim acting until +trim_us us after lock (default 0:
//            none past the cold scenario's microsecond), then trim_dcdl_lock and trim_dcdl_end
//            (the DCDL code at lock and then), trim_end (INFO.trim_end) and trim_inj_off_ps
//            (pulse centre minus the no-shift point, mean of 20 pulses); then the codes held (the
//            trim off, CTRL.trim_dis)
//            and 2 us to settle; then for each start fraction f of +loss_fracs (comma list) a
//            loss of +loss ns starting f of a reference period after a rising edge, each
//            watched +watch ns: relock_ns_f<i> (from the reference's return to the last edge at
//            which the output phase lies over +tol ps from its phase before the loss), and
//            relock_end_ps_f<i> (the phase at the end of the watch against it)
//
// Plusargs: +params=FILE (the plant's); +n=N (8 .. 12); +seed=S (start phase, divider count,
//   planted skews; +order=M the start port map, default S mod 9); +tref=PS +t0=PS; +inj=0
//   gates injection off whatever the logic says; +fb_extra=PS (moves the target: R5);
//   +tstop=NS (step). Held codes: +band= +sel= +dcdl= +icp= +cp= +inj= +lim= +vctrl= +err=;
//   +v1=V starts C1's node there (default: at vctrl).
`timescale 1ps / 1fs

module sucil_model;
  // ---- the reference ----
  logic ref_run = 0, ref_en = 1;
  real  tref_ps = 4000.0, t0_ps = 2000.0, shift_ps = 0.0;
  logic ref_pin;
  sucil_refgen u_ref (.run(ref_run), .period_ps(tref_ps), .t0_ps(t0_ps), .shift_ps(shift_ps),
                      .en(ref_en), .ref_pin(ref_pin));

  // ---- plant <-> logic ----
  logic clk_ref, samp_q, fcnt_q, fb, pfd_trip;
  logic [23:0] snap;
  logic [3:0] band, ndiv;
  logic [4:0] sel, dcdl;
  logic [1:0] icp, pre_sel, kick_req;
  logic cp_en, inj_en, lim_en, pre, pfd_rst_n, fcnt_en, samp_half;

  // ---- bench side of the plant ----
  logic init = 0;
  real  init_vctrl = 0.35, init_phase = 0.0, snap_duty = -1.0, snap_spread_ps = 0.0;
  real  fb_extra_ps = 0.0;
  int   init_mode = 0, init_divcount = 1, seed = 1;
  logic [3:0] init_order = 0;
  logic [1:0] kick_fail = 0, samp_force = 0;
  real  obs_vctrl, obs_f_ghz, obs_ref_phase, obs_ref_t, obs_bal_err, obs_pfd_err;
  real  obs_inj_off, obs_inj_x;
  int   obs_pulses, obs_sel_unsafe, obs_mux_runts, obs_trips;
  logic obs_ref_tick;

  sucil_plant u_plant (
    .ref_pin, .clk_ref, .samp_q, .snap, .fcnt_q, .fb, .pfd_trip,
    .band, .sel, .dcdl, .ndiv, .icp, .pre_sel, .cp_en, .inj_en, .lim_en, .pre, .pfd_rst_n,
    .fcnt_en, .samp_half, .kick_req,
    .init, .init_vctrl, .init_mode, .init_phase, .init_ref_t0(t0_ps), .init_tref(tref_ps),
    .init_divcount, .init_order, .kick_fail, .samp_force, .snap_duty, .snap_spread_ps, .seed,
    .fb_extra_ps,
    .obs_vctrl, .obs_f_ghz, .obs_ref_phase, .obs_ref_t, .obs_bal_err, .obs_pfd_err,
    .obs_inj_off, .obs_inj_x, .obs_pulses, .obs_sel_unsafe, .obs_mux_runts, .obs_trips,
    .obs_ref_tick);

  // ---- the logic: held codes, or the RTL ----
  logic held = 1;
  int   h_band = 3, h_sel = 0, h_dcdl = 16, h_icp = 0, h_cp = 1, h_inj = 1, h_lim = 0;
  int   n = 12, inj_allow = 1;
  logic rst_n = 0;
  logic reg_we = 0;
  logic [3:0] reg_addr = 0;
  logic [15:0] reg_wdata = 0, reg_rdata;
  logic [3:0] l_band, l_ndiv;
  logic [4:0] l_sel, l_dcdl;
  logic [1:0] l_icp, l_pre_sel, l_kick_req;
  logic l_cp_en, l_inj_en, l_lim_en, l_pre, l_pfd_rst_n, l_fcnt_en, l_samp_half;
  logic locked, cal_fail;

`ifdef SUCIL_RTL
  sucil_ctrl u_ctrl (
    .clk_ref, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .samp_q, .snap, .fcnt_q, .fb, .pfd_trip,
    .band(l_band), .sel(l_sel), .dcdl(l_dcdl), .ndiv(l_ndiv), .icp(l_icp),
    .pre_sel(l_pre_sel), .cp_en(l_cp_en), .inj_en(l_inj_en), .lim_en(l_lim_en), .pre(l_pre),
    .pfd_rst_n(l_pfd_rst_n), .fcnt_en(l_fcnt_en), .samp_half(l_samp_half),
    .kick_req(l_kick_req), .locked, .cal_fail);
`else
  assign {l_band, l_ndiv, l_sel, l_dcdl, l_icp, l_pre_sel, l_kick_req} = '0;
  assign {l_cp_en, l_inj_en, l_lim_en, l_pre, l_pfd_rst_n, l_fcnt_en, l_samp_half} = '0;
  assign {locked, cal_fail} = '0;
  assign reg_rdata = '0;
`endif

  assign band      = held ? 4'(h_band) : l_band;
  assign ndiv      = held ? 4'(n) : l_ndiv;
  assign sel       = held ? 5'(h_sel) : l_sel;
  assign dcdl      = held ? 5'(h_dcdl) : l_dcdl;
  assign icp       = held ? 2'(h_icp) : l_icp;
  assign pre_sel   = held ? 2'd0 : l_pre_sel;
  assign kick_req  = held ? 2'd0 : l_kick_req;
  assign cp_en     = held ? (h_cp != 0) : l_cp_en;
  assign inj_en    = (held ? (h_inj != 0) : l_inj_en) && (inj_allow != 0);
  assign lim_en    = held ? (h_lim != 0) : l_lim_en;
  assign pre       = held ? 1'b0 : l_pre;
  assign pfd_rst_n = held ? 1'b1 : l_pfd_rst_n;
  assign fcnt_en   = held ? 1'b0 : l_fcnt_en;
  assign samp_half = held ? 1'b0 : l_samp_half;

  // ---- the output phase at each reference pin edge ----
  // ph_k: the ring's phase at the k-th edge less N k (cycles): constant while the loop holds
  // its phase against the reference; its changes are the output's phase error.
  int   trace = 0, k_edge = 0;
  real  ph_now = 0.0;
  always @(obs_ref_tick) if ($realtime > 0) begin
    ph_now = obs_ref_phase - real'(n) * real'(k_edge);
    if (trace != 0)
      $display("edge %0d %.6f %.6f %.9f %.7f %.7f %.4f %.4f %0d", k_edge, obs_ref_t * 1e-3,
               obs_bal_err, ph_now, obs_vctrl, obs_f_ghz, obs_inj_off, obs_pfd_err,
               int'(locked));
    k_edge++;
  end

  // the ring's phase (cycles) at each of m instants half a reference period before the k-th
  // reference pin edge (t0 + shift + k tref, the shift already in place): the state brought up
  // to that instant first
  task automatic probe_phases(input int m);
    real tp;
    for (int k = 0; k < m; k++) begin
      tp = t0_ps + shift_ps + real'(k) * tref_ps - 0.5 * tref_ps;
      if (tp < $realtime) $fatal(1, "sucil_model: probe %0d at %.3f ps is past", k, tp);
      #(tp - $realtime);
      u_plant.advance($realtime);
      $display("probe %0d %.4f %.12f %.9f %.9f", k, $realtime, real'(u_plant.cyc) + u_plant.frac,
               u_plant.v2, 1e3 * u_plant.ring_f(u_plant.v2));
    end
  endtask

  function automatic real wrap_half(input real x);          // into [-1/2, 1/2)
    return x - $floor(x + 0.5);
  endfunction

  // ---- register port (the logic's clock) ----
  `include "model/sucil_regport.svh"

  // cold start: the logic reset, N written; the time from the start of calibration to lock
  task automatic cold_start(output real t_ns, output logic ok);
    real t_cal;
    #(3 * tref_ps);
    rst_n = 1;
    #(4 * tref_ps);                           // the logic's reset synchroniser has released
    if (n != 12) reg_write(4'h1, 16'(n));     // a write of N restarts calibration
    t_cal = $realtime;
    while (!locked && !cal_fail && ($realtime - t_cal) < 6.0e6) #(tref_ps);
    t_ns = ($realtime - t_cal) * 1e-3;
    ok = locked && !cal_fail;
  endtask

  // mean of obs_inj_off and obs_bal_err over m reference edges
  task automatic lock_means(input int m, output real inj, output real bal);
    inj = 0; bal = 0;
    repeat (m) begin
      @(obs_ref_tick);
      #(tref_ps / 2);                         // after this edge's pulse
      inj += obs_inj_off;
      bal += obs_bal_err;
    end
    inj /= m; bal /= m;
  endtask

  // the output phase (cycles, wrapped) averaged over m edges
  task automatic phase_mean(input int m, output real ph);
    real ref0, s;
    @(obs_ref_tick);
    ref0 = ph_now; s = 0;
    repeat (m) begin
      @(obs_ref_tick);
      s += wrap_half(ph_now - ref0);
    end
    ph = ref0 + s / m;
  endtask

  // a loss of the reference: it stops frac of a period after a rising edge, for len_ns; the
  // phase watched from its return for watch_ns. relock: the last edge whose phase lies over
  // tol_ps from ph0 (from the return); end: the phase at the end against ph0 (ps)
  task automatic loss_relock(input real frac, input real len_ns, input real watch_ns,
                             input real tol_ps, input real ph0, output real relock_ns,
                             output real end_ps);
    real t_back, t_last_bad, tp, e;
    tp = 1e3 / (n * 0.25);                    // output period (ps) at N x 250 MHz
    @(posedge ref_pin);
    #(frac * tref_ps);
    ref_en = 0;
    #(len_ns * 1e3);
    ref_en = 1;
    t_back = $realtime;
    t_last_bad = t_back;
    while ($realtime - t_back < watch_ns * 1e3) begin
      @(obs_ref_tick);
      e = wrap_half(ph_now - ph0) * tp;
      if (e > tol_ps || e < -tol_ps) t_last_bad = obs_ref_t;
    end
    relock_ns = (t_last_bad - t_back) * 1e-3;
    if (relock_ns < 0) relock_ns = 0;
    end_ps = e;
  endtask

  // ---- run ----
  initial begin
    string lg, sc, fr;
    real vctrl_s, err_s, tstop_ns, step_ps_s, step_at_ns, t_ns, inj, bal, ph0, rl, ep;
    real loss_ns, watch_ns, tol_ps, fracs [$], f, v1_s, trim_us, t_lock_ps;
    logic [4:0] dcdl_lock;
    int order_s, b, i, n_probe;
    logic ok;
    logic [15:0] info, status;
    if ($value$plusargs("logic=%s", lg)) held = (lg == "held");
`ifndef SUCIL_RTL
    if (!held) $fatal(1, "sucil_model: +logic=rtl needs a build with SUCIL_RTL (the RTL)");
`endif
    sc = "step";
    void'($value$plusargs("scenario=%s", sc));
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("band=%d", h_band));
    void'($value$plusargs("sel=%d", h_sel));
    void'($value$plusargs("dcdl=%d", h_dcdl));
    void'($value$plusargs("icp=%d", h_icp));
    void'($value$plusargs("cp=%d", h_cp));
    void'($value$plusargs("inj=%d", h_inj));
    void'($value$plusargs("lim=%d", h_lim));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("trace=%d", trace));
    void'($value$plusargs("tref=%f", tref_ps));
    void'($value$plusargs("t0=%f", t0_ps));
    void'($value$plusargs("fb_extra=%f", fb_extra_ps));
    if (!held) inj_allow = h_inj;
    vctrl_s = 0.35; err_s = 0.0; tstop_ns = 1000.0; step_ps_s = 0.0; step_at_ns = -1.0;
    loss_ns = 20.0; watch_ns = 1500.0; tol_ps = 2.0; v1_s = -1.0; n_probe = 0; trim_us = 0.0;
    void'($value$plusargs("trim_us=%f", trim_us));
    void'($value$plusargs("v1=%f", v1_s));
    void'($value$plusargs("probe=%d", n_probe));
    void'($value$plusargs("vctrl=%f", vctrl_s));
    void'($value$plusargs("err=%f", err_s));
    void'($value$plusargs("tstop=%f", tstop_ns));
    void'($value$plusargs("refstep=%f", step_ps_s));
    void'($value$plusargs("refstep_at=%f", step_at_ns));
    void'($value$plusargs("loss=%f", loss_ns));
    void'($value$plusargs("watch=%f", watch_ns));
    void'($value$plusargs("tol=%f", tol_ps));
    fr = "0";
    void'($value$plusargs("loss_fracs=%s", fr));
    b = 0;
    for (i = 0; i <= fr.len(); i++)
      if (i == fr.len() || fr[i] == ",") begin
        fracs.push_back(fr.substr(b, i - 1).atoreal());
        b = i + 1;
      end
    if (n < 8 || n > 12) $fatal(1, "sucil_model: +n=%0d outside 8 .. 12", n);
    init_vctrl = vctrl_s;
    if (held) begin
      init_mode = 1;                          // at the PFD balance, plus the start error
      init_phase = err_s;
    end else begin
      init_mode = 0;
      order_s = seed % 9;
      void'($value$plusargs("order=%d", order_s));
      init_order = 4'(order_s);
      init_phase = real'((seed * 7919) % 1000) / 1000.0;
      init_divcount = 1 + (seed * 104729) % n;
    end
    if (held && step_at_ns <= 0 && step_ps_s != 0) begin
      if (step_ps_s <= -0.5 * tref_ps || step_ps_s >= 0.5 * tref_ps)
        $fatal(1, "sucil_model: +refstep must lie within half a reference period");
      shift_ps = step_ps_s;                   // every edge stepped, the first included
    end
    #1;
    init = 1;
    if (v1_s >= 0) begin                      // C1's node where the start gives it
      wait (u_plant.started === 1'b1);
      u_plant.v1 = v1_s;
    end
    ref_run = 1;
    if (sc == "step") begin
      if (!held) begin
        cold_start(t_ns, ok);
        if (!ok) $fatal(1, "sucil_model: no lock before the step (cal_fail %0d)", cal_fail);
        $display("cold_start_ns = %.3f", t_ns);
      end
      fork
        if (step_at_ns > 0) begin #(step_at_ns * 1e3 - $realtime); shift_ps = step_ps_s; end
        if (n_probe > 0) probe_phases(n_probe);
      join_none
      #(tstop_ns * 1e3 - $realtime);
    end else if (sc == "cold" || sc == "relock") begin
      if (held) $fatal(1, "sucil_model: scenario %s needs +logic=rtl", sc);
      cold_start(t_ns, ok);
      $display("cold_start_ns = %.3f", t_ns);
      $display("cold_start_ok = %0d", ok);
      reg_read(4'hD, info);
      reg_read(4'h8, status);
      $display("nudges = %0d", info[12:11]);
`ifdef SUCIL_RTL
      $display("gain_g = %0d", u_ctrl.gain_g);          // the count difference R15 reads
`endif
      $display("order_retries = %0d", status[10:9]);
      $display("fail_cause = %0d", status[13:11]);
      if (!ok) begin
        $display("cal_fail = %0d", cal_fail);
        $finish;
      end
      dcdl_lock = dcdl;
      t_lock_ps = $realtime;
      #(1.0e6);
      lock_means(20, inj, bal);
      $display("lock_inj_off_ps = %.4f", inj);
      $display("lock_bal_ps = %.4f", bal);
      if (sc == "relock") begin
        if (trim_us * 1e6 > $realtime - t_lock_ps + 20 * tref_ps) begin
          #(trim_us * 1e6 - ($realtime - t_lock_ps) - 20 * tref_ps);
          lock_means(20, inj, bal);
        end
        reg_read(4'hD, info);
        $display("trim_dcdl_lock = %0d", dcdl_lock);
        $display("trim_dcdl_end = %0d", dcdl);
        $display("trim_end = %0d", info[13]);
        $display("trim_inj_off_ps = %.4f", inj);
        reg_write(4'h0, 16'h0002);            // codes held: CTRL.trim_dis, no background trim
        #(2.0e6);                             // the pump's integrator settles
        foreach (fracs[j]) begin
          phase_mean(10, ph0);
          loss_relock(fracs[j], loss_ns, watch_ns, tol_ps, ph0, rl, ep);
          $display("relock_ns_f%0d = %.3f", j, rl);
          $display("relock_end_ps_f%0d = %.4f", j, ep);
          $display("relock_locked_f%0d = %0d", j, locked);
        end
      end
    end else $fatal(1, "sucil_model: unknown scenario %s", sc);
    $display("pulses = %0d", obs_pulses);
    $display("sel_unsafe = %0d", obs_sel_unsafe);
    $display("mux_runts = %0d", obs_mux_runts);
    $display("trips = %0d", obs_trips);
    $display("bal_end_ps = %.5f", obs_bal_err);
    $display("inj_off_end_ps = %.5f", obs_inj_off);
    $display("vctrl_end_v = %.7f", obs_vctrl);
    $display("f_end_ghz = %.7f", obs_f_ghz);
    $display("band_end = %0d", band);
    $display("sel_end = %0d", sel);
    $display("dcdl_end = %0d", dcdl);
    $display("icp_end = %0d", icp);
    $finish;
  end
endmodule
