// rhotick_model: real-number model of the whole frequency-locked loop (vco, div2, pulsegen, fvc, integrator).
//
// The loop, one clock cycle at a time (circuit/rhotick.sp; the equations of "rhotick: architecture", section Loop):
//   ring      f_ring = f_pts(vctl) * exp(ks (vdd - vdd0) + kt1 (T - t0) + kt2 (T - t0)^2)
//             ln f_pts is piecewise linear between the ring's measured points and constant beyond the end
//             points (below the lowest the V-to-I device is off; above the highest the floor current runs
//             the ring). f falls as vctl rises (Kvco < 0).
//   div2      ck toggles on each rising ring edge: ck = ring / 2, 50% duty; clk is ck.
//   charge    phc = ck low, delayed alike on both edges, so C1 charges for the half period t_low:
//             V_C1 = a_c + g_c t_low, at most vdd - v_sat (the charge branch's compliance).
//             g_c and a_c are measured against the half period, so they carry the mirror's error, the
//             injection of S1 and S3 and the difference of phc's two edges (d_rise - d_fall).
//   transfer  pht starts d_rise + gap1 after ck rises and is cut off when ck falls; over pht C1 shares onto
//             the summing node, held at Vref by the op-amp, and the integrator's output moves by
//             dvctl = -r (V_C1 - Vref - v_os)
//             r = C1/C2 as built, v_os the op-amp's offset with S2's injection and what sharing leaves.
//             A slow clock gives V_C1 > Vref + v_os and lowers vctl, so the ring speeds up: the loop's
//             polarity. vctl stays within [vctl_lo, vdd - vctl_hi_below_vdd], the op-amp's output range.
//   reset     phr, from gap2 after pht until ck falls, empties C1: every charge starts from the same state.
//   lock      dvctl = 0: t_low = (Vref + v_os - a_c) / g_c, f = 1 / (2 t_low).
// Every converter parameter p follows p + p_t1 (T - t0) + p_t2 (T - t0)^2 + p_v1 (vdd - vdd0).
//
// Power-up: while pwr_up is not 1 the supply is off and the loop is held at its power-up state: vctl at the
// top rail vdd - 0.2 V, the start of bench/loop.sp, where the ring runs at its floor; clk low. When pwr_up
// rises the ring runs t_start_ns later (default 0: the supply ramp and the bias's start are not modelled).
//
// Parameters come from plusargs (+name=value, the names below). The defaults are the typical corner's (tt,
// 1.2 V, 27 C, schematic netlist), extracted by the model bench (bench/model.py with bench/model_vco.sp and
// bench/model_fvc.sp) in its design run at typical of 2026-12-23, which read f_model 2.03133 MHz against
// 2.03096 MHz for the transistor loop near lock (error_pct 0.019).
`timescale 1ns / 1fs

module rhotick_model (
  input  real  vdd,     // supply, V
  input  real  temp,    // junction temperature, C
  input  logic pwr_up,  // 0: supply off, loop held at its power-up state; 1: running
  output logic clk,     // the clock
  output real  f_mhz    // frequency of the last full clk period, MHz (0 before the first)
);

  localparam int NPT = 6;  // ring points

  // --- where the parameters were extracted
  real vdd0 = 1.2;   // V
  real t0   = 27.0;  // C

  // --- ring: frequency of ck4 at NPT control voltages, supply and temperature slopes
  real vco_v [NPT] = '{0.25, 0.45, 0.55, 0.65, 0.75, 1.0};                     // vctl, V
  real vco_f [NPT] = '{7.40036, 5.82122, 4.96645, 4.10072, 3.23832, 1.48557};  // ring, MHz
  real vco_ks  = -0.350412;  // dln f / dvdd next to lock (bench point v3), 1/V (runs at 0.98 and 1.02 vdd)
  real vco_kt1 = 0.0;        // dln f / dT, 1/C (0: the bench extracts at its corner's temperature only)
  real vco_kt2 = 0.0;        // 1/C^2

  // --- converter: V_C1 at the end of the charge phase against the half period
  real conv_gain   = 1.60312;       // g_c, V/us
  real conv_offset = -0.000712246;  // a_c, V
  real conv_vsat   = 0.35;          // v_sat, V: an estimate of the charge branch's compliance, not extracted;
                                    // it bounds only the first steps of a start from the floor
  // --- integrator: step ratio and offset
  real step_ratio  = 0.198422;      // r = C1/C2
  real step_offset = -0.00611344;   // v_os, V
  real vref        = 0.4;           // V, from the bench through 10 kohm
  real vctl_lo           = 0.05;    // op-amp output range, V (an estimate, not extracted)
  real vctl_hi_below_vdd = 0.05;    // V
  real vctl_start_below_vdd = 0.2;  // power-up state of vctl: vdd - 0.2 V, the top rail of bench/loop.sp
  // temperature (per C, per C^2) and supply (per V) coefficients of the converter (0: none given)
  real conv_gain_t1 = 0.0,   conv_gain_t2 = 0.0,   conv_gain_v1 = 0.0;
  real conv_offset_t1 = 0.0, conv_offset_t2 = 0.0, conv_offset_v1 = 0.0;
  real step_ratio_t1 = 0.0,  step_ratio_t2 = 0.0,  step_ratio_v1 = 0.0;
  real step_offset_t1 = 0.0, step_offset_t2 = 0.0, step_offset_v1 = 0.0;

  // --- pulse generator: edges at vdd/2, ns
  real pg_d_fall = 10.5257;  // ck falling to phc rising (in a_c through d_rise - d_fall)
  real pg_d_rise = 10.4744;  // ck rising to phc falling
  real pg_gap1   = 6.74973;  // phc falling to pht rising
  real pg_pht    = 41.4711;  // pht width
  real pg_gap2   = 6.32036;  // pht falling to phr rising
  real t_start_ns = 0.0;     // pwr_up to the first ring edge

  // --- state
  real  vctl;               // integrator output, V
  real  vc1;                // C1 at the end of the last charge phase, V
  real  t_low;              // last charge phase (ck low), ns
  real  t_fall = -1.0;      // last ck fall, ns
  real  t_rise_clk = -1.0;  // last clk rise, ns
  logic ck4 = 1'b0;         // ring clock
  logic ck  = 1'b0;         // div2 output
  assign clk = ck;

  function automatic real p_at(input real p, input real t1, input real t2, input real v1);
    p_at = p + t1 * (temp - t0) + t2 * (temp - t0) * (temp - t0) + v1 * (vdd - vdd0);
  endfunction

  function automatic real clamp(input real x, input real lo, input real hi);
    clamp = x < lo ? lo : (x > hi ? hi : x);
  endfunction

  // ring frequency, MHz, at control v and the present vdd and temp
  function automatic real f_ring_mhz(input real v);
    real lnf;
    int k;
    if (v <= vco_v[0]) lnf = $ln(vco_f[0]);
    else if (v >= vco_v[NPT-1]) lnf = $ln(vco_f[NPT-1]);
    else begin
      k = 0;
      while (v > vco_v[k+1]) k = k + 1;
      lnf = $ln(vco_f[k]) + ($ln(vco_f[k+1]) - $ln(vco_f[k])) * (v - vco_v[k]) / (vco_v[k+1] - vco_v[k]);
    end
    f_ring_mhz = $exp(lnf + vco_ks * (vdd - vdd0) + vco_kt1 * (temp - t0) + vco_kt2 * (temp - t0) * (temp - t0));
  endfunction

  // one plusarg: +name=value overrides the default
  task automatic arg(input string name, inout real value);
    real x;
    if ($value$plusargs({name, "=%f"}, x)) value = x;
  endtask

  initial begin
    arg("vdd0", vdd0); arg("t0", t0);
    for (int k = 0; k < NPT; k++) begin
      arg($sformatf("vco_v%0d", k), vco_v[k]);
      arg($sformatf("vco_f%0d", k), vco_f[k]);
    end
    arg("vco_ks", vco_ks); arg("vco_kt1", vco_kt1); arg("vco_kt2", vco_kt2);
    arg("conv_gain", conv_gain); arg("conv_offset", conv_offset); arg("conv_vsat", conv_vsat);
    arg("step_ratio", step_ratio); arg("step_offset", step_offset); arg("vref", vref);
    arg("vctl_lo", vctl_lo); arg("vctl_hi_below_vdd", vctl_hi_below_vdd);
    arg("vctl_start_below_vdd", vctl_start_below_vdd);
    arg("conv_gain_t1", conv_gain_t1); arg("conv_gain_t2", conv_gain_t2); arg("conv_gain_v1", conv_gain_v1);
    arg("conv_offset_t1", conv_offset_t1); arg("conv_offset_t2", conv_offset_t2);
    arg("conv_offset_v1", conv_offset_v1);
    arg("step_ratio_t1", step_ratio_t1); arg("step_ratio_t2", step_ratio_t2); arg("step_ratio_v1", step_ratio_v1);
    arg("step_offset_t1", step_offset_t1); arg("step_offset_t2", step_offset_t2);
    arg("step_offset_v1", step_offset_v1);
    arg("pg_d_fall", pg_d_fall); arg("pg_d_rise", pg_d_rise); arg("pg_gap1", pg_gap1);
    arg("pg_pht", pg_pht); arg("pg_gap2", pg_gap2); arg("t_start_ns", t_start_ns);
    for (int k = 0; k < NPT; k++)
      if (vco_f[k] <= 0.0 || (k + 1 < NPT && !(vco_v[k+1] > vco_v[k])))
        $fatal(1, "rhotick_model: ring points must rise in vctl, with f > 0");
    if (conv_gain <= 0.0 || step_ratio <= 0.0)
      $fatal(1, "rhotick_model: converter gain and step ratio must be positive");
  end

  // power and ring: held at the power-up state while pwr_up is not 1; once it is, each half period of the
  // ring follows from the present control, supply and temperature
  always begin
    ck4 = 1'b0;
    ck = 1'b0;
    t_fall = -1.0;
    t_rise_clk = -1.0;
    f_mhz = 0.0;
    wait (pwr_up === 1'b1);
    vctl = vdd - vctl_start_below_vdd;
    #(t_start_ns);
    while (pwr_up === 1'b1) begin
      #(500.0 / f_ring_mhz(vctl));
      if (pwr_up === 1'b1) ck4 = ~ck4;
    end
  end

  // div2
  always @(posedge ck4) if (pwr_up === 1'b1) ck <= ~ck;

  // charge phase: ck low
  always @(negedge ck) if (pwr_up === 1'b1) t_fall = $realtime;

  // end of the charge phase: ck rises, phc falls d_rise later, C1 holds V_C1
  event charged;
  always @(posedge ck) if (pwr_up === 1'b1 && t_fall >= 0.0) begin
    t_low = $realtime - t_fall;
    vc1 = clamp(p_at(conv_offset, conv_offset_t1, conv_offset_t2, conv_offset_v1)
                + p_at(conv_gain, conv_gain_t1, conv_gain_t2, conv_gain_v1) * 1e-3 * t_low,
                0.0, vdd - conv_vsat);
    -> charged;
  end

  // transfer: pht starts gap1 after phc falls and is cut off when ck falls; the step lands at pht's middle
  always @(charged) begin
    #(pg_d_rise + pg_gap1 + 0.5 * pg_pht);
    if (pwr_up === 1'b1 && ck === 1'b1)
      vctl = clamp(vctl - p_at(step_ratio, step_ratio_t1, step_ratio_t2, step_ratio_v1)
                        * (vc1 - vref - p_at(step_offset, step_offset_t1, step_offset_t2, step_offset_v1)),
                   vctl_lo, vdd - vctl_hi_below_vdd);
  end

  // frequency of the last full clk period
  always @(posedge ck) if (pwr_up === 1'b1) begin
    if (t_rise_clk >= 0.0) f_mhz = 1000.0 / ($realtime - t_rise_clk);
    t_rise_clk = $realtime;
  end

endmodule
