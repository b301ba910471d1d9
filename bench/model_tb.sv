// model_tb: runs the real-number model (model/rhotick.sv) from power-up and prints its locked frequency and
// lock time, measured as measure/ measures the transistor loop: f_lock_mhz is the mean frequency of the last
// +last periods (default 20), lock_us the time from power-up until every later period is within 2% of that
// final period.
//
//   iverilog -g2012 -o build/model_tb model/rhotick.sv bench/model_tb.sv
//   vvp -n build/model_tb +vdd=1.2 +temp=27 [+tstop_us=60] [+last=20] [model parameters, see the model]
//
// Records outside CI (scripts/model_records.py) also take:
//   +vdd_step=V +t_step_us=T       the supply steps from vdd to V at T (on the bench's 10 ns tick)
//   +temp_end=C +t_ramp_us=T0,T1   the temperature ramps linearly from temp to C between T0 and T1
//   +trace=FILE                    each clk period: end time (us), frequency (MHz), vctl (V), vdd, temp
// The printout is "name = number"; a clock that never settles prints an error and ends with status 1.
`timescale 1ns / 1fs

module model_tb;
  real vdd = 1.2, temp = 27.0, f_mhz;
  logic pwr_up = 1'b0, clk;
  real tstop_us = 60.0, vdd_step = -1.0, t_step_us = -1.0, temp_end = -1000.0, t_ramp0 = 0.0, t_ramp1 = 0.0;
  real temp_start;
  int last = 20;
  int fd = 0;
  string trace;

  rhotick_model dut (.vdd(vdd), .temp(temp), .pwr_up(pwr_up), .clk(clk), .f_mhz(f_mhz));

  localparam int MAXP = 400000;
  real per [MAXP];          // clk periods, ns
  real t_end [MAXP];        // end of each period, ns
  int np = 0;
  real t_prev = -1.0;

  always @(posedge clk) begin
    if (t_prev >= 0.0 && np < MAXP) begin
      per[np] = $realtime - t_prev;
      t_end[np] = $realtime;
      np++;
      if (fd != 0) $fdisplay(fd, "%.6f %.7f %.6f %.5f %.3f", 1e-3 * $realtime, 1e3 / per[np-1], dut.vctl, vdd, temp);
    end
    t_prev = $realtime;
  end

  // supply step and temperature ramp, in 10 ns steps
  initial begin
    string s;
    if ($value$plusargs("t_ramp_us=%s", s)) void'($sscanf(s, "%f,%f", t_ramp0, t_ramp1));
    #1;
    forever begin
      #10;
      if (t_step_us >= 0.0 && vdd_step > 0.0 && $realtime >= 1e3 * t_step_us && vdd != vdd_step) vdd = vdd_step;
      if (temp_end > -999.0 && t_ramp1 > t_ramp0) begin
        if ($realtime >= 1e3 * t_ramp1) temp = temp_end;
        else if ($realtime >= 1e3 * t_ramp0)
          temp = temp_start + (temp_end - temp_start) * ($realtime - 1e3 * t_ramp0) / (1e3 * (t_ramp1 - t_ramp0));
      end
    end
  end

  initial begin
    real x, sum, f_lock, t_lock;
    int settled;
    if ($value$plusargs("vdd=%f", x)) vdd = x;
    if ($value$plusargs("temp=%f", x)) temp = x;
    temp_start = temp;
    if ($value$plusargs("tstop_us=%f", x)) tstop_us = x;
    if ($value$plusargs("vdd_step=%f", x)) vdd_step = x;
    if ($value$plusargs("t_step_us=%f", x)) t_step_us = x;
    if ($value$plusargs("temp_end=%f", x)) temp_end = x;
    void'($value$plusargs("last=%d", last));
    if ($value$plusargs("trace=%s", trace)) begin
      fd = $fopen(trace, "w");
      if (fd == 0) $fatal(1, "model_tb: cannot write %s", trace);
      $fdisplay(fd, "t_us f_mhz vctl_v vdd_v temp_c");
    end
    #100 pwr_up = 1'b1;
    #(1e3 * tstop_us - 100.0);
    if (fd != 0) $fclose(fd);
    if (np < last + 1) begin
      $display("error: %0d clk periods, %0d needed", np, last + 1);
      $finish(1);
    end
    sum = 0.0;
    for (int i = np - last; i < np; i++) sum += per[i];
    f_lock = 1e3 * last / sum;
    // lock: the first period of the run of periods that all lie within 2% of the final period
    settled = np;
    for (int i = np - 1; i >= 0; i--) begin
      if ((per[i] * f_lock * 1e-3 - 1.0) > 0.02 || (per[i] * f_lock * 1e-3 - 1.0) < -0.02) break;
      settled = i;
    end
    if (settled >= np) begin
      $display("error: the last period is outside the lock band: the clock never settles");
      $finish(1);
    end
    t_lock = t_end[settled] - per[settled] - 100.0;
    $display("f_lock_mhz = %.7f", f_lock);
    $display("lock_us = %.4f", 1e-3 * t_lock);
    $display("vctl_lock_v = %.5f", dut.vctl);
    $display("periods = %0d", np);
    $finish(0);
  end
endmodule
