// rhotick_ctrl: the ready flag and the gated clock that rhotick hands to the SoC.
//
// Purpose: the loop needs some tens of microseconds from power-up to lock; the SoC waits on `ready` and
// takes its clock from `clk_gated`, which carries only whole pulses of the locked clock.
// Operation: the active-low reset `rst_n` is asserted at once and released in step with `clk` through two
// flip-flops. From that release a counter counts LOCK_CYCLES rising edges of `clk`; its top bit is
// `ready`, which then holds until the next reset. The gate's enable is re-timed on the falling edge of
// `clk`, so it only changes while `clk` is low and `clk_gated = clk & enable` has no short or split pulse.
`timescale 1ns / 1ps
module rhotick_ctrl #(
    parameter int unsigned LOCK_CYCLES = 256  // a power of two: 256 cycles cover the lock time (datasheet)
) (
    input  logic clk,        // rhotick's clock
    input  logic rst_n,      // asynchronous reset from the SoC, active low
    output logic ready,      // high once LOCK_CYCLES clock cycles have passed since reset release
    output logic clk_gated   // clk while ready, low otherwise
);
  localparam int unsigned W = $clog2(LOCK_CYCLES) + 1;  // count bits: the top bit rises at LOCK_CYCLES

  // Reset synchroniser: asserts asynchronously, releases on the second rising edge of clk.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  wire rst_sync_n = rst_sync[1];

  // Lock counter: counts until its top bit is set, then stops.
  logic [W-1:0] count;
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) count <= '0;
    else if (!count[W-1]) count <= count + 1'b1;
  end
  assign ready = count[W-1];

  // Glitch-free gate: the enable changes on the falling edge of clk, while clk is low.
  logic gate_en;
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) gate_en <= 1'b0;
    else gate_en <= ready;
  end
  assign clk_gated = clk & gate_en;
endmodule
