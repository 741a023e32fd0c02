// sucil_model: the model bench's top. The reference (sucil_refgen), the analog top's model
// (sucil_plant) and the logic: either the RTL itself (rtl/sucil_ctrl.sv, built with
// +define+SUCIL_RTL) or held codes (+logic=held, the loop bench's comparison runs).
//
// Plusargs (all optional unless said):
//   +params=FILE     the plant's parameter file (read by sucil_plant)
//   +logic=held|rtl  held: the codes below, fixed; rtl: the logic acts (needs SUCIL_RTL)
//   +n=N             divider ratio (8 .. 12); held: also the code ndiv
//   +band= +sel= +dcdl= +icp=     held codes (decimal)
//   +cp=0|1 +inj=0|1 +lim=0|1     held enables (default 1, 1, 0)
//   +vctrl=V         held: start vctrl (V); the ring starts at its PFD balance plus +err=PS
//   +err=PS          held: the ring's start timing error against the PFD balance (ps, + late)
//   +seed=S          start phase, port map, divider count (rtl) and planted skews
//   +order=M         rtl: start port map (0 right .. 7, 8 all in phase); default from seed
//   +tref=PS +t0=PS  reference period and first edge (default 4000, 2000)
//   +refstep=PS +refstep_at=NS    a reference phase step of PS ps at NS ns
//   +loss=NS +loss_at=NS          the reference stops at NS ns (any point in its period) for NS
//   +fb_extra=PS     delay added to the divider (moves the target: design review R5)
//   +tstop=NS        end of the run
//   +trace=1         one line a reference edge: "edge k t_ns err_ps phase_cyc vctrl_v f_ghz
//                    inj_off_ps pfd_err_ps"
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
  logic locked, cal_fail;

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
  logic held;
  int   h_band = 3, h_sel = 0, h_dcdl = 16, h_icp = 0, h_cp = 1, h_inj = 1, h_lim = 0, n = 12;
  logic rst_n = 0;
  logic reg_we = 0;
  logic [3:0] reg_addr = 0;
  logic [15:0] reg_wdata = 0, reg_rdata;
  logic [3:0] l_band, l_ndiv;
  logic [4:0] l_sel, l_dcdl;
  logic [1:0] l_icp, l_pre_sel, l_kick_req;
  logic l_cp_en, l_inj_en, l_lim_en, l_pre, l_pfd_rst_n, l_fcnt_en, l_samp_half;
  logic l_locked, l_cal_fail;

`ifdef SUCIL_RTL
  sucil_ctrl u_ctrl (
    .clk_ref, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .samp_q, .snap, .fcnt_q, .fb, .pfd_trip,
    .band(l_band), .sel(l_sel), .dcdl(l_dcdl), .ndiv(l_ndiv), .icp(l_icp),
    .pre_sel(l_pre_sel), .cp_en(l_cp_en), .inj_en(l_inj_en), .lim_en(l_lim_en), .pre(l_pre),
    .pfd_rst_n(l_pfd_rst_n), .fcnt_en(l_fcnt_en), .samp_half(l_samp_half),
    .kick_req(l_kick_req), .locked(l_locked), .cal_fail(l_cal_fail));
`else
  assign {l_band, l_ndiv, l_sel, l_dcdl, l_icp, l_pre_sel, l_kick_req} = '0;
  assign {l_cp_en, l_inj_en, l_lim_en, l_pre, l_pfd_rst_n, l_fcnt_en, l_samp_half} = '0;
  assign {l_locked, l_cal_fail} = '0;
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
  assign inj_en    = held ? (h_inj != 0) : l_inj_en;
  assign lim_en    = held ? (h_lim != 0) : l_lim_en;
  assign pre       = held ? 1'b0 : l_pre;
  assign pfd_rst_n = held ? 1'b1 : l_pfd_rst_n;
  assign fcnt_en   = held ? 1'b0 : l_fcnt_en;
  assign samp_half = held ? 1'b0 : l_samp_half;
  assign locked    = l_locked;
  assign cal_fail  = l_cal_fail;

  // ---- trace: one line a reference edge ----
  int   trace = 0, k_edge = 0;
  always @(obs_ref_tick) if ($realtime > 0) begin
    if (trace != 0)
      $display("edge %0d %.6f %.6f %.9f %.7f %.7f %.4f %.4f", k_edge, obs_ref_t * 1e-3,
               obs_bal_err, obs_ref_phase, obs_vctrl, obs_f_ghz, obs_inj_off, obs_pfd_err);
    k_edge++;
  end

  // ---- run ----
  initial begin
    string lg;
    real vctrl_s, err_s, tstop_ns, step_ps_s, step_at_ns, loss_ns, loss_at_ns;
    int order_s;
    held = 1;
    if ($value$plusargs("logic=%s", lg)) held = (lg == "held");
`ifndef SUCIL_RTL
    if (!held) $fatal(1, "sucil_model: +logic=rtl needs a build with SUCIL_RTL (the RTL)");
`endif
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
    vctrl_s = 0.35; err_s = 0.0; tstop_ns = 1000.0;
    step_ps_s = 0.0; step_at_ns = -1.0; loss_ns = 0.0; loss_at_ns = -1.0;
    void'($value$plusargs("vctrl=%f", vctrl_s));
    void'($value$plusargs("err=%f", err_s));
    void'($value$plusargs("tstop=%f", tstop_ns));
    void'($value$plusargs("refstep=%f", step_ps_s));
    void'($value$plusargs("refstep_at=%f", step_at_ns));
    void'($value$plusargs("loss=%f", loss_ns));
    void'($value$plusargs("loss_at=%f", loss_at_ns));
    if (n < 8 || n > 12) $fatal(1, "sucil_model: +n=%0d outside 8 .. 12", n);
    init_vctrl = vctrl_s;
    if (held) begin
      init_mode = 1;                 // at the PFD balance, plus the start error
      init_phase = err_s;
    end else begin
      init_mode = 0;
      order_s = seed % 9;
      void'($value$plusargs("order=%d", order_s));
      init_order = 4'(order_s);
      init_phase = real'((seed * 7919) % 1000) / 1000.0;
      init_divcount = 1 + (seed * 104729) % n;
    end
    #1;
    init = 1;
    ref_run = 1;
    if (!held) begin
      #(3 * 4000.0);
      rst_n = 1;
    end
    fork
      if (step_at_ns >= 0) begin #(step_at_ns * 1e3 - $realtime); shift_ps = step_ps_s; end
      if (loss_at_ns >= 0) begin
        #(loss_at_ns * 1e3 - $realtime); ref_en = 0;
        #(loss_ns * 1e3); ref_en = 1;
      end
    join_none
    #(tstop_ns * 1e3 - $realtime);
    $display("pulses = %0d", obs_pulses);
    $display("sel_unsafe = %0d", obs_sel_unsafe);
    $display("mux_runts = %0d", obs_mux_runts);
    $display("trips = %0d", obs_trips);
    $display("vctrl_end_v = %.7f", obs_vctrl);
    $display("f_end_ghz = %.7f", obs_f_ghz);
    $finish;
  end
endmodule
