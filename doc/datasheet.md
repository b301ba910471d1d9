# rhotick datasheet

rhotick is a 2 MHz frequency-locked RC reference clock for a microcontroller on IHP SG13G2. It sits beside
the CPU on the shared 1.2 V supply and gives a clock that holds its frequency within 2% from -40 to 85 C,
with a ready flag and a gated copy of the clock from its control logic. The frequency is set by a current,
a capacitor and a voltage:

    f = Iref / (2 · C1 · Vref) = 1.6 uA / (2 · 1 pF · 0.4 V) = 2 MHz

A switched-capacitor frequency-to-voltage converter puts Iref · T/2 on C1 once each cycle and shares it onto
the summing node of a discrete-time integrator (C2 = 5 pF), whose output vctl steers a current-starved ring.
The loop settles where C1 charges to exactly Vref in half a period. The technique follows "A General Purpose
2MHz 68uW Temperature Compensated Reference Clock Oscillator" (Charitos, Alimisis, Eleftheriou, Sotiriadis),
sections II and III; its ring there speeds up with its control, here the ring slows as vctl rises, so the
transfer lowers vctl when the clock is slow.

Every figure below names the run that made it and the netlist it came from: **schematic** (every block as
transistors with junction areas and the kit's `cparasitic` wire loads), **extracted** (the drawn core's
extracted netlist) or **model** (the real-number model in Icarus).

## Block diagram

```
 iref (1.6 uA in) ─►┌──────────────────── core (drawn) ──────────────────────┐
 vref (0.4 V) ─────►│ fvc: Iref mirrors ─S1─► C1 ─S2─► sum ─┬─ opamp ─┐     │── vctl ─► vco ── ck4 ─► div2 ─┬── clk (2 MHz, 50 %)
                    │                S1b→vss   S3→vss    C2 5p └────────┘     │        (4 MHz ring)          │
                    └─────────── ib_vco, ib_pg (bias currents out) ──────────┘                              │
                          ▲ phc  pht  phr                                                                   │
                          └────────────────────────── pulsegen ◄──────────────────────────── ck ────────────┘

 clk ──► rhotick_ctrl (rtl/rhotick_ctrl.sv) ──► ready, clk_gated        rst_n (from the SoC) ──► rhotick_ctrl
```

## Pins

| pin | block | direction | what it is |
|---|---|---|---|
| vdd | rhotick | supply | the shared 1.2 V supply, 1.08 to 1.32 V |
| vss | rhotick | ground | |
| iref | rhotick | input | 1.6 uA sourced into the pin; the pin is an NMOS cascode diode to vss and sits near 0.71 to 0.86 V |
| vref | rhotick | input | 0.4 V, high impedance (the op-amp's gate); the benches drive it through 10 kohm |
| clk | rhotick | output | the 2 MHz clock, 50% duty (a divide-by-2 of the ring), a kit buffer's drive; benches load it with a kit buffer and 50 fF |
| rst_n | rhotick_ctrl | input | asynchronous reset from the SoC, active low; released in step with clk through two flip-flops |
| ready | rhotick_ctrl | output | high once 256 rising clk edges have passed since the synchronised release of rst_n; low in reset |
| clk_gated | rhotick_ctrl | output | clk while ready, low otherwise; only whole clk pulses (the enable changes on clk's falling edge). A reset asserted while clk is high cuts that one pulse short |

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 to 1.32 V (1.2 V nominal) |
| temperature | -40 to 85 C |
| Iref | 1.6 uA, the benches' source with 100 Mohm and 1 pF beside it |
| Vref | 0.4 V, through 10 kohm in the benches |
| process corners judged | typical (tt, 1.2 V, 27 C); slow (ss, 1.08 V, -40 C, wcs passives: C1 x 1.1); fast (ff, 1.32 V, 85 C, bcs passives: C1 x 0.9) |

At the slow and fast corners C1 follows the kit's MIM corner, so the locked frequency there is
Iref/(2 · 1.1 pF · Vref) = 1.82 MHz and Iref/(2 · 0.9 pF · Vref) = 2.22 MHz: the row lock_error holds it to
that ideal, and the row freq holds 2.00 MHz at the typical corner. A product trims the MIM corner out with
the Iref ratio (a later part of the specification).

## Specification

Each row holds at every corner named; "-" is a corner that the row does not judge (its reason is in the
limits file). Stretch rows gate nothing.

<!-- BEGIN generated spec -->
<!-- END generated -->

The rows drift and ripple are specified on the extracted core. In the sign-off configuration the loop
benches simulate the schematic core, because the extracted core in the loop costs 46 to 64 s of one core a
microsecond, past CI's limit (`signoff/pending`, extracted_loop). The extracted core is judged alone by
`signoff/core.toml` (DRC, LVS, and its row balance).

### The project's block rows

<!-- BEGIN generated blocks -->
<!-- END generated -->

## Period jitter (an estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the period jitter is an
**estimate** from `.noise` (bench `jitter`, `bench/jitter.sp`): the fractional noise of the ring's starved
current at its operating point near lock, the noise of both gate lines and of the starving device itself,
taken as common to every transition (an upper estimate for the devices' own part), averaged over one clk
period T0 and integrated from 50 kHz (about the loop's bandwidth; slower wander is removed by the loop) to
1 GHz. Not included: the switches, div2, the buffers and the converter.

<!-- BEGIN generated jitter -->
<!-- END generated -->

## The real-number model

`model/rhotick.sv` is the loop in real numbers (Icarus): the ring's frequency against vctl, the
converter's voltage on C1 against the half period, the integrator's step C1/C2 with the op-amp's offset,
and the pulse widths. The bench `model` takes these from block simulations at each corner, runs the model
to lock and the transistor loop near lock in the same run, and prints error_pct (row model).

Design runs of the model bench (2026-12-23, `signoff sim signoff/rhotick.toml model`, schematic netlist for
the blocks and the transistor loop; 20 us loop record):

| corner | f model (MHz) | f transistors (MHz) | error_pct | vctl at lock, model / transistors (V) |
|---|---|---|---|---|
| typical | 2.03133 | 2.03096 | 0.019 | 0.6540 / 0.6512 |
| slow | 1.83170 | 1.82951 | 0.121 | 0.5979 / 0.5961 |
| fast | 2.26331 | 2.26237 | 0.041 | 0.5991 / 0.5998 |

Parameters at typical from those runs: converter gain 1.603 V/us and offset -0.71 mV; integrator step ratio
0.1984 (C1/C2) and step offset -6.11 mV (the balance point, measured: taken as zero it would put the model
about 1.5% off); ring 7.400 / 5.821 / 4.966 / 4.101 / 3.238 / 1.486 MHz at vctl 0.25 / 0.45 / 0.55 / 0.65 /
0.75 / 1.0 V; pulse edges d_fall 10.53 ns, d_rise 10.47 ns, gap 6.75 ns, pht 41.47 ns, gap 6.32 ns. With the
planted fault mirror_wide (the charge mirror at twice the width) the converter gain reads 2.955 V/us, 84% up,
and the clock 3.60 MHz on the model against 3.75 MHz on the transistors (design run at typical).

Records on the model outside CI (`make model-records`, design run of 2026-12-23; parameters extracted by
block simulations at typical process, 1.2 V, at -40, 27 and 85 C and at 1.08 V, interpolated in
temperature): a 20 ms ramp from -40 to 85 C moves the clock by 0.115% against its 27 C value; a supply step
from 1.2 to 1.08 V moves it from 2.0313 to 2.0232 MHz (-0.40%), with a peak of +3.5% about 0.5 us after the
step, within 0.1% of final 9.8 us after it. These are model figures; no transistor supply step or ramp was
run against them.

![model, temperature ramp](model_temp.png)

![model, supply step](model_step.png)

## Logic

`rtl/rhotick_ctrl.sv`: ready rises after 256 rising clk edges from the synchronised release of rst_n and
holds until the next reset; clk_gated passes clk only while ready, through an enable re-timed on clk's
falling edge. The bench `logic` drives it from the model in Icarus (`bench/logic_tb.sv`: failures;
`bench/reset_tb.sv`: reset_unknowns), and `flow/run.sh` takes it through the stock OpenROAD flow for
ihp-sg13g2 (rows flow_setup, flow_hold, flow_derate, flow_route).

## Curves

Power-up from both rails of vctl at the three corners (benches loop and startup):

![power-up](powerup.png)

Locked frequency against temperature (bench drift):

![frequency against temperature](freq_temp.png)

Period deviation under 30 mVpp, 3.3 MHz supply ripple (bench ripple):

![ripple](ripple.png)

Op-amp loop gain in the integrator, S2 closed and open (bench pm):

![phase margin](pm.png)

The drawn core (`layout/core.py`, 215.1 x 212.5 um; picture by `scripts/plot_layout.py`):

![layout](core_layout.png)

## Open items

`signoff/pending` lists every figure not met yet and every part not built, with its reason; the sign-off
run prints it. The plots and tables above are generated from one sign-off run by `make datasheet-plots` and
`scripts/datasheet_table.py`.
