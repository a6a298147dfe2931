// euryldo: real-number model of the capacitor-less LDO for chip simulations.
// Three nodes are integrated on a fixed 0.1 ns step: the amplifier output on
// C_c, the pass gate and VOUT. Each node takes an exponential update towards
// its own conductance, so the stiff follower and gate poles stay stable at
// that step. The parameters come from block simulations at one corner
// (model/fit.py writes them as plusargs). The defaults are its fit at tt with
// the amplifier, buffer and FDA extracted.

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

  // FDA: each half's sense device is in weak inversion, so its current grows
  // exponentially with the lagged slope; the gate gets what exceeds the sink
  real fall_threshold = 1.371e+06;// lagged droop slope where the falling half starts (V/s)
  real fall_knee = 7.209e+05;   // slope for a factor e of sense current (V/s)
  real fall_scale = 5.717e-05;  // gate current at one knee above the threshold, less the sink (A)
  real fall_tau = 5.33e-08;     // lag of the sensed droop slope (s)
  real fall_max = 0.0006207;    // largest falling-half current into the gate (A)
  real rise_threshold = 2.599e-08;
  real rise_knee = 8.624e+05;
  real rise_scale = 2.245e-05;
  real rise_tau = 7.501e-08;
  real rise_max = 0.002236;
  real fall_share = 0.8993;     // falling-half current into the amplifier output per gate current
  real rise_share = 0.2636;     // the same for the rising half
  real out_knee = 0.1;          // amplifier output below which the falling half's share drops (V)

  // Divider, bleed and supply detection
  real fb_ratio = 0.428571;     // FB / VOUT
  real i_bleed = 1.704e-05;     // divider and bleed current from VOUT (A)
  real vin_on = 1.16;           // supply where the bias is half started (V)
  real c_load = 100e-12;        // load capacitance beside VOUT (F)

  real ut;                   // thermal voltage (V)
  real temp_c = 27.0;

  // Node voltages, sensed slopes and last derivatives
  real v_amp = 0.0, v_gate = 0.0, v_out = 0.0;
  real fall_sense = 0.0, rise_sense = 0.0;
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

  function automatic real array_current(input real vsg, input real vsd);
    real f, id;
    f = softplus((vsg - array_vth) / (2.0 * array_n * ut));
    id = array_ispec * f * f;
    return id * clamp(1.0 + array_lambda * (vsd - vsd_fit), 0.0, 2.0)
         * clamp(vsd / 0.05, 0.0, 1.0);
  endfunction

  function automatic real fda_current(input real sense, input real threshold, input real knee,
                                      input real scale, input real largest);
    real raw;
    raw = scale * ($exp(clamp((sense - threshold) / knee, -40.0, 40.0)) - 1.0);
    return (raw > 0.0) ? largest * $tanh(raw / largest) : 0.0;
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
    void'($value$plusargs("fall_scale=%f", fall_scale));
    void'($value$plusargs("fall_max=%f", fall_max));
    void'($value$plusargs("fall_tau=%f", fall_tau));
    void'($value$plusargs("rise_threshold=%f", rise_threshold));
    void'($value$plusargs("rise_knee=%f", rise_knee));
    void'($value$plusargs("rise_scale=%f", rise_scale));
    void'($value$plusargs("rise_max=%f", rise_max));
    void'($value$plusargs("rise_tau=%f", rise_tau));
    void'($value$plusargs("fall_share=%f", fall_share));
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
    real dt, enable, tail, gm, i_max, i_amp, i_buf, i_fall, i_rise;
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

    // FDA halves on the lagged slope
    fall_sense += (-slope - fall_sense) * (1.0 - $exp(-dt / fall_tau));
    rise_sense += (slope - rise_sense) * (1.0 - $exp(-dt / rise_tau));
    i_fall = enable * fda_current(fall_sense, fall_threshold, fall_knee, fall_scale, fall_max);
    i_rise = enable * fda_current(rise_sense, rise_threshold, rise_knee, rise_scale, rise_max);

    // currents into the three nodes
    i_a = i_amp + rise_share * i_rise - fall_share * clamp(v_amp / out_knee, 0.0, 1.0) * i_fall;
    i_g = i_buf + i_rise - i_fall;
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
