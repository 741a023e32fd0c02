// sucil_plant: the analog top of SUCIL (spice/sucil_ana.sp) as a behavioural model whose code
// reads like its equations (model/README.md gives each equation, and each parameter's source).
//
// Time is in ps (timeunit 1 ps, precision 1 fs). Every event time is computed as a real number:
// an edge of the ring is the instant its phase crosses a target, interpolated inside the
// integration step, so no figure is quantised by the model's step (STEP_PS only bounds how late
// the model notices an edge; every delay after a ring edge is longer than it, which load()
// checks).
//
// State:
//   phase   the main ring's phase in cycles, a whole-cycle count `cyc` beside a real fraction
//           `frac` in [0, 1): the stage-1 differential output (ph0 - ph12) crosses upwards at
//           frac = 0 and downwards at frac = 1/2. Port k is at position pos[k] (k/24 in the
//           right order) and crosses upwards at frac = pos[k].
//   vctrl   the filter's output (C2), v1 the node of C1 (behind R)
//   PFD     up, dn, the limiter's trip; the divider's count; the multiplexer's selection
// Equations (between events):
//   d phase / dt = f(band, vctrl),  1/f = P0(v) + sum_b bit_b(band) Pb(v)        (ring)
//   C2 d vctrl / dt = Ipump - (vctrl - v1) / R,   C1 d v1 / dt = (vctrl - v1) / R   (filter)
//   Ipump = cp_en (dn Idn(vctrl) - up Iup(vctrl)) + Ileak                           (pump)
// At events:
//   injection pulse at tc: offset x = (tc - nearest stage-1 crossing) / (T/2), in [-1/2, 1/2);
//     the ring's later crossings move by d = g(x) T/2, g(x) = sum_k a_k cos 2 pi k x + b_k sin
//     2 pi k x, so phase -= g(x) / 2 (cycles)                                        (injection)
//   PFD: ref edge sets up, fb edge sets dn; both set: reset after t_rst; a pulse longer than
//     t_det with lim_en trips the limiter: pump off t_own later, held until pfd_rst_n is low
`timescale 1ps / 1fs

module sucil_plant #(
  parameter string PARAMS = "model/params.txt"   // parameter file; +params=FILE overrides
) (
  // the reference at the IP's pin
  input  logic        ref_pin,
  // to the logic (rtl/sucil_ctrl.sv)
  output logic        clk_ref,       // the reference after the IP's input buffer
  output logic        samp_q,        // sampler decision
  output logic [23:0] snap,          // phsnap outputs, port index = phase index
  output logic        fcnt_q,        // fcnt's /4 output of buffered phase 0
  output logic        fb,            // divider output
  output logic        pfd_trip,      // PFD limiter's trip, held until pfd_rst_n is low
  // from the logic
  input  logic [3:0]  band,
  input  logic [4:0]  sel,
  input  logic [4:0]  dcdl,
  input  logic [3:0]  ndiv,
  input  logic [1:0]  icp,
  input  logic [1:0]  pre_sel,
  input  logic        cp_en,
  input  logic        inj_en,
  input  logic        lim_en,
  input  logic        pre,
  input  logic        pfd_rst_n,
  input  logic        fcnt_en,
  input  logic        samp_half,
  input  logic [1:0]  kick_req,
  // bench side: the start state and planted conditions, taken at each rising edge of init
  input  logic        init,
  input  real         init_vctrl,    // V; v1 (C1's node) starts equal
  input  int          init_mode,     // 0: init_phase is the ring phase at t = 0 (cycles);
                                     // 1: init_phase is the ring's timing error (ps, positive
                                     //    late) against the PFD balance of a reference rising at
                                     //    init_ref_t0 + k init_tref, with the divider counting
                                     //    to that balance (sel, ndiv, band as given at init)
  input  real         init_phase,
  input  real         init_ref_t0,   // ps
  input  real         init_tref,     // ps
  input  int          init_divcount, // mode 0: the divider's count at t = 0 (1 .. N)
  input  logic [3:0]  init_order,    // 0: right port map; 1..7: the wrong maps (bit 0: ring 1
                                     // inverted, bit 1: ring 2 inverted, bit 2: rings 1 and 2
                                     // swapped); 8: all three rings in phase
  input  logic [1:0]  kick_fail,     // bit r-1 set: a kick of auxiliary ring r leaves it as it is
  input  logic [1:0]  samp_force,    // 0, 1: the sampler works; 2: q stuck at 0; 3: stuck at 1
  input  real         snap_duty,     // duty of the buffered phases as phsnap sees them; <= 0:
                                     // the fitted phbuf duty
  input  real         snap_spread_ps,// each port's timing error, uniform in +-spread (seeded)
  input  int          seed,
  input  real         fb_extra_ps,   // added to the divider's delay: moves the target (R5 sweep)
  // observation (updated at each event that changes them)
  output real         obs_vctrl,     // V
  output real         obs_f_ghz,     // ring frequency now
  output real         obs_ref_phase, // ring phase (cycles, whole count + fraction) at the last
                                     // reference pin edge
  output real         obs_ref_t,     // that edge's time (ps)
  output real         obs_bal_err,   // ring's timing against the PFD balance at that edge (ps,
                                     // positive late, within half an output period)
  output real         obs_pfd_err,   // fb - refi of the last comparison (ps)
  output real         obs_inj_off,   // last pulse centre minus the no-shift point (ps)
  output real         obs_inj_x,     // last pulse's offset from the crossing, / (T/2)
  output int          obs_pulses,    // injection pulses that reached the ring
  output int          obs_sel_unsafe,// selection changes inside the register's unsafe window
  output int          obs_mux_runts, // multiplexer switches onto a phase that was high
  output int          obs_trips,     // limiter trips
  output logic        obs_ref_tick   // toggles after each reference pin edge's observation
);

  // ============================================================================================
  // parameters (units in the names; README.md says which bench and fit gives each)
  real step_ps;                          // integration step (bounds edge-notice latency)
  real refbuf_ps;                        // ref pin -> refi
  real dcdl_ps [32];                     // refi -> dly, by code
  real pgen_centre_ps, pgen_samp_ps, pgen_half_ps, pgen_width_ps;  // dly -> pulse centre, samp
  real phbuf_ps, phbuf_duty;             // port crossing -> buffered phase rising; its duty
  real pmux_ps [24];                     // buffered phase -> muxo rising, by selection
  real pmux_setup_ps, pmux_hold_ps;      // select register's unsafe window around fb rising
  real pmux_a_ps, pmux_b_ps;             // fb rising -> rank A; old phase falling -> rank B
  real div_ps;                           // muxo rising -> fb rising
  int  div_ratio [16];                   // ratio divided for code N (measured 8 .. 12)
  real fcnt_ps;                          // bp0 rising -> fcnt_q change
  real samp_off_ps, samp_cq_ps, snap_cq_ps;  // sampler's equivalent offset; clock-to-q
  real samp_pulse_x;                     // a decision made while a pulse is on, the pulse
                                         // centred within this many half periods of a stage-1
                                         // crossing, reads that crossing's transition (1 rising,
                                         // 0 falling), not the ring's sign: the injection switch
                                         // holds stage 1 there (0: never)
  real pfd_rst_ps, pfd_det_ps, pfd_own_ps, pfd_q0_fc;
  real cp_v_v [3];                       // pump currents given at these vctrl
  real cp_iup_ua [12], cp_idn_ua [12];   // [icp*3 + j]
  real cp_leak_na;                       // into vctrl (positive raises it)
  real lpf_r_ohm, lpf_c1_f, lpf_c2_f;    // already times rscale, cscale
  real lpf_pre_tau_ps;                   // preset switches' time constant
  real vpre_v [4];                       // preset level for pre_sel
  real ring_vmid_v, ring_vlo_v, ring_vhi_v;
  real ring_p_ps [6][4];                 // period terms: [0] base, [1+b] band bit b, [5] the
                                         // cross term; cubic in (v - vmid), [term][power]
  real inj_f_ghz [2];                    // frequency of each injection fit (N = 8, N = 12)
  real inj_a [2][8], inj_b [2][8];       // Fourier coefficients of g(x)
  int  inj_k;                            // highest harmonic used
  real inj_x0 [2];                       // no-shift point of each fit (x), from the fit
  real kick_ps;                          // kick request -> auxiliary ring in the right mode

  // ============================================================================================
  // state
  real    t_last;                        // time the continuous state has reached (ps)
  longint cyc;                           // whole cycles of the ring's phase
  real    frac;                          // fraction, [0, 1)
  real    v2, v1;                        // vctrl, C1's node (V)
  logic   up, dn, trip;                  // PFD
  int     pfd_gen;                       // bumped by every reset: stale events are dropped
  real    t_up, t_dn;                    // when up, dn rose
  real    t_refi_last, t_fb_last;
  int     div_cnt;                       // divider count (loads N at 1)
  int     mux_pos;                       // phase the multiplexer passes now
  int     sel_a;                         // rank A of the select register
  int     mux_gen;
  real    t_sel_change;
  longint mux_tc; real mux_tf;           // next crossing that the multiplexer passes (phase)
  longint fc_tc;  real fc_tf;            // next crossing of port 0 (fcnt)
  int     fc_cnt;
  real    pos [24];                      // port positions (cycles after port 0's crossing)
  real    ring_off [3];                  // each ring's offset from its right place (cycles)
  real    skew [24];                     // planted port timing errors (cycles)
  real    duty;
  logic   loaded, started;
  logic   samp_q_pulsed;                 // samp_q was decided inside a pulse (benches read it)
  // the inputs that change the continuous state, as the state last saw them: a change is taken
  // only after the state has been brought up to its instant under the old value
  logic [3:0] band_q;
  logic       cp_en_q, pre_q;
  logic [1:0] pre_sel_q, icp_q;

  // ============================================================================================
  // parameter file: lines "name index value"; '#' starts a comment line

  function automatic void set_param(input string name, input int i, input real v);
    case (name)
      "step_ps":        step_ps = v;
      "refbuf_ps":      refbuf_ps = v;
      "dcdl_ps":        if (i >= 0 && i < 32) dcdl_ps[i] = v; else bad(name, i);
      "pgen_centre_ps": pgen_centre_ps = v;
      "pgen_samp_ps":   pgen_samp_ps = v;
      "pgen_half_ps":   pgen_half_ps = v;
      "pgen_width_ps":  pgen_width_ps = v;
      "phbuf_ps":       phbuf_ps = v;
      "phbuf_duty":     phbuf_duty = v;
      "pmux_ps":        if (i >= 0 && i < 24) pmux_ps[i] = v; else bad(name, i);
      "pmux_setup_ps":  pmux_setup_ps = v;
      "pmux_hold_ps":   pmux_hold_ps = v;
      "pmux_a_ps":      pmux_a_ps = v;
      "pmux_b_ps":      pmux_b_ps = v;
      "div_ps":         div_ps = v;
      "div_ratio":      if (i >= 0 && i < 16) div_ratio[i] = int'(v); else bad(name, i);
      "fcnt_ps":        fcnt_ps = v;
      "samp_off_ps":    samp_off_ps = v;
      "samp_cq_ps":     samp_cq_ps = v;
      "samp_pulse_x":   samp_pulse_x = v;
      "snap_cq_ps":     snap_cq_ps = v;
      "pfd_rst_ps":     pfd_rst_ps = v;
      "pfd_det_ps":     pfd_det_ps = v;
      "pfd_own_ps":     pfd_own_ps = v;
      "pfd_q0_fc":      pfd_q0_fc = v;
      "cp_v_v":         if (i >= 0 && i < 3) cp_v_v[i] = v; else bad(name, i);
      "cp_iup_ua":      if (i >= 0 && i < 12) cp_iup_ua[i] = v; else bad(name, i);
      "cp_idn_ua":      if (i >= 0 && i < 12) cp_idn_ua[i] = v; else bad(name, i);
      "cp_leak_na":     cp_leak_na = v;
      "lpf_r_ohm":      lpf_r_ohm = v;
      "lpf_c1_f":       lpf_c1_f = v;
      "lpf_c2_f":       lpf_c2_f = v;
      "lpf_pre_tau_ps": lpf_pre_tau_ps = v;
      "vpre_v":         if (i >= 0 && i < 4) vpre_v[i] = v; else bad(name, i);
      "ring_vmid_v":    ring_vmid_v = v;
      "ring_vlo_v":     ring_vlo_v = v;
      "ring_vhi_v":     ring_vhi_v = v;
      "ring_p_ps":      if (i >= 0 && i < 24) ring_p_ps[i / 4][i % 4] = v; else bad(name, i);
      "inj_f_ghz":      if (i >= 0 && i < 2) inj_f_ghz[i] = v; else bad(name, i);
      "inj_a":          if (i >= 0 && i < 16) inj_a[i / 8][i % 8] = v; else bad(name, i);
      "inj_b":          if (i >= 0 && i < 16) inj_b[i / 8][i % 8] = v; else bad(name, i);
      "inj_k":          inj_k = int'(v);
      "inj_x0":         if (i >= 0 && i < 2) inj_x0[i] = v; else bad(name, i);
      "kick_ps":        kick_ps = v;
      default:          if (name.substr(0, 4) != "info_")
                          $fatal(1, "sucil_plant: unknown parameter %s in %s", name, PARAMS);
    endcase
  endfunction

  function automatic void bad(input string name, input int i);
    $fatal(1, "sucil_plant: parameter %s index %0d out of range", name, i);
  endfunction

  localparam real UNSET = -1.0e300;        // a value the file has not given

  task automatic load();
    int fd, r, i, n;
    string fname, line, name;
    real v;
    if (!$value$plusargs("params=%s", fname)) fname = PARAMS;
    step_ps = -1; inj_k = -1; n = 0;
    refbuf_ps = -1; pgen_centre_ps = -1; pgen_samp_ps = -1; pgen_half_ps = 0;
    phbuf_ps = -1; phbuf_duty = -1; div_ps = -1; fcnt_ps = -1; samp_cq_ps = -1;
    snap_cq_ps = -1; pfd_rst_ps = -1; pfd_det_ps = -1; pfd_own_ps = -1e9; lpf_r_ohm = -1;
    lpf_c1_f = -1; lpf_c2_f = -1; lpf_pre_tau_ps = -1; kick_ps = -1; ring_vmid_v = -1;
    for (i = 0; i < 32; i++) dcdl_ps[i] = -1;
    for (i = 0; i < 24; i++) pmux_ps[i] = -1;
    for (i = 0; i < 24; i++) ring_p_ps[i / 4][i % 4] = UNSET;
    for (i = 0; i < 16; i++) begin inj_a[i / 8][i % 8] = 0; inj_b[i / 8][i % 8] = 0; end
    for (i = 0; i < 16; i++) div_ratio[i] = i;     // codes not measured divide by their value
    for (i = 0; i < 4; i++) vpre_v[i] = -1;
    cp_leak_na = 0; pfd_q0_fc = 0; samp_off_ps = 0; samp_pulse_x = -1;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "sucil_plant: cannot open parameter file %s", fname);
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r == 0) break;
      if (line.len() > 0 && (line[line.len() - 1] == "\n")) line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      r = $sscanf(line, "%s %d %f", name, i, v);
      if (r != 3) $fatal(1, "sucil_plant: %s: unreadable line '%s'", fname, line);
      set_param(name, i, v);
      n++;
    end
    $fclose(fd);
    // every parameter must have come from the file (no silent default for a measured figure)
    if (step_ps <= 0 || refbuf_ps < 0 || pgen_centre_ps < 0 || pgen_samp_ps < 0 ||
        phbuf_ps <= 0 || phbuf_duty <= 0 || div_ps <= 0 || fcnt_ps < 0 || samp_cq_ps < 0 ||
        snap_cq_ps < 0 || pfd_rst_ps <= 0 || pfd_det_ps <= 0 || pfd_det_ps + pfd_own_ps <= 0 ||
        lpf_r_ohm <= 0 || lpf_c1_f <= 0 || lpf_c2_f <= 0 || lpf_pre_tau_ps <= 0 ||
        kick_ps < 0 || ring_vmid_v <= 0 || inj_k < 1 || inj_k > 7 || samp_pulse_x < 0)
      $fatal(1, "sucil_plant: %s lacks a scalar parameter (%0d lines read)", fname, n);
    if (samp_pulse_x > 0 && pgen_width_ps <= 0)
      $fatal(1, "sucil_plant: samp_pulse_x needs pgen_width_ps (the pulse's width)");
    for (i = 0; i < 32; i++) if (dcdl_ps[i] < 0) $fatal(1, "sucil_plant: dcdl_ps %0d missing", i);
    for (i = 0; i < 24; i++) if (pmux_ps[i] < 0) $fatal(1, "sucil_plant: pmux_ps %0d missing", i);
    for (i = 0; i < 4; i++) if (vpre_v[i] < 0) $fatal(1, "sucil_plant: vpre_v %0d missing", i);
    for (i = 0; i < 24; i++)
      if (ring_p_ps[i / 4][i % 4] == UNSET) $fatal(1, "sucil_plant: ring_p_ps %0d missing", i);
    if (inj_f_ghz[1] <= inj_f_ghz[0]) $fatal(1, "sucil_plant: inj_f_ghz must rise (N=8, N=12)");
    // an edge is noticed at most one step late; the delays after it must be longer
    if (phbuf_ps <= step_ps) $fatal(1, "sucil_plant: step_ps must be under phbuf_ps");
    loaded = 1;
  endtask

  // ============================================================================================
  // equations

  // a period term of the ring: the fitted cubic inside the measured window, its tangent outside
  function automatic real term_ps(input int k, input real v);
    real x, p, dp, ve;
    ve = (v < ring_vlo_v) ? ring_vlo_v : (v > ring_vhi_v) ? ring_vhi_v : v;
    x = ve - ring_vmid_v;
    p  = ring_p_ps[k][0] + x * (ring_p_ps[k][1] + x * (ring_p_ps[k][2] + x * ring_p_ps[k][3]));
    dp = ring_p_ps[k][1] + x * (2.0 * ring_p_ps[k][2] + x * 3.0 * ring_p_ps[k][3]);
    return p + dp * (v - ve);
  endfunction

  // 1/f = P0(v) + sum_b bit_b(band) Pb(v) + cross(band) Pq(v); f in cycles per ps. The cross
  // term, b^2 - sum_b bit_b 4^b, is 0 for a single bit: the bits do not add exactly (the
  // period grows faster than the capacitance)
  function automatic real ring_f(input real v);
    real t;
    int  cr;
    t = term_ps(0, v);
    for (int b = 0; b < 4; b++) if (band_q[b]) t += term_ps(b + 1, v);
    cr = int'(band_q) * int'(band_q);
    for (int b = 0; b < 4; b++) if (band_q[b]) cr -= (1 << (2 * b));
    if (cr != 0) t += real'(cr) * term_ps(5, v);
    if (t < 10.0) t = 10.0;          // beyond any fitted point: 100 GHz stands for "very fast"
    return 1.0 / t;
  endfunction

  // quadratic through the three given points
  function automatic real quad3(input real x, input real x0, input real x1, input real x2,
                                input real y0, input real y1, input real y2);
    return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
         + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
         + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  function automatic real iup_a(input real v);
    int c; c = 3 * int'(icp_q);
    return 1e-6 * quad3(v, cp_v_v[0], cp_v_v[1], cp_v_v[2],
                        cp_iup_ua[c], cp_iup_ua[c + 1], cp_iup_ua[c + 2]);
  endfunction

  function automatic real idn_a(input real v);
    int c; c = 3 * int'(icp_q);
    return 1e-6 * quad3(v, cp_v_v[0], cp_v_v[1], cp_v_v[2],
                        cp_idn_ua[c], cp_idn_ua[c + 1], cp_idn_ua[c + 2]);
  endfunction

  // Ipump = cp_en (dn Idn - up Iup) + Ileak   (A into vctrl; UP pulls vctrl down)
  function automatic real i_pump_a(input real v);
    real i;
    i = 1e-9 * cp_leak_na;
    if (cp_en_q) begin
      if (dn) i += idn_a(v);
      if (up) i -= iup_a(v);
    end
    return i;
  endfunction

  // d vctrl/dt and d v1/dt in V per ps
  function automatic real dv2_dt(input real a2, input real a1);
    real d;
    d = 1e-12 * (i_pump_a(a2) - (a2 - a1) / lpf_r_ohm) / lpf_c2_f;
    if (pre_q) d += (vpre_v[pre_sel_q] - a2) / lpf_pre_tau_ps;
    return d;
  endfunction

  function automatic real dv1_dt(input real a2, input real a1);
    real d;
    d = 1e-12 * (a2 - a1) / (lpf_r_ohm * lpf_c1_f);
    if (pre_q) d += (vpre_v[pre_sel_q] - a1) / lpf_pre_tau_ps;
    return d;
  endfunction

  // injection: g(x) at frequency f (GHz), the fits at N = 8 and N = 12 interpolated in f
  function automatic real inj_g(input real x, input real f_ghz);
    real w, g, a, b;
    w = (f_ghz - inj_f_ghz[0]) / (inj_f_ghz[1] - inj_f_ghz[0]);
    if (w < 0) w = 0;
    if (w > 1) w = 1;
    g = 0;
    for (int k = 0; k <= inj_k; k++) begin
      a = inj_a[0][k] + w * (inj_a[1][k] - inj_a[0][k]);
      b = inj_b[0][k] + w * (inj_b[1][k] - inj_b[0][k]);
      g += a * $cos(2.0 * 3.141592653589793 * k * x) + b * $sin(2.0 * 3.141592653589793 * k * x);
    end
    return g;
  endfunction

  function automatic real inj_x0_at(input real f_ghz);
    real w;
    w = (f_ghz - inj_f_ghz[0]) / (inj_f_ghz[1] - inj_f_ghz[0]);
    if (w < 0) w = 0;
    if (w > 1) w = 1;
    return inj_x0[0] + w * (inj_x0[1] - inj_x0[0]);
  endfunction

  // phase helpers: a phase is (whole count, fraction)
  function automatic real pdist(input longint tc, input real tf);   // target - now, cycles
    return real'(tc - cyc) + (tf - frac);
  endfunction

  function automatic real wrap1(input real x);                      // into [0, 1)
    return x - $floor(x);
  endfunction

  // ============================================================================================
  // continuous state: advance() brings it from t_last to t_to in steps of at most step_ps,
  // noticing every crossing that an edge follows from and timing it inside the step

  task automatic advance(input real t_to);
    real dt, fa, fb_, dphi, a2, a1, p2, p1, k2a, k1a, k2b, k1b;
    if (!started) return;
    while (t_last < t_to) begin
      dt = (t_to - t_last < step_ps) ? (t_to - t_last) : step_ps;
      a2 = v2; a1 = v1;
      k2a = dv2_dt(a2, a1);  k1a = dv1_dt(a2, a1);          // Heun (trapezoidal) step
      p2 = a2 + dt * k2a;    p1 = a1 + dt * k1a;
      k2b = dv2_dt(p2, p1);  k1b = dv1_dt(p2, p1);
      v2 = a2 + 0.5 * dt * (k2a + k2b);
      v1 = a1 + 0.5 * dt * (k1a + k1b);
      fa = ring_f(a2); fb_ = ring_f(v2);
      dphi = 0.5 * dt * (fa + fb_);
      crossings(t_last, dt, dphi);
      frac += dphi;
      while (frac >= 1.0) begin frac -= 1.0; cyc++; end
      t_last += dt;
    end
  endtask

  // crossings of the multiplexed port and of port 0 inside a phase move of dphi over dt
  task automatic crossings(input real t0, input real dt, input real dphi);
    real d;
    d = pdist(mux_tc, mux_tf);
    while (d <= dphi) begin
      mux_edge(t0 + dt * d / dphi);
      mux_tc++;
      d = pdist(mux_tc, mux_tf);
    end
    d = pdist(fc_tc, fc_tf);
    while (d <= dphi) begin
      fcnt_edge(t0 + dt * d / dphi);
      fc_tc++;
      d = pdist(fc_tc, fc_tf);
    end
  endtask

  // a jump of the phase (injection) at time t: forward jumps pass crossings at t
  task automatic jump(input real t, input real dphi);
    real d;
    if (dphi > 0) begin
      d = pdist(mux_tc, mux_tf);
      while (d <= dphi) begin mux_edge(t); mux_tc++; d = pdist(mux_tc, mux_tf); end
      d = pdist(fc_tc, fc_tf);
      while (d <= dphi) begin fcnt_edge(t); fc_tc++; d = pdist(fc_tc, fc_tf); end
    end
    frac += dphi;
    while (frac >= 1.0) begin frac -= 1.0; cyc++; end
    while (frac < 0.0) begin frac += 1.0; cyc--; end
  endtask

  // the first crossing of position p strictly after the phase (c, f): (count, fraction)
  function automatic void next_crossing(input longint c, input real f, input real p,
                                        output longint tc, output real tf);
    real q, g;
    longint cc;
    cc = c + longint'($floor(f));                    // (c, f) with f brought into [0, 1)
    g = f - $floor(f);
    q = wrap1(p);
    tc = cc;
    tf = q;
    if (q <= g) tc = cc + 1;
  endfunction

  // ============================================================================================
  // events (each scheduled at its exact time; the later stages follow from these)

  // the multiplexed port crossed at t: the buffered phase rises phbuf later, muxo pmux later,
  // and the divider counts that edge
  task automatic mux_edge(input real t);
    divider_edge(t + phbuf_ps + pmux_ps[mux_pos]);
  endtask

  // divider: counts N, N-1, .., 1 and loads N at 1; fb rises on the load, falls at count 3
  task automatic divider_edge(input real t_muxo);
    if (div_cnt <= 1) begin
      div_cnt = div_ratio[ndiv];
      sched_fb(t_muxo + div_ps + fb_extra_ps, 1'b1);
    end else begin
      div_cnt--;
      if (div_cnt == 3) sched_fb(t_muxo + div_ps + fb_extra_ps, 1'b0);
    end
  endtask

  task automatic sched_fb(input real t, input logic level);
    fork begin
      automatic real tt = t;
      automatic logic lv = level;
      #(tt - $realtime);
      fb = lv;
      if (lv) fb_rise();
    end join_none
  endtask

  // port 0 crossed at t: fcnt's Johnson counter steps on the buffered edge while enabled
  task automatic fcnt_edge(input real t);
    if (fcnt_en) begin
      fc_cnt++;
      if (fc_cnt % 2 == 0) sched_fcnt(t + phbuf_ps + fcnt_ps);
    end
  endtask

  task automatic sched_fcnt(input real t);
    fork begin
      automatic real tt = t;
      #(tt - $realtime);
      fcnt_q = ~fcnt_q;
    end join_none
  endtask

  // ---- fb rising: PFD's DN, and the select register's rank A ----
  task automatic fb_rise();
    real t;
    t = $realtime;
    advance(t);
    t_fb_last = t;
    pfd_edge(1'b0, t);
    if (t_sel_change > t - pmux_setup_ps) obs_sel_unsafe++;
    sel_a = int'(sel);
    fork begin
      automatic real th = t;
      #(pmux_hold_ps);
      if (t_sel_change > th) obs_sel_unsafe++;
    end join_none
    if (sel_a != mux_pos && sel_a < 24) sched_switch(t);
  endtask

  // rank B passes rank A when the old phase has fallen (its buffered phase falls after rank A
  // changed, pmux_a after fb): the switch comes pmux_b after that fall
  task automatic sched_switch(input real t_fb);
    real f, ph_a, tf_fall;
    longint tc;
    f = ring_f(v2);
    // the port's phase at the instant rank A changes, less the buffer's delay
    ph_a = frac + (pmux_a_ps - phbuf_ps) * f;
    next_crossing(0, ph_a, pos[mux_pos] + duty, tc, tf_fall);
    tf_fall = (real'(tc) + tf_fall - frac) / f + phbuf_ps + pmux_b_ps;  // from now
    mux_gen++;
    fork begin
      automatic real dt = tf_fall;
      automatic int g = mux_gen;
      #(dt);
      if (g == mux_gen) mux_switch();
    end join_none
  endtask

  task automatic mux_switch();
    real t, f, php, lvl;
    int a;
    t = $realtime;
    advance(t);
    a = sel_a;
    f = ring_f(v2);
    php = frac - phbuf_ps * f;                   // port phase at t - phbuf (buffer's input)
    lvl = wrap1(php - pos[a]);
    mux_pos = a;
    if (lvl < duty) begin                        // the new phase is high: a runt edge
      obs_mux_runts++;
      divider_edge(t + pmux_ps[a]);
    end
    // next crossing of the new port after the buffer's input instant
    next_crossing(cyc, php, pos[a], mux_tc, mux_tf);
    // a crossing already passed (between t - phbuf and t): its edge is still to come
    while (pdist(mux_tc, mux_tf) <= 0) begin
      mux_edge(t + pdist(mux_tc, mux_tf) / f);
      mux_tc++;
    end
  endtask

  // ---- reference ----
  always @(posedge ref_pin) ref_rise();
  always @(negedge ref_pin) begin
    fork begin #(refbuf_ps); clk_ref = 1'b0; end join_none
  end

  task automatic ref_rise();
    real t, tc, ts, dl, f;
    t = $realtime;
    advance(t);
    obs_ref_phase = real'(cyc) + frac;
    obs_ref_t = t;
    f = ring_f(v2);
    obs_bal_err = balance_err(f);
    obs_vctrl = v2;
    obs_f_ghz = 1e3 * ring_f(v2);
    obs_ref_tick = ~obs_ref_tick;
    dl = dcdl_ps[dcdl];
    tc = refbuf_ps + dl + pgen_centre_ps;
    ts = refbuf_ps + dl + pgen_samp_ps + (samp_half ? pgen_half_ps : 0.0);
    fork begin
      #(refbuf_ps);
      clk_ref = 1'b1;
      t_refi_last = $realtime;
      advance($realtime);
      pfd_edge(1'b1, $realtime);
    end join_none
    fork begin automatic real d = tc; #(d); inject(); end join_none
    fork begin automatic real d = ts; #(d); sample(tc - ts); end join_none
  endtask

  // the multiplexed port's crossing that balances the PFD comes refbuf - phbuf - pmux - div
  // after the reference pin's edge: the ring's lateness against it now (ps, +-T/2)
  function automatic real balance_err(input real f);
    real d;
    d = (pos[mux_pos] - (refbuf_ps - phbuf_ps - pmux_ps[mux_pos] - div_ps - fb_extra_ps) * f)
        - frac;
    d = d - $floor(d + 0.5);
    return d / f;
  endfunction

  // ---- injection pulse centre ----
  task automatic inject();
    real t, f, x, g, th;
    t = $realtime;
    advance(t);
    if (!inj_en) return;
    f = ring_f(v2);
    th = frac - 0.5 * $floor(2.0 * frac + 0.5);       // cycles past the nearest crossing
    x = 2.0 * th;                                      // in half periods, [-1/2, 1/2)
    g = inj_g(x, 1e3 * f);
    obs_inj_x = x;
    obs_inj_off = (x - inj_x0_at(1e3 * f)) * 0.5 / f;
    obs_pulses++;
    jump(t, -0.5 * g);                                 // crossings later by g T/2
  endtask

  // ---- samp: sampler and phsnap ----
  // dc: this edge's pulse centre after samp (ps)
  task automatic sample(input real dc);
    real t, f, w, wc, xc;
    logic q, pulsed;
    logic [23:0] s;
    t = $realtime;
    advance(t);
    f = ring_f(v2);
    // q = 1 when ph0 - ph12 > 0 at the sampler's equivalent instant, unless the decision falls
    // inside this edge's pulse centred near a crossing: then the transition's sign (samp_pulse_x)
    w = wrap1(frac + samp_off_ps * f);
    q = (w > 0.0 && w < 0.5);
    wc = wrap1(frac + dc * f + 0.25);                 // the pulse centre, a quarter cycle on
    xc = 2.0 * (wc - 0.5 * $floor(2.0 * wc) - 0.25);  // its offset from the nearest crossing,
                                                      // in half periods, [-1/2, 1/2)
    pulsed = inj_en && samp_pulse_x > 0 && (samp_off_ps - dc) < 0.5 * pgen_width_ps
             && (dc - samp_off_ps) < 0.5 * pgen_width_ps
             && xc < samp_pulse_x && xc > -samp_pulse_x;
    if (pulsed) q = (wc < 0.5);                       // the nearest crossing rises: 1
    if (samp_force == 2'd2) q = 1'b0;
    if (samp_force == 2'd3) q = 1'b1;
    for (int k = 0; k < 24; k++)
      s[k] = (k % 3 != 0 && kick_hold[k % 3 - 1]) ? 1'b0            // a held ring stands still
                                                 : (wrap1(frac - phbuf_ps * f - pos[k]) < duty);
    fork begin
      automatic logic qq = q, pp = pulsed;
      #(samp_cq_ps);
      samp_q = qq;
      samp_q_pulsed = pp;
    end join_none
    fork begin automatic logic [23:0] ss = s; #(snap_cq_ps); snap = ss; end join_none
  endtask

  // ---- PFD (event-driven: reset delay, asynchronous reset, limiter) ----
  task automatic pfd_edge(input logic is_ref, input real t);
    if (!pfd_rst_n || trip) return;
    if (is_ref && !up) begin
      up = 1'b1; t_up = t;
      sched_limit(1'b1, t);
    end
    if (!is_ref && !dn) begin
      dn = 1'b1; t_dn = t;
      sched_limit(1'b0, t);
    end
    if (up && dn) begin
      obs_pfd_err = t_dn - t_up;                     // fb late: positive
      fork begin
        automatic int g = pfd_gen;
        #(pfd_rst_ps);
        if (g == pfd_gen) begin
          advance($realtime);
          up = 1'b0; dn = 1'b0;
          v2 -= 1e-15 * pfd_q0_fc / lpf_c2_f;       // net charge of a comparison (sunk)
          pfd_gen++;
        end
      end join_none
    end
  endtask

  // the limiter: a pulse still high when the limiter decides (the earlier of the trip flag's
  // time pfd_det and the pump's stop pfd_det + pfd_own; the two can come in either order: the
  // trip port may be a latch buffered after the pulse's kill) trips it: the trip flag rises
  // pfd_det after the pulse began, the pump stops pfd_det + pfd_own after it
  task automatic sched_limit(input logic is_up, input real t);
    fork begin
      automatic int g = pfd_gen;
      automatic logic u = is_up;
      automatic real t_dec = (pfd_own_ps < 0) ? pfd_det_ps + pfd_own_ps : pfd_det_ps;
      #(t_dec);
      if (g == pfd_gen && lim_en && ((u && up) || (!u && dn))) begin
        trip = 1'b1;
        obs_trips++;
        fork begin #(pfd_det_ps - t_dec); pfd_trip = 1'b1; end join_none
        #(pfd_det_ps + pfd_own_ps - t_dec);
        if (g == pfd_gen) begin
          advance($realtime);
          up = 1'b0; dn = 1'b0;
          pfd_gen++;
        end
      end
    end join_none
  endtask

  always @(negedge pfd_rst_n) begin
    advance($realtime);
    up = 1'b0; dn = 1'b0; trip = 1'b0; pfd_trip = 1'b0;
    pfd_gen++;
  end

  // ---- code and enable changes: bring the state up to the instant before they act ----
  always @(band)    begin advance($realtime); band_q = band; end
  always @(cp_en)   begin advance($realtime); cp_en_q = cp_en; end
  always @(pre)     begin advance($realtime); pre_q = pre; end
  always @(pre_sel) begin advance($realtime); pre_sel_q = pre_sel; end
  always @(icp)     begin advance($realtime); icp_q = icp; end
  always @(sel) t_sel_change = $realtime;

  // ---- kicks (R1, R14): kick_req[r] high holds auxiliary ring r+1 (its phases stand still);
  // its fall asks kicksync to release the ring at the chosen main-ring phase, and kick_ps later
  // the ring runs in its right mode (kick_fail plants a kick that leaves the mode as it was)
  logic [1:0] kick_hold;
  for (genvar r = 0; r < 2; r++) begin : g_kick
    always @(kick_req[r]) begin
      if (started && kick_req[r] === 1'b1) kick_hold[r] = 1'b1;
      else if (started && kick_req[r] === 1'b0 && kick_hold[r]) begin
        #(kick_ps);
        kick_hold[r] = 1'b0;
        if (!kick_fail[r]) ring_off[r + 1] = 0.0;
        place_ports();
      end
    end
  end

  // ---- port positions: k/24, the ring's offset from its right place, the planted skew ----
  function automatic void place_ports();
    for (int k = 0; k < 24; k++) pos[k] = wrap1(real'(k) / 24.0 + ring_off[k % 3] + skew[k]);
  endfunction

  // ============================================================================================
  // start

  task automatic start();
    real f, php, x;
    int n_b, n;
    started = 1'b1;
    t_last = $realtime;
    band_q = band; cp_en_q = cp_en; pre_q = pre; pre_sel_q = pre_sel; icp_q = icp;
    set_order(init_order);
    kick_hold = 2'b00;
    duty = (snap_duty > 0) ? snap_duty : phbuf_duty;
    v2 = init_vctrl; v1 = init_vctrl;
    f = ring_f(v2);
    for (int k = 0; k < 24; k++)                      // planted timing errors, seeded
      skew[k] = snap_spread_ps * (2.0 * uniform(seed, k) - 1.0) * f;
    place_ports();
    up = 0; dn = 0; trip = 0; pfd_trip = 0; pfd_gen++;
    mux_pos = (sel < 24) ? int'(sel) : 0;
    sel_a = mux_pos;
    mux_gen++;
    fc_cnt = 0; fcnt_q = 0; fb = 0; samp_q = 0; samp_q_pulsed = 0; snap = 0;
    n = div_ratio[ndiv];
    if (init_mode == 1) begin
      // balance: fb rises at refi, so the divider's load crossing of the multiplexed port comes
      // refbuf - phbuf - pmux - div after the reference pin's edge (plus the error)
      // (x from now: the start may come a little after t = 0)
      x = init_ref_t0 - t_last + refbuf_ps - phbuf_ps - pmux_ps[mux_pos] - div_ps - fb_extra_ps
          + init_phase;
      if (x <= 0) $fatal(1, "sucil_plant: init_ref_t0 too early for a balanced start");
      php = pos[mux_pos] - x * f;                    // ring phase now: a crossing x later
      cyc = longint'($floor(php));
      frac = php - $floor(php);
      n_b = int'($ceil(x * f - 1e-9)) - 1;           // crossings strictly between 0 and x
      div_cnt = (n_b % n) + 1;                       // so that the crossing at x loads
    end else begin
      cyc = longint'($floor(init_phase));
      frac = init_phase - $floor(init_phase);
      div_cnt = (init_divcount >= 1 && init_divcount <= n) ? init_divcount : 1;
    end
    next_crossing(cyc, frac, pos[mux_pos], mux_tc, mux_tf);
    next_crossing(cyc, frac, pos[0], fc_tc, fc_tf);
    obs_vctrl = v2; obs_f_ghz = 1e3 * f;
  endtask

  // a seeded number in [0, 1) for (seed, k): a 32-bit integer hash
  function automatic real uniform(input int s, input int k);
    int unsigned h;
    h = 32'h9E3779B9 ^ unsigned'(s) * 32'h85EBCA6B ^ unsigned'(k + 1) * 32'hC2B2AE35;
    h = (h ^ (h >> 16)) * 32'h7FEB352D;
    h = (h ^ (h >> 15)) * 32'h846CA68B;
    h = h ^ (h >> 16);
    return real'(h) / 4294967296.0;
  endfunction

  // the port maps (R1): 2nd harmonics of rings 1 and 2 at 120 and 240 degrees in some order,
  // each ring possibly inverted; or all three in phase
  function automatic void set_order(input logic [3:0] m);
    real r1, r2;
    if (m == 4'd8) begin
      r1 = 0.0; r2 = 0.0;
    end else begin
      r1 = m[2] ? 1.0 / 3.0 : 1.0 / 6.0;
      r2 = m[2] ? 1.0 / 6.0 : 1.0 / 3.0;
      if (m[0]) r1 += 0.5;
      if (m[1]) r2 += 0.5;
    end
    ring_off[0] = 0.0;
    ring_off[1] = r1 - 1.0 / 6.0;
    ring_off[2] = r2 - 1.0 / 3.0;
    place_ports();
  endfunction

  initial begin
    loaded = 0; started = 0; kick_hold = 2'b00;
    obs_pulses = 0; obs_sel_unsafe = 0; obs_mux_runts = 0; obs_trips = 0; obs_ref_tick = 0;
    clk_ref = 0; t_sel_change = -1e9; t_refi_last = -1e9; t_fb_last = -1e9;
    cyc = 0; frac = 0; v2 = 0; v1 = 0; pfd_gen = 0; mux_gen = 0;
    load();
  end

  always @(posedge init) start();

  // the step: every step_ps the state is brought up to now, so no edge is noticed later
  initial begin
    #0;
    forever begin
      #(step_ps);
      advance($realtime);
    end
  end

endmodule
