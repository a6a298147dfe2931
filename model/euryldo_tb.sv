// Self-checking testbench of the real-number model, and its long records (+record=NAME)

`timescale 1ns / 1ps

module euryldo_tb;
  localparam real TARGET = 1.4;
  localparam real REFERENCE = 0.6;
  localparam real NOMINAL_VIN = 1.8;
  localparam real FULL_LOAD = 0.02;
  localparam int DEPTH = 65536;

  real nan = $bitstoreal(64'h7ff8_0000_0000_0000);
  real inf = $bitstoreal(64'h7ff0_0000_0000_0000);

  real vin = 0.0, vref = REFERENCE, iload = 0.0, vout;
  bit track_ref = 0;

  euryldo dut (.vin(vin), .vref(vref), .iload(iload), .vout(vout));

  // Samples of the open window, one a nanosecond
  real wave [0:DEPTH-1];
  int length = 0;
  int samples = 0, bad_samples = 0;

  // Running figures of the records
  bit watching = 0, settled = 0, fitting = 0;
  real low, high, settled_error;
  real fit_n, fit_x, fit_y, fit_xx, fit_xy;
  bit [31:0] xorshift = 32'h2545_f491;

  int failures = 0;
  int cases = 0, case_failures = 0;
  string record = "";

  // ---- measurements ---------------------------------------------------------

  function automatic real absolute(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // A NaN is found from its bits, because Verilator folds x != x to false
  function automatic bit is_nan(input real x);
    bit [63:0] bits;
    bits = $realtobits(x);
    return &bits[62:52] && |bits[51:0];
  endfunction

  function automatic bit finite(input real x);
    return !is_nan(x) && absolute(x) < 1e3;
  endfunction

  function automatic bit between(input real x, input real lo, input real hi);
    return x >= lo && x <= hi;
  endfunction

  function automatic real lower(input real a, input real b);
    if (is_nan(a) || is_nan(b))
      return nan;
    return (b < a) ? b : a;
  endfunction

  function automatic real higher(input real a, input real b);
    if (is_nan(a) || is_nan(b))
      return nan;
    return (b > a) ? b : a;
  endfunction

  // A window range is used only if it lies in the buffer and every sample is finite
  function automatic bit usable(input int first, input int last);
    if (first < 0 || last < first || last >= length || last >= DEPTH)
      return 0;
    for (int i = first; i <= last; i++)
      if (!finite(wave[i]))
        return 0;
    return 1;
  endfunction

  function automatic real mean(input int first, input int last);
    real sum = 0.0;
    if (!usable(first, last))
      return nan;
    for (int i = first; i <= last; i++)
      sum += wave[i];
    return sum / (last - first + 1);
  endfunction

  function automatic real lowest(input int first, input int last);
    real v = inf;
    if (!usable(first, last))
      return nan;
    for (int i = first; i <= last; i++)
      v = lower(v, wave[i]);
    return v;
  endfunction

  function automatic real highest(input int first, input int last);
    real v = -inf;
    if (!usable(first, last))
      return nan;
    for (int i = first; i <= last; i++)
      v = higher(v, wave[i]);
    return v;
  endfunction

  function automatic real drop(input int first, input int last, input real baseline);
    return baseline - lowest(first, last);
  endfunction

  function automatic real rise(input int first, input int last, input real baseline);
    return highest(first, last) - baseline;
  endfunction

  // Time of the last sample outside level +- band, from the window start (ns).
  // A window that ends outside the band has not settled, so it gives inf.
  function automatic real settle_ns(input int last, input real level, input real band);
    int outside = -1;
    if (!usable(0, last) || !finite(level))
      return nan;
    for (int i = 0; i <= last; i++)
      if (absolute(wave[i] - level) > band)
        outside = i;
    if (outside == last)
      return inf;
    return outside + 1;
  endfunction

  // Least-squares slope from running sums
  function automatic real slope(input real n, input real sx, input real sy,
                                input real sxx, input real sxy);
    real spread;
    spread = n * sxx - sx * sx;
    if (n < 2.0 || !(spread > 0.0))
      return nan;
    return (n * sxy - sx * sy) / spread;
  endfunction

  // ---- tests of the measurements --------------------------------------------

  task automatic expect_value(input string name, input real got, input real want,
                              input real tolerance);
    bit good;
    cases++;
    if (is_nan(want))
      good = is_nan(got);
    else if (want == inf || want == -inf)
      good = got == want;
    else
      good = absolute(got - want) <= tolerance;
    if (!good) begin
      case_failures++;
      $display("measure %s: got %g, want %g", name, got, want);
    end
  endtask

  task automatic fill(input int count, input real level);
    length = count;
    for (int i = 0; i < count; i++)
      wave[i] = level;
  endtask

  task automatic test_measurements();
    real n, sx, sy, sxx, sxy, x;

    // mean
    length = 4;
    for (int i = 0; i < 4; i++)
      wave[i] = i + 1.0;
    expect_value("mean", mean(0, 3), 2.5, 1e-12);
    expect_value("mean of a part", mean(2, 3), 3.5, 1e-12);

    // worst dip and peak, in both orders
    fill(100, TARGET);
    wave[20] = 1.37;
    wave[60] = 1.35;
    wave[40] = 1.42;
    wave[80] = 1.44;
    expect_value("lowest, deeper last", lowest(0, 99), 1.35, 1e-12);
    expect_value("highest, taller last", highest(0, 99), 1.44, 1e-12);
    expect_value("drop", drop(0, 99, TARGET), 0.05, 1e-12);
    expect_value("rise", rise(0, 99, TARGET), 0.04, 1e-12);
    wave[20] = 1.35;
    wave[60] = 1.37;
    wave[40] = 1.44;
    wave[80] = 1.42;
    expect_value("lowest, deeper first", lowest(0, 99), 1.35, 1e-12);
    expect_value("highest, taller first", highest(0, 99), 1.44, 1e-12);
    expect_value("lower", lower(1.0, 2.0), 1.0, 0.0);
    expect_value("lower, swapped", lower(2.0, 1.0), 1.0, 0.0);
    expect_value("higher", higher(1.0, 2.0), 2.0, 0.0);
    expect_value("higher, swapped", higher(2.0, 1.0), 2.0, 0.0);

    // settling of 100 mV decaying with 200 ns, from above and below: 200 ln(0.1 / 0.014)
    fill(2000, 0.0);
    for (int i = 0; i < 2000; i++)
      wave[i] = TARGET + 0.1 * $exp(-(i + 1) / 200.0);
    expect_value("settle from above", settle_ns(1999, TARGET, 0.014), 393.0, 0.0);
    for (int i = 0; i < 2000; i++)
      wave[i] = TARGET - 0.1 * $exp(-(i + 1) / 200.0);
    expect_value("settle from below", settle_ns(1999, TARGET, 0.014), 393.0, 0.0);
    wave[1499] = TARGET + 0.02;
    expect_value("settle after a late bump", settle_ns(1999, TARGET, 0.014), 1500.0, 0.0);
    wave[1999] = TARGET + 0.02;
    expect_value("never settled", settle_ns(1999, TARGET, 0.014), inf, 0.0);

    // line slope of 2 mV/V with an offset, and of -3 mV/V
    n = 0.0; sx = 0.0; sy = 0.0; sxx = 0.0; sxy = 0.0;
    for (int i = 0; i <= 25; i++) begin
      x = -0.1 + 0.01 * i;
      n += 1.0; sx += x; sy += 0.002 * x + 0.001; sxx += x * x; sxy += x * (0.002 * x + 0.001);
    end
    expect_value("slope", slope(n, sx, sy, sxx, sxy), 0.002, 1e-12);
    expect_value("slope, falling", slope(n, sx, -1.5 * sy + 0.0015 * n, sxx, -1.5 * sxy + 0.0015 * sx),
                 -0.003, 1e-12);

    // missing or garbled input
    fill(100, TARGET);
    expect_value("empty range", mean(5, 4), nan, 0.0);
    expect_value("range past the samples", mean(0, 100), nan, 0.0);
    expect_value("range ahead of the samples", lowest(-1, 10), nan, 0.0);
    wave[10] = nan;
    expect_value("NaN sample, mean", mean(0, 99), nan, 0.0);
    expect_value("NaN sample, lowest", lowest(0, 99), nan, 0.0);
    expect_value("NaN sample, settling", settle_ns(99, TARGET, 0.014), nan, 0.0);
    wave[10] = 1e4;
    expect_value("runaway sample, highest", highest(0, 99), nan, 0.0);
    expect_value("NaN operand, lower", lower(nan, 1.0), nan, 0.0);
    expect_value("NaN operand, higher", higher(1.0, nan), nan, 0.0);
    expect_value("finite NaN", finite(nan), 0.0, 0.0);
    expect_value("finite runaway", finite(-2e3), 0.0, 0.0);
    expect_value("finite level", finite(TARGET), 1.0, 0.0);
    expect_value("slope of one point", slope(1.0, 0.1, 0.1, 0.01, 0.01), nan, 0.0);
    expect_value("slope at one supply", slope(3.0, 0.3, 0.1, 0.03, 0.01), nan, 0.0);

    length = 0;
  endtask

  // ---- stimulus -------------------------------------------------------------

  // The bench runs 50 ps off the model's 100 ps grid, so neither simulator
  // can order a stimulus change or a sample against a model step.
  task automatic step();
    #1;
    samples++;
    if (!finite(vout))
      bad_samples++;
    if (length < DEPTH)
      wave[length] = vout;
    length++;
    if (watching) begin
      low = lower(low, vout);
      high = higher(high, vout);
    end
    if (settled)
      settled_error = higher(settled_error, absolute(vout - TARGET));
    if (fitting) begin
      fit_n += 1.0;
      fit_x += vin - NOMINAL_VIN;
      fit_y += vout - TARGET;
      fit_xx += (vin - NOMINAL_VIN) * (vin - NOMINAL_VIN);
      fit_xy += (vin - NOMINAL_VIN) * (vout - TARGET);
    end
  endtask

  task automatic hold(input int span_ns);
    repeat (span_ns) step();
  endtask

  task automatic ramp(input real supply, input real load, input int edge_ns);
    real supply_from, load_from;
    supply_from = vin;
    load_from = iload;
    for (int k = 1; k <= edge_ns; k++) begin
      step();
      vin = supply_from + (supply - supply_from) * k / edge_ns;
      iload = load_from + (load - load_from) * k / edge_ns;
      if (track_ref)
        vref = REFERENCE * (vin / NOMINAL_VIN);
    end
  endtask

  task automatic open_window();
    length = 0;
  endtask

  // Start-up at no load, 10 us supply ramp
  task automatic power_up(input int span_ns, output real start_ns, output real level);
    open_window();
    ramp(NOMINAL_VIN, 0.0, 10_000);
    hold(span_ns - 10_000);
    start_ns = settle_ns(length - 1, TARGET, 0.042);
    level = mean(length - 2000, length - 1);
  endtask

  // Load edge in 500 ns, then 10 us at the new load
  task automatic load_edge(input real load, output real settle, output real level,
                           output real bottom, output real top);
    open_window();
    ramp(vin, load, 500);
    hold(10_000);
    level = mean(length - 2000, length - 1);
    settle = settle_ns(length - 1, level, 0.014);
    bottom = lowest(0, length - 1);
    top = highest(0, length - 1);
  endtask

  task automatic random_fraction(output real fraction);
    xorshift ^= xorshift << 13;
    xorshift ^= xorshift >> 17;
    xorshift ^= xorshift << 5;
    fraction = xorshift[31:8] / 16777216.0;
  endtask

  // ---- reporting ------------------------------------------------------------

  task automatic judge(input string name, input bit pass, input string figure);
    $display("check %s: %s (%s)", name, pass ? "pass" : "FAIL", figure);
    if (!pass)
      failures++;
  endtask

  task automatic report(input string name, input real value);
    $display("%s = %.2f", name, value);
    if (!finite(value))
      failures++;
  endtask

  task automatic report_volts(input string name, input real value);
    $display("%s = %.4f", name, value);
    if (!finite(value))
      failures++;
  endtask

  task automatic report_level(input string name, input real level);
    judge(name, between(level, 1.358, 1.442), $sformatf("%.4f V", level));
  endtask

  // ---- self-checking sequence -----------------------------------------------

  task automatic check_sequence();
    real start_ns, level, baseline, settle, bottom, top;

    power_up(55_000, start_ns, level);
    judge("startup_fixed_ref", start_ns <= 50_000, $sformatf("%.2f us", start_ns * 1e-3));
    report_level("level_0ma_fixed_ref", level);

    // power down, then start again with VREF following VIN
    track_ref = 1;
    ramp(0.0, 0.0, 1000);
    hold(9000);
    power_up(55_000, start_ns, level);
    track_ref = 0;
    vref = REFERENCE;
    judge("startup_tracking_ref", start_ns <= 50_000, $sformatf("%.2f us", start_ns * 1e-3));
    report_level("level_0ma_tracking_ref", level);

    // load step and release
    baseline = level;
    load_edge(FULL_LOAD, settle, level, bottom, top);
    judge("settle_load_step", settle <= 2000, $sformatf("%.3f us", settle * 1e-3));
    report_level("level_20ma", level);
    report("undershoot_mv", (baseline - bottom) * 1e3);
    baseline = level;
    // The settling limit covers the step alone, so the release's is printed.
    load_edge(0.0, settle, level, bottom, top);
    report("release_settle_us", settle * 1e-3);
    report_level("level_0ma", level);
    report("overshoot_mv", (top - baseline) * 1e3);

    // line steps at full load
    load_edge(FULL_LOAD, settle, level, bottom, top);
    line_edge(1.95, "1v80_to_1v95", "20ma_1v95", level);
    line_edge(1.7, "1v95_to_1v70", "20ma_1v70", level);
    line_edge(1.8, "1v70_to_1v80", "20ma_1v80", level);

    // light loads, where a falling event overshoots the array
    ramp(vin, 0.0, 500);
    hold(20_000);
    light_edge(0.0002, "light_0p2ma");
    light_edge(0.0005, "light_0p5ma");
  endtask

  // Load edge from no load in 500 ns, 55 us at the load, then back to no
  // load. The last 5 us must lie in the window of the main function.
  task automatic light_edge(input real load, input string name);
    real error;
    open_window();
    ramp(vin, load, 500);
    hold(55_000);
    error = higher(highest(length - 5000, length - 1) - TARGET, TARGET - lowest(length - 5000, length - 1));
    judge(name, error <= 0.042, $sformatf("%.1f mV", error * 1e3));
    ramp(vin, 0.0, 500);
    hold(20_000);
  endtask

  // Supply edge in 1 us, then 19 us at the new supply. The peak is signed,
  // taken on the side the supply moved to.
  task automatic line_edge(input real supply, input string step_name, input string level_name,
                           inout real level);
    real supply_from, peak;
    supply_from = vin;
    open_window();
    ramp(supply, iload, 1000);
    hold(19_000);
    if (supply > supply_from)
      peak = rise(0, length - 1, level);
    else
      peak = -drop(0, length - 1, level);
    report({"line_", step_name, "_peak_mv"}, peak * 1e3);
    level = mean(length - 2000, length - 1);
    report_level({"level_", level_name}, level);
  endtask

  // ---- records --------------------------------------------------------------

  // 2 ms of random loads, each reached in 50 ns to 2 us and held 0.5 to 10 us.
  // Samples count as settled from 2 us after the end of an edge.
  task automatic load_pattern();
    real start_ns, level, load, fraction;
    int edge_ns, hold_ns, settling_ns, elapsed = 0, steps = 0;

    power_up(40_000, start_ns, level);
    low = inf;
    high = -inf;
    settled_error = -inf;
    watching = 1;
    while (elapsed < 2_000_000) begin
      random_fraction(fraction);
      load = FULL_LOAD * fraction;
      random_fraction(fraction);
      edge_ns = 50 + $rtoi(fraction * 1951.0);
      random_fraction(fraction);
      hold_ns = 500 + $rtoi(fraction * 9501.0);
      ramp(vin, load, edge_ns);
      elapsed += edge_ns;
      if (hold_ns > 2_000_000 - elapsed)
        hold_ns = (elapsed < 2_000_000) ? 2_000_000 - elapsed : 0;
      settling_ns = (hold_ns < 2000) ? hold_ns : 2000;
      hold(settling_ns);
      settled = 1;
      hold(hold_ns - settling_ns);
      settled = 0;
      elapsed += hold_ns;
      steps++;
    end
    watching = 0;
    $display("load_steps = %0d", steps);
    report("undershoot_mv", (TARGET - low) * 1e3);
    report("overshoot_mv", (high - TARGET) * 1e3);
    report("settled_error_mv", settled_error * 1e3);
  endtask

  // VIN from 1.7 to 1.95 V and back in 1 ms, at no load and at full load.
  // The loop holds VOUT slightly off while VIN moves, with opposite signs
  // on the two legs, so each leg is fitted on its own and the slopes averaged.
  // The first 50 us of a leg are left out of its fit, because VOUT is still
  // moving from one offset to the other there.
  task automatic line_sweep();
    real start_ns, level;
    power_up(30_000, start_ns, level);
    ramp(1.7, 0.0, 10_000);
    hold(30_000);
    sweep("0ma");
    ramp(1.7, FULL_LOAD, 500);
    hold(30_000);
    sweep("20ma");
  endtask

  task automatic sweep(input string name);
    real rising, falling;
    low = inf;
    high = -inf;
    watching = 1;
    fit_leg(1.95, rising);
    fit_leg(1.7, falling);
    watching = 0;
    report({"line_regulation_", name, "_mv_per_v"}, (rising + falling) / 2.0 * 1e3);
    report_volts({"vout_lowest_", name, "_v"}, low);
    report_volts({"vout_highest_", name, "_v"}, high);
  endtask

  task automatic fit_leg(input real supply, output real gain);
    fit_n = 0.0; fit_x = 0.0; fit_y = 0.0; fit_xx = 0.0; fit_xy = 0.0;
    ramp(vin + 0.1 * (supply - vin), iload, 50_000);
    fitting = 1;
    ramp(supply, iload, 450_000);
    fitting = 0;
    gain = slope(fit_n, fit_x, fit_y, fit_xx, fit_xy);
  endtask

  // Load step and release at the +c_load the model was given
  task automatic load_cap();
    real start_ns, level, baseline, settle, bottom, top;
    int picofarads;
    picofarads = $rtoi(dut.c_load * 1e12 + 0.5);
    power_up(30_000, start_ns, level);
    baseline = level;
    load_edge(FULL_LOAD, settle, level, bottom, top);
    report($sformatf("undershoot_%0dpf_mv", picofarads), (baseline - bottom) * 1e3);
    baseline = level;
    load_edge(0.0, settle, level, bottom, top);
    report($sformatf("overshoot_%0dpf_mv", picofarads), (top - baseline) * 1e3);
  endtask

  initial begin
    void'($value$plusargs("record=%s", record));
    test_measurements();
    judge("measures", case_failures == 0 && cases > 0,
          $sformatf("%0d cases, %0d wrong", cases, case_failures));
    #0.05;
    // Icarus cannot take a string as a case expression
    if (record == "")
      check_sequence();
    else if (record == "load_pattern")
      load_pattern();
    else if (record == "line_sweep")
      line_sweep();
    else if (record == "load_cap")
      load_cap();
    else
      $fatal(1, "unknown record %s", record);
    judge("finite", bad_samples == 0 && samples > 0,
          $sformatf("%0d of %0d samples bad", bad_samples, samples));
    if (failures > 0)
      $fatal(1, "%0d checks failed", failures);
    $display("PASS");
    $finish;
  end
endmodule
