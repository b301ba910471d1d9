// reset_tb: the reset test of rhotick_ctrl. Every output (ready, clk_gated) must be known, 0 or 1, from the
// first assertion of rst_n on: with the clock stopped and running, and through the power-up of the loop.
//
// Two copies of the logic start from simulation's unknown state (every flip-flop X):
//   - u_ctrl takes its clock from the loop's model: reset asserted with the supply off (the clock stopped
//     at the level the model holds), held through power-up, released, asserted again while running and
//     ready, held through a power-down and a second power-up; a power-down while ready, then a reset with
//     the clock stopped;
//   - u_ctrl_b takes a bench clock that stops at either level: reset asserted with the clock stopped low,
//     then high, then running, then stopped again high and low while ready.
// Each output is read 1 ps after every change of a clock, a reset or an output, and every 25 ns; each
// reading of an X or Z counts once in reset_unknowns. A reading of 1 on either output while its reset is
// held is a wrong value, counted in reset_wrong (the logic bench judges the values; this one reports it).
// A run that does not finish before the time-out counts as an unknown. Prints reset_unknowns = N.
`timescale 1ns / 1ps

module reset_tb;
  localparam real TIMEOUT_NS = 3.0e6;  // 3 ms: several times a run (under 0.4 ms when the counts run at 2 MHz)

  // --- the model's clock ---
  real  vdd = 1.2, temp = 27.0;
  logic pwr_up = 1'b0;
  logic rst_n;                         // X until 1 ns
  logic clk;
  real  f_mhz;
  wire  ready, clk_gated;
  rhotick_model u_model (.vdd(vdd), .temp(temp), .pwr_up(pwr_up), .clk(clk), .f_mhz(f_mhz));
  rhotick_ctrl  u_ctrl  (.clk(clk), .rst_n(rst_n), .ready(ready), .clk_gated(clk_gated));

  // --- a bench clock that stops at either level ---
  logic clk_b = 1'b0;
  logic run_b = 1'b0;
  logic rst_n_b;                       // X until 1 ns
  wire  ready_b, clk_gated_b;
  rhotick_ctrl  u_ctrl_b (.clk(clk_b), .rst_n(rst_n_b), .ready(ready_b), .clk_gated(clk_gated_b));
  always begin                         // 2 MHz while run_b is high; it holds its level when run_b falls
    wait (run_b === 1'b1);
    #250.0 if (run_b) clk_b = ~clk_b;
  end

  int unknowns = 0, wrong = 0, readings = 0;
  bit armed = 0, armed_b = 0, done = 0;

  // X or Z on either bit. (Icarus 13 returns 1 from $isunknown of a concatenation of two known 1-bit
  // wires, so the test reads the two bits one by one.)
  function automatic bit unknown(input logic a, input logic b);
    return (a !== 1'b0 && a !== 1'b1) || (b !== 1'b0 && b !== 1'b1);
  endfunction
  task automatic read_a(input string at);
    if (!armed) return;
    readings++;
    if (unknown(ready, clk_gated)) begin
      unknowns++;
      if (unknowns <= 10) $display("UNKNOWN at %0.4f us (model clock, %s): ready %b clk_gated %b clk %b rst_n %b pwr_up %b",
                                   $realtime / 1000.0, at, ready, clk_gated, clk, rst_n, pwr_up);
    end else if (rst_n === 1'b0 && (ready || clk_gated)) wrong++;
  endtask
  task automatic read_b(input string at);
    if (!armed_b) return;
    readings++;
    if (unknown(ready_b, clk_gated_b)) begin
      unknowns++;
      if (unknowns <= 10) $display("UNKNOWN at %0.4f us (bench clock, %s): ready %b clk_gated %b clk %b rst_n %b",
                                   $realtime / 1000.0, at, ready_b, clk_gated_b, clk_b, rst_n_b);
    end else if (rst_n_b === 1'b0 && (ready_b || clk_gated_b)) wrong++;
  endtask

  always @(clk)         begin #0.001; read_a("clk edge"); end
  always @(rst_n)       begin #0.001; read_a("rst_n"); end
  always @(pwr_up)      begin #0.001; read_a("pwr_up"); end
  always @(ready)       begin #0.001; read_a("ready"); end
  always @(clk_gated)   begin #0.001; read_a("clk_gated"); end
  always @(clk_b)       begin #0.001; read_b("clk edge"); end
  always @(rst_n_b)     begin #0.001; read_b("rst_n"); end
  always @(ready_b)     begin #0.001; read_b("ready"); end
  always @(clk_gated_b) begin #0.001; read_b("clk_gated"); end
  always begin #25.0; read_a("25 ns tick"); read_b("25 ns tick"); end

  task automatic edges_a(input int n);
    repeat (n) @(posedge clk);
  endtask
  task automatic edges_b(input int n);
    repeat (n) @(posedge clk_b);
  endtask

  // The model's clock.
  bit done_a = 0;
  initial begin
    #1.0 rst_n = 1'b0;                          // reset with the supply off: the clock stopped
    #0.001 armed = 1;
    #3000.0 pwr_up = 1'b1;                      // power-up with reset held
    edges_a(20);
    #117.0 rst_n = 1'b1;                        // released between edges
    wait (ready === 1'b1);
    edges_a(3);
    #61.0 rst_n = 1'b0;                         // asserted while running and ready, in a high phase
    edges_a(10);
    #97.0 pwr_up = 1'b0;                        // power-down with reset held: the clock stops
    #5000.0 pwr_up = 1'b1;                      // second power-up, reset still held
    edges_a(20);
    #233.0 rst_n = 1'b1;
    wait (ready === 1'b1);
    edges_a(5);
    #141.0 pwr_up = 1'b0;                       // power-down while ready
    #3000.0 rst_n = 1'b0;                       // reset with the clock stopped
    #3000.0 rst_n = 1'b1;                       // released with the clock stopped: the synchroniser holds
    #1000.0 rst_n = 1'b0;
    #1000.0 done_a = 1;
  end

  // The bench clock.
  bit done_b = 0;
  initial begin
    #1.0 rst_n_b = 1'b0;                        // reset with the clock stopped low
    #0.001 armed_b = 1;
    #500.0 clk_b = 1'b1;                        // the clock stopped high
    #500.0 clk_b = 1'b0;
    run_b = 1'b1;                               // running with reset held
    edges_b(10);
    #130.0 rst_n_b = 1'b1;
    wait (ready_b === 1'b1);
    edges_b(4);
    #100.0 run_b = 1'b0;                        // stopped high while ready (250 ns phases: 100 ns into high)
    #1000.0 rst_n_b = 1'b0;                     // reset with the clock stopped high
    #1000.0 rst_n_b = 1'b1;
    run_b = 1'b1;
    wait (ready_b === 1'b1);
    edges_b(4);
    #300.0 run_b = 1'b0;                        // stopped low while ready
    #1000.0 rst_n_b = 1'b0;                     // reset with the clock stopped low
    #1000.0 done_b = 1;
  end

  initial begin
    fork
      wait (done_a && done_b);
      #(TIMEOUT_NS);
    join_any
    if (!(done_a && done_b)) begin
      $display("FAIL time-out: the reset test did not finish in %0.1f ms", TIMEOUT_NS / 1e6);
      unknowns++;
    end
    $display("reset_readings = %0d", readings);
    $display("reset_wrong = %0d", wrong);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
