// Load step on the model: supply ramp, then 0 to +load in 500 ns at +step_us
// and back 10 us later. Writes time (s) and VOUT (V) every nanosecond to
// +trace=FILE.

`timescale 1ns / 1ps

module step_tb;
  real vin, vref, iload, vout;
  real vdd = 1.8, load = 0.02, step_us = 20.0, stop_us = 40.0;
  string trace = "step.dat";
  int fd;

  euryldo dut (.vin(vin), .vref(vref), .iload(iload), .vout(vout));

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("load=%f", load));
    void'($value$plusargs("step_us=%f", step_us));
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("trace=%s", trace));
    fd = $fopen(trace, "w");
    if (fd == 0) $fatal(1, "cannot write %s", trace);
  end

  // stimulus on a 1 ns grid
  always #1 begin
    real t, s;
    t = $realtime * 1e-9;
    s = t - step_us * 1e-6;
    vin = vdd * ((t < 1e-6) ? t / 1e-6 : 1.0);
    vref = 0.6;
    if (s < 0.0) iload = 0.0;
    else if (s < 0.5e-6) iload = load * s / 0.5e-6;
    else if (s < 10e-6) iload = load;
    else if (s < 10.5e-6) iload = load * (1.0 - (s - 10e-6) / 0.5e-6);
    else iload = 0.0;
    $fdisplay(fd, "%.4e %.6e", t, vout);
    if (t >= stop_us * 1e-6) begin
      $fclose(fd);
      $finish;
    end
  end
endmodule
