// euryldo: real-number model of the capacitor-less LDO for chip simulations.
// Three nodes are integrated on a fixed 0.1 ns step: the amplifier output on
// C_c, the pass gate and VOUT. Each node takes an exponential update towards
// its own conductance, so the stiff follower and gate poles stay stable at
// that step. The parameters come from block simulations at one corner
// (model/fit.py writes them as plusargs). The defaults are its fit at tt, with
// the amplifier and buffer extracted and the FDA from its schematic.

`timescale 1ns / 1ps

module euryldo #(
  parameter real STEP_NS = 0.1
) (
  input  real vin,    // supply (V)
  input  real vref,   // reference (V)
  input  real iload,  // load current drawn from VOUT (A)
  output real vout    // regulated output (V)
);

  // Amplifier: Gm against tail current, tanh slew limit, output conductance
  real gm_k = 18.14;            // Gm per tail current in weak inversion (S/A)
  real gm_ispec = 7.502e-05;    // tail current where Gm leaves weak inversion (A)
  real tail_rest = 1.179e-06;   // tail current from the bias alone (A)
  real sense_ratio = 0.0008648; // sense device current per array current
  real slew_k = 1.82;           // largest output current per tail current
  real go_k = 0.1665;           // output conductance per tail current (S/A)
  real out_rest = 0.7;          // output level where the output conductance is zero (V)
  real c_out = 4.149e-14;       // amplifier output to ground, mostly the follower input (F)
  real c_c = 1.229e-11;         // compensation, amplifier output to VOUT (F)

  // Follower: level shift, gate-node resistance, pull-up and pull-down limits
  real shift = 0.1168;          // gate above the follower input (V)
  real r_gate = 7739.0;         // gate-node resistance (ohm)
  real i_pullup = 5.781e-06;    // largest current the follower sources into the gate (A)
  real i_pulldown = 0.01426;    // largest current its shunt sinks (A)

  // Pass array: EKV current against Vsg, with a drain term
  real array_ispec = 0.01286;   // specific current (A)
  real array_vth = 0.8559;      // threshold (V)
  real array_n = 2.105;         // slope factor
  real array_lambda = 0.7633;   // relative current per volt of Vsd about vsd_fit (1/V)
  real vsd_fit = 0.4;           // Vsd at which the array was fitted (V)
  real c_gate = 5.122e-12;      // gate to VIN and ground (F)
  real c_m = 3.462e-12;         // gate to VOUT (F)

  // FDA falling half. The slow sense is the SP drop under C1, which Rb
  // relaxes towards B while B itself sags and recovers through its replica.
  // Mo on that drop pulls N1 up against Mk, which the fast sense (FD) turns
  // off, and Msub. N1 integrates the difference, and the sinks pass what the
  // clamp (Mc) allows at the gate's level, scaled by N1.
  real fall_threshold = 0.03382;  // SP drop where Mo matches the pull-down at rest (V)
  real fall_knee = 0.05084;       // SP drop for a factor e of Mo current (V)
  real kill_knee = 0.008567;      // FD drop for a factor e less Mk current (V)
  real fall_fill = 2.793e-08;     // N1 fill time at a pull-up excess of one rest pull-down (s)
  real sp_tau = 57e-9;            // Rb C1, set from the schematic (s)
  real sag_tau = 113e-9;          // Rb Cb, set from the schematic (s)
  real sag_recover = 69e-9;       // Cb against the replica's 1/gm at 2 uA, set from the schematic (s)
  real kill_tau = 7e-9;           // Rf Cf, set from the schematic (s)
  real sub_share = 0.1818;        // Msub's part of the pull-down at rest, set from the schematic (4 of 22 uA)
  real clamp_vsg = 0.8846;        // Vsg at the threshold of the clamp's EKV law (V)
  real clamp_ispec = 1.705e-05;   // its specific current (A)
  real clamp_n = 1.478;           // its slope factor
  real clamp_follow = 0.5548;     // share of a fast gate swing that Mc's gate (VC) follows
  real clamp_tau = 5.313e-09;     // time VC takes to settle back (s)
  real fall_out = 5.036e-05;      // OUT sink with N1 high (A)
  real out_knee = 0.6197;         // OUT level below which that sink falls linearly (V)

  // FDA rising half, and the hold-offs between the halves
  real rise_threshold = 4.332e-08;
  real rise_knee = 6.912e+05;
  real rise_scale = 1.246e-05;
  real rise_tau = 8.076e-08;
  real rise_max = 0.002218;
  real rise_share = 0.1668;       // rising-half current into the amplifier output per gate current
  real rise_hold = 1.443e-07;     // rising half held off after the falling half fired (s)
  real fall_hold = 5.17e-08;      // falling half held off after the rising half fired (s)

  // Late hold-off: a falling event that is not followed by another within
  // late_start holds the falling half off for late_hold
  real late_start = 9.7e-08;      // quiet time after a falling event before the hold starts, set from the schematic (s)
  real late_hold = 3.88e-07;      // length of the hold, set from the schematic (s)

  // Divider, bleed and supply detection
  real fb_ratio = 0.428571;     // FB / VOUT
  real i_bleed = 1.704e-05;     // divider and bleed current from VOUT (A)
  real vin_on = 1.16;           // supply where the bias is half started (V)
  real c_load = 100e-12;        // load capacitance beside VOUT (F)

  localparam real FIRED = 0.1;   // share of its full drive at which a half counts as fired

  real ut;                   // thermal voltage (V)
  real temp_c = 27.0;

  // Node voltages, sensed slopes and last derivatives
  real v_amp = 0.0, v_gate = 0.0, v_out = 0.0;
  real sp_drop = 0.0, b_drop = 0.0, fd_drop = 0.0, n1 = 0.0, vc_shift = 0.0, rise_sense = 0.0;
  real gate_before = 0.0;
  real fall_wait = 0.0, rise_wait = 0.0;
  real fall_quiet = 1.0;        // time since the falling half last fired (s)
  real slope = 0.0;

  // Inverse capacitance matrix of the three nodes
  real inv_aa, inv_ag, inv_ao, inv_gg, inv_go, inv_oo;

  assign vout = v_out;

  function automatic real clamp(input real x, input real lo, input real hi);
    return (x < lo) ? lo : ((x > hi) ? hi : x);
  endfunction

  // Exponential step of a node with derivative d and self-decay rate k
  function automatic real advance(input real d, input real k, input real dt);
    if (k * dt < 1e-6)
      return d * dt;
    return d * (1.0 - $exp(-k * dt)) / k;
  endfunction

  function automatic real softplus(input real x);
    if (x > 40.0)
      return x;
    return $ln(1.0 + $exp(x));
  endfunction

  function automatic real ekv(input real v, input real ispec, input real vth, input real n);
    real f;
    f = softplus((v - vth) / (2.0 * n * ut));
    return ispec * f * f;
  endfunction

  function automatic real array_current(input real vsg, input real vsd);
    return ekv(vsg, array_ispec, array_vth, array_n) * clamp(1.0 + array_lambda * (vsd - vsd_fit), 0.0, 2.0)
         * clamp(vsd / 0.05, 0.0, 1.0);
  endfunction

  function automatic real fda_current(input real sense, input real threshold, input real knee,
                                      input real scale, input real largest);
    real raw;
    raw = scale * ($exp(clamp((sense - threshold) / knee, -40.0, 40.0)) - 1.0);
    return (raw > 0.0) ? largest * $tanh(raw / largest) : 0.0;
  endfunction

  // Pull-up of Mo less the pull-down of Mk and Msub, in units of the pull-down at rest.
  // Mo's share is capped where it leaves weak inversion.
  function automatic real n1_excess(input real sp, input real fd);
    real pull_up, pull_down;
    pull_up = $exp(clamp((sp - fall_threshold) / fall_knee, -40.0, $ln(50.0)));
    pull_down = sub_share + (1.0 - sub_share) * $exp(clamp(-fd / kill_knee, -40.0, 40.0));
    return pull_up - pull_down;
  endfunction

  function automatic real amp_gm(input real tail);
    return gm_k * tail * 2.0 / (1.0 + $sqrt(1.0 + 4.0 * tail / gm_ispec));
  endfunction

  task automatic read_plusargs();
    void'($value$plusargs("gm_k=%f", gm_k));
    void'($value$plusargs("gm_ispec=%f", gm_ispec));
    void'($value$plusargs("tail_rest=%f", tail_rest));
    void'($value$plusargs("sense_ratio=%f", sense_ratio));
    void'($value$plusargs("slew_k=%f", slew_k));
    void'($value$plusargs("go_k=%f", go_k));
    void'($value$plusargs("out_rest=%f", out_rest));
    void'($value$plusargs("c_out=%f", c_out));
    void'($value$plusargs("c_c=%f", c_c));
    void'($value$plusargs("shift=%f", shift));
    void'($value$plusargs("r_gate=%f", r_gate));
    void'($value$plusargs("i_pullup=%f", i_pullup));
    void'($value$plusargs("i_pulldown=%f", i_pulldown));
    void'($value$plusargs("array_ispec=%f", array_ispec));
    void'($value$plusargs("array_vth=%f", array_vth));
    void'($value$plusargs("array_n=%f", array_n));
    void'($value$plusargs("array_lambda=%f", array_lambda));
    void'($value$plusargs("vsd_fit=%f", vsd_fit));
    void'($value$plusargs("c_gate=%f", c_gate));
    void'($value$plusargs("c_m=%f", c_m));
    void'($value$plusargs("fall_threshold=%f", fall_threshold));
    void'($value$plusargs("fall_knee=%f", fall_knee));
    void'($value$plusargs("fall_fill=%f", fall_fill));
    void'($value$plusargs("sp_tau=%f", sp_tau));
    void'($value$plusargs("sag_tau=%f", sag_tau));
    void'($value$plusargs("sag_recover=%f", sag_recover));
    void'($value$plusargs("kill_knee=%f", kill_knee));
    void'($value$plusargs("kill_tau=%f", kill_tau));
    void'($value$plusargs("sub_share=%f", sub_share));
    void'($value$plusargs("clamp_vsg=%f", clamp_vsg));
    void'($value$plusargs("clamp_ispec=%f", clamp_ispec));
    void'($value$plusargs("clamp_n=%f", clamp_n));
    void'($value$plusargs("clamp_follow=%f", clamp_follow));
    void'($value$plusargs("clamp_tau=%f", clamp_tau));
    void'($value$plusargs("fall_out=%f", fall_out));
    void'($value$plusargs("rise_hold=%f", rise_hold));
    void'($value$plusargs("fall_hold=%f", fall_hold));
    void'($value$plusargs("late_start=%f", late_start));
    void'($value$plusargs("late_hold=%f", late_hold));
    void'($value$plusargs("rise_threshold=%f", rise_threshold));
    void'($value$plusargs("rise_knee=%f", rise_knee));
    void'($value$plusargs("rise_scale=%f", rise_scale));
    void'($value$plusargs("rise_max=%f", rise_max));
    void'($value$plusargs("rise_tau=%f", rise_tau));
    void'($value$plusargs("rise_share=%f", rise_share));
    void'($value$plusargs("out_knee=%f", out_knee));
    void'($value$plusargs("fb_ratio=%f", fb_ratio));
    void'($value$plusargs("i_bleed=%f", i_bleed));
    void'($value$plusargs("vin_on=%f", vin_on));
    void'($value$plusargs("c_load=%f", c_load));
    void'($value$plusargs("temp_c=%f", temp_c));
  endtask

  // 3 x 3 capacitance matrix, inverted once
  task automatic invert_capacitance();
    real caa, cgg, coo, det;
    caa = c_out + c_c;
    cgg = c_gate + c_m;
    coo = c_load + c_c + c_m;
    det = caa * cgg * coo - caa * c_m * c_m - cgg * c_c * c_c;
    inv_aa = (cgg * coo - c_m * c_m) / det;
    inv_ag = (c_c * c_m) / det;
    inv_ao = (cgg * c_c) / det;
    inv_gg = (caa * coo - c_c * c_c) / det;
    inv_go = (caa * c_m) / det;
    inv_oo = (caa * cgg) / det;
  endtask

  initial begin
    read_plusargs();
    ut = 8.617333e-5 * (temp_c + 273.15);
    invert_capacitance();
  end

  always #(STEP_NS) begin : integrate
    real dt, enable, tail, gm, i_max, i_amp, i_buf, fall_on, i_rise, i_sink;
    real i_array, vsg, vsd, g_amp, g_gate, g_out, i_follow;
    real i_a, i_g, i_o, d_a, d_g, d_o, v_before;

    dt = STEP_NS * 1e-9;
    enable = clamp((vin - vin_on) / 0.1 + 0.5, 0.0, 1.0);

    // pass array and its sense share of the tail
    vsg = vin - v_gate;
    vsd = vin - v_out;
    i_array = array_current(vsg, vsd);
    tail = enable * (tail_rest + sense_ratio * i_array);

    // amplifier, non-inverting from FB to its output
    gm = amp_gm(tail);
    i_max = slew_k * tail + 1e-15;
    i_amp = i_max * $tanh(gm * (fb_ratio * v_out - vref) / i_max)
          - go_k * tail * (v_amp - out_rest);
    g_amp = go_k * tail;

    // follower, sourcing at most its pull-up current
    i_follow = clamp((v_amp + shift - v_gate) / r_gate, -i_pulldown, i_pullup);
    i_buf = enable * i_follow;
    g_gate = (i_follow > -i_pulldown && i_follow < i_pullup) ? enable / r_gate : 0.0;

    // FDA senses, as drops below their rest levels
    sp_drop += (-slope - (sp_drop - b_drop) / sp_tau) * dt;
    b_drop += ((sp_drop - b_drop) / sag_tau - b_drop / sag_recover) * dt;
    fd_drop += (-slope * kill_tau - fd_drop) * (1.0 - $exp(-dt / kill_tau));
    rise_sense += (slope - rise_sense) * (1.0 - $exp(-dt / rise_tau));

    // falling half: N1 charged by Mo against Mk and Msub, held low by the
    // hold-offs, the late one from late_start to late_hold after its last event
    n1 = (fall_wait > 0.0 || (fall_quiet >= late_start && fall_quiet < late_start + late_hold)) ? 0.0
       : clamp(n1 + n1_excess(sp_drop, fd_drop) * dt / fall_fill, 0.0, 1.0);
    fall_on = enable * n1;
    vc_shift = (vc_shift + clamp_follow * (v_gate - gate_before)) * $exp(-dt / clamp_tau);
    gate_before = v_gate;
    i_sink = fall_on * ekv(v_gate - vc_shift - (vin - clamp_vsg), clamp_ispec, 0.0, clamp_n);

    // rising half
    i_rise = 0.0;
    if (rise_wait <= 0.0)
      i_rise = enable * fda_current(rise_sense, rise_threshold, rise_knee, rise_scale, rise_max);

    // hold-offs, restarted while the other half is on
    fall_wait = (i_rise > FIRED * rise_max) ? fall_hold : ((fall_wait > dt) ? fall_wait - dt : 0.0);
    rise_wait = (fall_on > FIRED) ? rise_hold : ((rise_wait > dt) ? rise_wait - dt : 0.0);
    fall_quiet = (fall_on > FIRED) ? 0.0 : fall_quiet + dt;

    // currents into the three nodes
    i_a = i_amp + rise_share * i_rise - fall_out * fall_on * clamp(v_amp / out_knee, 0.0, 1.0);
    i_g = i_buf + i_rise - i_sink;
    i_o = i_array - iload - enable * i_bleed * clamp(v_out / 0.2, 0.0, 1.0);
    g_out = array_lambda * i_array;

    d_a = inv_aa * i_a + inv_ag * i_g + inv_ao * i_o;
    d_g = inv_ag * i_a + inv_gg * i_g + inv_go * i_o;
    d_o = inv_ao * i_a + inv_go * i_g + inv_oo * i_o;

    v_before = v_out;
    v_amp = clamp(v_amp + advance(d_a, g_amp * inv_aa, dt), 0.0, vin);
    v_gate = clamp(v_gate + advance(d_g, g_gate * inv_gg, dt), 0.0, vin);
    v_out = clamp(v_out + advance(d_o, g_out * inv_oo, dt), 0.0, vin);
    slope = (v_out - v_before) / dt;
  end

endmodule
