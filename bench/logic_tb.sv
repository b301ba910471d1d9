// logic_tb: the self-checking bench of rhotick_ctrl, driven by the loop's model (rhotick_model -> rhotick_ctrl).
//
// Each corner below runs one logic_check: power-up with rst_n released at once (the worst case for the lock
// time), then resets asserted and released at points that no clock edge lines up with. Every change of clk,
// rst_n, ready and clk_gated is checked against the bench's own expectation, built from its own count of clk
// edges and not from the counter inside the design:
//   - ready is low until the 2 edges of the reset synchroniser and then LOCK_CYCLES more rising edges of clk
//     have passed since rst_n rose, and high after that until the next reset;
//   - clk_gated is clk & en, where en takes ready's value on each falling edge of clk and drops with rst_n;
//   - every high pulse of clk_gated starts on a rising edge of clk and ends on its falling edge, as wide as
//     clk's high phase; only an asserted reset may end one early (counted as cut_pulses, not a failure:
//     the reset is asynchronous and drops the gate at once);
//   - when ready rises after power-up, f_mhz is within 2% of its final locked value (the mean of the last
//     20 periods, 200 cycles later), and the lock time, after which every period is within 2% of that value,
//     ends before ready: lock_margin_us is the smallest margin over the corners.
// The corners are the model's supply and temperature (the specification's three, and the two crossed
// ones); the model has no process input, and its default parameters (the typical corner's) carry no
// temperature terms, so the points differ in supply only. A corner that does not finish before the time-out
// counts as a failure. Prints failures = N and informative figures.
`timescale 1ns / 1ps

module logic_check #(
    parameter real VDD  = 1.2,   // V
    parameter real TEMP = 27.0   // C
) ();
  localparam int LOCK_CYCLES = 256;  // the datasheet's count from reset release to ready
  localparam int SYNC_EDGES  = 2;    // rising edges that the reset synchroniser takes to release the count
  localparam int TAIL_CYCLES = 200;  // cycles run after the first ready, to find the final frequency
  localparam int FINAL_N     = 20;   // periods averaged for the final frequency
  localparam int MAXP        = 8192; // periods recorded after power-up

  real  vdd = VDD, temp = TEMP;
  logic pwr_up = 1'b0;
  logic rst_n;                       // X until the first assertion at 1 ns
  logic clk;
  real  f_mhz;
  wire  ready, clk_gated;

  rhotick_model u_model (.vdd(vdd), .temp(temp), .pwr_up(pwr_up), .clk(clk), .f_mhz(f_mhz));
  rhotick_ctrl  u_ctrl  (.clk(clk), .rst_n(rst_n), .ready(ready), .clk_gated(clk_gated));

  // --- the bench's own expectation ---
  int      failures = 0;
  bit      armed = 0;                // checks start 1 ps after the first assertion of rst_n
  bit      done = 0;
  int      edges = 0;                // rising clk edges since rst_n last rose; 0 while rst_n is low
  logic    en_exp = 1'b0;            // the gate's enable as the bench expects it
  wire     ready_exp = (rst_n === 1'b1) && (edges >= SYNC_EDGES + LOCK_CYCLES);
  realtime t_rise = -1.0, t_prev_rise = -1.0, t_fall = -1.0, t_rst = -1.0, g_rise = -1.0;

  // figures of this corner
  int      ready_cycles = -1;        // edges after the synchroniser at the first rise of ready
  int      ready_rises = 0, resets = 0, gated_pulses = 0, cut_pulses = 0;
  real     f_ready = 0.0, f_final = 0.0, lock_us = -1.0, ready_us = -1.0, margin_us = -1.0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 5)
      $display("FAIL %0.2f V %0.0f C at %0.4f us: %s (ready %b expected %b, clk %b, clk_gated %b, edges %0d)",
               VDD, TEMP, $realtime / 1000.0, what, ready, ready_exp, clk, clk_gated, edges);
  endtask

  always @(posedge clk) begin
    t_prev_rise = t_rise;
    t_rise = $realtime;
    if (rst_n === 1'b1) edges = edges + 1;
  end
  always @(negedge clk) begin
    t_fall = $realtime;
    en_exp = ready_exp;
  end
  always @(rst_n) begin
    t_rst = $realtime;
    if (rst_n !== 1'b1) begin edges = 0; en_exp = 1'b0; end
    if (armed && (t_rst == t_rise || t_rst == t_fall)) fail("bench: rst_n changed on a clk edge");
  end

  // Levels, 1 ps after every change of an input or an output.
  task automatic check_levels(input string at);
    if (!armed) return;
    if (ready !== ready_exp) fail({"ready wrong after ", at});
    if (clk_gated !== (clk & en_exp)) fail({"clk_gated wrong after ", at});
  endtask
  always @(clk)       begin #0.001; check_levels("a clk edge"); end
  always @(rst_n)     begin #0.001; check_levels("a change of rst_n"); end
  always @(ready)     begin #0.001; check_levels("a change of ready"); end
  always @(clk_gated) begin #0.001; check_levels("a change of clk_gated"); end

  // Pulses of clk_gated, against clk's high phase. In a simulation without delays, an enable that changed on
  // the rising edge would open the gate in the same time step as clk but after it; a circuit would give a
  // pulse short by the flip-flop's delay. So clk_gated must already be high once the rising edge's own
  // events have settled (#0, before the flip-flops update), whenever it rises with clk.
  logic g_at_rise = 1'b0;
  always @(posedge clk) begin #0; g_at_rise = clk_gated; end
  always @(posedge clk_gated) begin
    g_rise = $realtime;
    #0.001;
    if (armed && t_rise != g_rise) fail("clk_gated rose without a rising edge of clk");
    else if (armed && g_at_rise !== 1'b1) fail("clk_gated rose after clk's edge, by the enable: a short pulse");
  end
  always @(negedge clk_gated) begin : pulse
    realtime tf;
    tf = $realtime;
    #0.001;
    if (armed && g_rise >= 0.0) begin
      if (t_fall == tf && g_rise == t_rise) gated_pulses++;       // a whole pulse: clk's high phase exactly
      else if (t_rst == tf && rst_n !== 1'b1) cut_pulses++;       // ended by the asynchronous reset
      else fail($sformatf("short or split pulse of clk_gated: %0.3f ns of a %0.3f ns high phase",
                          tf - g_rise, t_fall - t_rise));
    end
  end

  // The frequency after power-up, one value a period (f_mhz is read in the low phase).
  int  np = 0;
  real pf[0:MAXP-1];
  real pt[0:MAXP-1];
  bit  recording = 0;
  always @(negedge clk) if (recording && f_mhz > 0.0 && np < MAXP) begin
    pf[np] = f_mhz; pt[np] = t_rise; np++;
  end

  always @(posedge ready) begin
    #0.001;
    ready_rises++;
    if (ready_cycles < 0) begin
      ready_cycles = edges - SYNC_EDGES;
      ready_us = $realtime / 1000.0;
      f_ready = f_mhz;
    end
  end

  // --- stimulus ---
  real half = 250.0;  // ns: half of the last period, for placing resets inside a phase
  // The bench's edge count is read 1 ps after an edge, once the count has moved.
  task automatic wait_edges(input int n);
    repeat (n) begin @(posedge clk); #0.001; end
  endtask
  // Assert rst_n frac of a half period after rising edge number at_edge since the last release (the next
  // rising edge if that one has passed), in the high phase (high = 1) or in the low phase after it.
  task automatic assert_reset(input int at_edge, input bit high, input real frac);
    if (edges >= at_edge) wait_edges(1);
    while (edges < at_edge) wait_edges(1);
    if (t_prev_rise > 0.0) half = (t_rise - t_prev_rise) / 2.0;
    if (!high) @(negedge clk);
    #(frac * half - (high ? 0.001 : 0.0));
    rst_n = 1'b0;
    resets++;
  endtask
  // Release rst_n after hold_edges rising edges, frac of a half period into the high or the low phase.
  task automatic release_reset(input int hold_edges, input bit high, input real frac);
    wait_edges(hold_edges);
    if (high) @(posedge clk); else @(negedge clk);
    #(frac * half);
    rst_n = 1'b1;
  endtask

  localparam int READY_EDGE = SYNC_EDGES + LOCK_CYCLES;
  initial begin : run
    real sum;
    int  last_bad;
    #1.0 rst_n = 1'b0;              // the SoC's reset, asserted at power-on
    #0.001 armed = 1;
    #1000.0 pwr_up = 1'b1;          // supply on at 1 us
    recording = 1;
    #10.37 rst_n = 1'b1;            // released at once: the count starts with the loop far from lock
    wait (ready === 1'b1);
    wait_edges(TAIL_CYCLES);
    recording = 0;

    // the final frequency and the lock time: every period after it is within 2% of the final value
    sum = 0.0;
    for (int i = np - FINAL_N; i < np; i++) sum += pf[i];
    f_final = sum / FINAL_N;
    last_bad = -1;
    for (int i = 0; i < np; i++) if (pf[i] > 1.02 * f_final || pf[i] < 0.98 * f_final) last_bad = i;
    lock_us = (last_bad < 0 ? pt[0] : pt[last_bad]) / 1000.0 - 1.0;  // from the supply's switch-on
    margin_us = ready_us - 1.0 - lock_us;
    if (np < FINAL_N + 10) fail("too few periods recorded");
    if (f_ready > 1.02 * f_final || f_ready < 0.98 * f_final)
      fail($sformatf("f_mhz %0.4f at ready is not within 2%% of the final %0.4f MHz", f_ready, f_final));
    if (margin_us <= 0.0) fail($sformatf("ready rose %0.2f us before the lock", -margin_us));
    if (ready_cycles != LOCK_CYCLES) fail($sformatf("ready after %0d cycles", ready_cycles));

    // resets at varied points; each release restarts the count, checked by check_levels
    assert_reset(0, 1, 0.31);                 // ready, a gated pulse in flight: cut at once
    release_reset(3, 0, 0.23);                // released in the low phase
    assert_reset(100, 0, 0.71);               // in the middle of the count, clk low
    #(0.2 * half) rst_n = 1'b1;               // a reset shorter than a phase, with no clk edge in it
    assert_reset(1, 1, 0.5);                  // inside the synchroniser's two edges
    release_reset(1, 1, 0.9);
    assert_reset(READY_EDGE - 1, 1, 0.77);    // one edge before ready
    release_reset(2, 0, 0.5);
    assert_reset(READY_EDGE, 1, 0.4);         // ready just risen, the gate not yet open
    release_reset(5, 1, 0.05);                // released just after a rising edge
    assert_reset(READY_EDGE + 10, 0, 0.6);    // ready with the gate open, clk low
    release_reset(0, 0, 0.95);                // released late in a low phase
    while (edges < READY_EDGE + 50) wait_edges(1);
    #1.0;
    if (ready_rises != 4) fail($sformatf("ready rose %0d times, expected 4", ready_rises));
    if (cut_pulses != 1) fail($sformatf("%0d gated pulses cut by a reset, expected 1", cut_pulses));
    if (gated_pulses < 200) fail($sformatf("only %0d whole gated pulses", gated_pulses));
    done = 1;
    $display("corner %0.2f V %0.0f C: from power-up, lock %0.2f us and ready %0.2f us, margin %0.2f us; f at ready %0.4f MHz, final %0.4f MHz; %0d failures",
             VDD, TEMP, lock_us, ready_us - 1.0, margin_us, f_ready, f_final, failures);
  end
endmodule

module logic_tb;
  localparam real TIMEOUT_NS = 5.0e6;  // 5 ms: several times a run (under 1 ms when the count runs at 2 MHz)

  logic_check #(.VDD(1.20), .TEMP(27.0))  c_typ ();
  logic_check #(.VDD(1.08), .TEMP(-40.0)) c_slow ();
  logic_check #(.VDD(1.32), .TEMP(85.0))  c_fast ();
  logic_check #(.VDD(1.08), .TEMP(85.0))  c_low_hot ();
  logic_check #(.VDD(1.32), .TEMP(-40.0)) c_high_cold ();

  initial begin
    int  failures, timeouts;
    real margin, f_err, err;
    fork
      wait (c_typ.done && c_slow.done && c_fast.done && c_low_hot.done && c_high_cold.done);
      #(TIMEOUT_NS);
    join_any
    timeouts = !c_typ.done + !c_slow.done + !c_fast.done + !c_low_hot.done + !c_high_cold.done;
    if (timeouts > 0) $display("FAIL time-out: %0d corners did not finish in %0.1f ms", timeouts, TIMEOUT_NS / 1e6);
    failures = timeouts + c_typ.failures + c_slow.failures + c_fast.failures + c_low_hot.failures + c_high_cold.failures;

    margin = c_typ.margin_us;
    if (c_slow.margin_us < margin) margin = c_slow.margin_us;
    if (c_fast.margin_us < margin) margin = c_fast.margin_us;
    if (c_low_hot.margin_us < margin) margin = c_low_hot.margin_us;
    if (c_high_cold.margin_us < margin) margin = c_high_cold.margin_us;
    f_err = 0.0;
    err = 100.0 * (c_typ.f_ready / c_typ.f_final - 1.0);             if (err < 0) err = -err; if (err > f_err) f_err = err;
    err = 100.0 * (c_slow.f_ready / c_slow.f_final - 1.0);           if (err < 0) err = -err; if (err > f_err) f_err = err;
    err = 100.0 * (c_fast.f_ready / c_fast.f_final - 1.0);           if (err < 0) err = -err; if (err > f_err) f_err = err;
    err = 100.0 * (c_low_hot.f_ready / c_low_hot.f_final - 1.0);     if (err < 0) err = -err; if (err > f_err) f_err = err;
    err = 100.0 * (c_high_cold.f_ready / c_high_cold.f_final - 1.0); if (err < 0) err = -err; if (err > f_err) f_err = err;

    if (timeouts > 0) f_err = 100.0;  // no final frequency to compare with
    $display("ready_cycles = %0d", c_typ.ready_cycles);
    $display("lock_margin_us = %0.2f", margin);
    $display("ready_f_err_pct = %0.3f", f_err);
    $display("gated_pulses = %0d", c_typ.gated_pulses);
    $display("reset_cut_pulses = %0d", c_typ.cut_pulses);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
