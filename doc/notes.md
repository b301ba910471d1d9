# Design notes: failures met on the way

Each entry is a design failure met while building rhotick, with its cause and its fix. Figures name the
bench and corner that showed them (`signoff sim signoff/rhotick.toml BENCH --corner CORNER`, schematic,
unless the entry says extracted). The drawn core's own failures are in `doc/layout-notes.md`; the crossings
of the ranges in `doc/crossings.md`.

## Wire loads written as plain capacitors
- Seen: the first top level and core wrote their wire loads as `C... cparasitic c=...`; ngspice reads a
  C line with a model name, and the kit's `cparasitic` is a subcircuit, so the netlist would not load.
- Fix: every wire load is an instance, `XCw... a vss cparasitic c=...`.

## Op-amp bench: "no lower output limit found"
- Seen: bench opamp at typical stopped with this error; the dc sweep (-0.7 to 0.7 V) ended with the output
  at 0.1 V while the input error was still under 1 mV, so the lower limit was never reached. The bench was
  wrong, not the circuit.
- Fix: the sweep runs from -0.7 to 0.9 V, so the output passes from 1.5 V to -0.1 V at every supply.

## Op-amp offset printed with its sign
- Seen: a negative systematic offset would meet the row's lone maximum by its sign (DR-4).
- Fix: offset_mv is the absolute value; offset_signed_mv is printed beside it for the record.

## Op-amp first draft missed at fast: offset -1.57 mV, A0 69.6 dB
- Cause: the NMOS second stage held the first stage's output o1 at 0.38 V while the mirror's diode node sat
  at 0.98 V; that difference over the first stage's gain is a systematic offset, and it left the NMOS
  cascode only 0.16 V.
- Fix: a PMOS common-source second stage (o1 within 0.1 V of the diode node at every corner), longer NMOS
  cascodes (4u/1u) and 0.27 V on the folding sinks. Now 0.17 mV and 80 dB at fast (bench opamp).

## Phase margin 55 degrees at fast with S2 closed
- Cause: the second-stage PMOS (4u/0.3u) was too weak for the C2 + C1 load, and the nulling resistor
  (6 kohm) left the zero in the left half-plane too far out.
- Fix: second stage W = 8u and Rz about 10.4 kohm: 71 degrees at fast (bench pm).

## Nulling resistor as one wide rppd: singular matrix at its inner node
- Seen: Rz as rppd w=1u l=40u gave a "singular matrix" warning at node rz.
- Fix: w=0.5u l=20u, the same value, with no warning.

## pm bench with 1 G DC paths: no unity-gain crossing at fast
- Cause: at 85 C a few nA of junction leakage on the summing node through 1 G drove vctl to 0 V, so the
  op-amp sat at its rail.
- Fix: 10 Meg bench-only DC paths across C2; they act below 20 kHz, three decades under the crossing.

## Flip-flop beside the supply inductance: timestep too small
- Seen: bench vco stopped in about half of its transient runs with "Timestep too small ... trouble with
  node vdd1" (the node between the bench's 0.5 ohm and 1 nH), at the instant ck4 clocked div2's kit
  flip-flop; at slow, with a 2 ns step limit as well. Scratch runs of the same deck: it ran with div2 on
  a supply of its own, or with the 1 nH replaced by a resistor; 20 pF of MOS decoupling on vdd, 1 pF on
  vdd1, rshunt, gmin or maxord did not cure it.
- Cause: a convergence failure of the simulator, not of the circuit: the flip-flop's stacked internal
  nodes switch within tens of picoseconds while the supply lead rings, and the default truncation-error
  control (trtol = 7) takes steps across the edge that Newton can't close.
- Fix: `trtol=1` in `[spice] options` (a tighter step control, about 1.5 times the run time) and a 2 ns
  step limit in the block benches; the failing points of the scratch runs at typical and slow then ran.

## Pulse generator bench read nothing
- Seen: bench pulsegen at typical: "the measure tdf, tdr, tw, t5rw found nothing".
- Cause: the thresholds were given as a waveform (vdd x 0.5 over the whole run), which meas can't take.
- Fix: a scalar threshold from `meas avg v(vdd)`, passed as `$&vh`.

## Reset at 5 MHz 19.99 ns
- Cause: d (14.2 ns), the gaps (8 ns) and pht (50 ns) came out longer than planned, leaving too little of
  the high half for phr at 2.5 f0.
- Fix: smaller timing capacitors (d cells 3.3 um, gap cells 2.3 um, pht cell 7.6 um square): reset 33 to
  36 ns over the corners (bench pulsegen).

## S1 as a single device could not pass the charge current
- Cause: at slow and 1.08 V an NMOS S1 can't pass 1.6 uA above V_C1 of about 0.4 V, and a PMOS S1 fails
  below 0.35 V.
- Fix: S1 is a transmission gate (NMOS 0.3/0.13 on phc, PMOS 2/0.13 on phcb).

## Long-channel NMOS switches leak at fast
- Cause: the kit's long-channel NMOS, with their lower threshold, leak about 7 nA/um at fast and 85 C.
- Fix: S1's NMOS and S3 are narrow short-channel devices (about 0.26 nA each); S2 stays long-channel for
  its gate drive at slow (DR-5) and is off only while C1 charges, when sum and C1 sit near each other.

## Charge mirror error 3.8%, then 2.3% at fast
- Cause: the kit's long NMOS change their current by 4 to 12% as Vds goes from 0.3 to 0.6 V; a
  resistor-biased NMOS cascode still left the copy and its cascode only 0.29 V at fast, one of them in its
  knee.
- Fix: cascoded NMOS copies biased by a stacked cascode diode; the NMOS copy draws from the PMOS diode's
  node for headroom at slow, and the PMOS cascode bias comes from a second branch. Mirror error now
  0.07% typical, 0.21% slow, 0.15% fast (bench fvc).
- Left open: this stack puts the iref pin at 0.71 to 0.86 V (0.785 V typical), so the bench's 100 Meg
  beside the pin takes 0.44 to 0.54% of Iref, above the 0.3% that the plan's frequency budget gives to
  source impedances. A pin near 0.5 V gave 1.3 to 2.3% mirror error. The loss is inside lock_error's
  3% and shows in the loop's figures.

## fvc bench figures that read the bench, not the block
- The mirror figure read S2's gate leakage (about 9 nA at fast with 1.3 V on its gate): S2's gate now has
  its own bench source, whose current is subtracted.
- share_pct read 102.6%: it was taken at pht's 50% fall, which includes S2's turn-off injection; it is now
  taken 1.5 ns before the fall.
- The mirror's dc sweep aborted at slow (the ramped copies at 0 V supply): replaced by a stepped sum source
  inside one transient run; a ramped sum had added C1 dV/dt (66 nA, 4%) to the figure, so each step is read
  at its flat end.

## vco lock point moved 0.26 V over the corners; fmax missed at fast, floor at slow
- Seen (bench vco, first cut): vctl at lock 0.600 V typical, 0.669 V slow, 0.412 V fast; f(0.25 V)/f0
  1.226 at fast (row vco_fmax, at least 1.3) and f(vdd - 0.2 V)/f0 0.700 at slow (row vco_floor, at most
  0.6).
- Cause: I_I = (vctl - Vgs)/Rdeg carried the V-to-I device's threshold, which falls at ff and 85 C and
  rises at ss and -40 C, plus the ring's larger lock current at fast, straight into the lock point.
- Fix: a matched device B on an internal voltage vx (a copy of ib through rppd) sinks
  I_B = (vx - Vgs_B)/Rb from the subtraction node, so a threshold shift moves I_B with I_A; Rb < Ra also
  covers the extra lock current at fast. Lock now 0.657 / 0.599 / 0.606 V, fmax_ratio 1.850 / 1.576 /
  1.709, floor_ratio 0.371 / 0.462 / 0.319 (typical / slow / fast, bench vco). Attempts: the first cut
  (figures above); B with I0' 0.96 uA, floor ib/5, Rb 700 squares (all rows met, typical lock 0.631 V);
  the final one with the floor at ib/4, I0' 0.92 uA, Rb 680 squares, for more margin on the fast floor
  and the slow fmax.

## Floor and reference copies off at the corners
- Seen in a scratch dc study: the narrow 0.4u/4u floor copy gave 0.26 to 0.44 uA against 0.32 uA, and vx
  came out 0.33 V at slow where 0.45 V was meant.
- Fix: a 1:1 NMOS copy into a multi-finger PMOS diode; every ratio is a finger count.

## vco bench runs too short or aborted
- The vdd - 0.2 V point ran out of time at typical (the ring at its floor, about 1.2 MHz): its run length
  was sized from the 0.85 V point's period; it is now sized for 0.15 f0.
- The lock-point run stopped at slow with "timestep too small" on vdd1 during the supply ramp with 2 ns
  steps; that run now uses 1 ns steps.

## The whole loop simulates far slower than the plan's CI budget
- Seen: bench loop at typical took 30 minutes of one core for 80 us (first cut, 45-minute time-out
  needed); 10 us of the loop took 160 s (1 ms a Newton iteration over about 200 PSP devices, 3300 time
  points a microsecond, most of them at the kit cells' edges). The plan (DR-7) counted 5 minutes a loop run.
- Partial fixes: the op-amp's repeated unit devices are one device each with the units as fingers
  (54 devices to 22, same figures); the loop records 60 us and starts from vctl's top rail, which also
  serves DR-1, so no separate start-up bench is run; drift runs its temperatures one after another.
- Left open: reltol 1e-3 or the default trtol would halve the time, but both stop with "timestep too
  small" (docs: "Flip-flop beside the supply inductance"); the sign-off run stays well over the 30-minute
  aim.

## Ripple bench at slow stopped: timestep too small
- Seen: in the sign-off run of commit cb29adc, bench ripple at slow (ss, 1.08 V, -40 C) stopped at 39.6 us,
  9.6 us into the ripple, with "Timestep too small ... trouble with node vs1" (the node between the
  bench's 0.5 ohm and 1 nH), although `trtol=1` is set; typical (0.81%) and fast (0.63%) ran through.
- Cause: the same simulator convergence failure as "Flip-flop beside the supply inductance", met here
  at a 2 ns ripple edge (entry "Timestep too small in the whole loop: a NaN that every retry starts from").
- Later runs at slow stopped the same way 1.1 us (design run, extracted core), 4.4 us (sign-off runs of
  commits d788a6a and d5eb9e1, schematic core) and 18.7 us (`signoff sim ... ripple --corner slow`,
  reduced extracted core with KLU, 2026-12-24) into the ripple.
- Fix: the ripple deck limits its step to 0.5 ns, four steps on each 2 ns edge of the ripple. Scratch runs
  of that last deck at slow (2026-12-24): with a 0.5 ns step limit it ran through in 1093 s (dev_pct
  0.80%); with trtol 0.5 in place of 1 and the 2 ns limit, also through, in 1216 s (0.84%). One run each: the
  failure is a divergence that moves with the step sequence, so a limit that ran once is evidence, not a
  proof; the sign-off run shows whether it holds at every corner. The ripple at the pin reads 44 mVpp in
  both: the lead's ringing at each edge adds to the 30 mVpp source, so the pin sees the ripple in full.

## Near-lock start is not near lock
- Seen: bench ripple at typical (design run, quiet reference at 10 to 20 us) read 4.08% because the clock
  was still settling: it overshot to 2.29 MHz at 8 us and came within a few tenths of a percent of
  2.02 MHz only after about 25 us.
- Cause: the .ic on vctl and sum is set while the supply is at zero; during the ramp, before the op-amp's
  bias (filtered with a time constant of 1 us in fvc) is up, its output moves and C2 loses the charge.
- Fix so far: the ripple bench takes its quiet reference at 20 to 30 us (0.81% typical, 0.63% fast in
  the sign-off run). mc and drift still average 20 to 30 us of a 30 us record; a start that keeps C2's
  charge (bias up before the loop closes) is left open.

## Timestep too small in the whole loop (not solved; trtol=1 stays)
- Later: the divergence was traced to its two triggers (entry "Timestep too small on the SoC domain's
  supply: where the NaN comes from").
- Seen: with ngspice's default truncation-error control (trtol = 7), every whole-loop deck stops with
  "Timestep too small ... trouble with node vs1" (the node between the bench's 0.5 ohm and 1 nH) within 1
  to 12 us. Scratch runs of the loop deck at typical, 12 us from vctl's top rail, and of the near-lock
  deck at all three corners, 6 to 20 us each, on 2026-12-23:
  - trtol 7 with reltol 1e-4 (gear or trap), abstol 1e-10, vntol 1e-5, itl4 30 or 100, maxord 2, the
    kit flip-flop's place taken by the project's own divider (below), the cap_cmim series resistor
    removed, the 1 nH replaced by 1 mohm: all stop, at 3.8 to 10 us.
  - Each block on an ideal copy of the supply in turn, the rest on the lead: all stop. Every block but
    div2 on an ideal supply, div2 (flip-flop alone, its buffers on the ideal supply) on the lead: stops.
  - The supply straight from an ideal source (no lead): runs through.
  - 1 nF of domain decoupling at the pin or behind the lead, or a 1 ohm grid from a decoupled node:
    runs through in some cases and stops in others (typical near-lock stopped at 8.7 and 11.5 us, the
    last with trtol=1 too); a 0.5 or 1 ns step limit in place of 2 ns: stops at slow and fast.
  - reltol 1e-3 (the default): the divider toggles wrongly or the clock stops, with either flip-flop.
- What the records show: at the failing instant the flip-flop is static and its clock edge is just
  beginning after a 2 ns step; Newton then fails at every smaller step down to 2.5e-21 s, so the failure is
  not an edge too fast to resolve but a step from which the simulator does not recover. The node that it
  names is only the first unknown of the supply path that fails the convergence test: with the lead
  removed it names vdd instead.
- What it costs: between edges the lead's 1 nH with the pin's few pF rings near 2.5 GHz with a Q near 30
  (0.5 ohm), and each logic edge sets it ringing for 10 to 20 ns; with trtol=1 the simulator follows that
  ringing in steps of 3 to 7 ps. The near-lock loop takes 4600 time points a microsecond, about 20 s of
  one core (scratch runs at typical; 14 s from a power-up, where the ring is slow for a while). 1 nF at the
  pin damps the tank (Q about 2) and halves the time points, but did not stop the failures, so the bench
  keeps the plan's lead alone.
- Left open: trtol=1 stays in `[spice] options`. It is a global setting that stands in for a cause not
  found; the sign-off run is therefore well over the 30-minute aim (README, CI time).

## Timestep too small in the whole loop: a NaN that every retry starts from (cause narrowed; trtol=1 stays)
- Later: where the NaN comes from (entry "Timestep too small on the SoC domain's supply: where the NaN
  comes from").
- Runs: scratch copies of the mc deck at typical (mismatch sample 1, near-lock start, schematic core), 3 us
  and 14 us, ngspice's default trtol (7) unless said, 2026-12-24.
- What fails: with `set ngdebug` the failing point prints "non-convergence, node vs1 is nan" at each retry.
  The step is not too small for an edge: the Newton solution holds a NaN, and the smaller steps never leave
  it. ngspice starts an OSDI device's iteration (the kit's PSP103 and r3_cmc are OSDI models) from the last
  solution vector, and after a failed attempt that vector is the failed iterate, where the built-in models
  would restart from their stored states. Once one iterate is not finite, every retry begins there. The
  last accepted point before the failure (0.925 us) holds no node out of its rails; the ring's last stage
  and its output inverter were mid-edge.
- Where it needs the supply's impedance:
  - The supply ideal at the pin (the lead's 0.5 ohm and 1 nH as 0 V sources): 14 us ran through, at 7.9 s
    of one core a microsecond (trtol=1 with the lead: 20 s).
  - The lead in, 0.5 ohm without the 1 nH: stopped at 1.45 us; 5 ohm: 1.19 us; 1 mohm: 3 us ran.
  - Only the vco on the lead (every other block and the clock load on an ideal copy): stopped at 1.3 us.
    With the vco's bias, its ring or its output inverter moved to the ideal copy as well, 14 us ran; with
    its four dummy gate loads moved instead, it stopped at 10.3 us. The failure follows any change of the
    step sequence, as a divergence does, not one device.
  - Not cured, all with the lead: the rppd (r3_cmc) replaced by ideal resistors of the same value (0.13 us);
    KLU in place of the sparse solver (0.42 us); trap (0.82 us); rshunt 1e9 (0.38 us); gmin 1e-10
    (0.67 us); 1 nF with 0.1 ohm at the pin (7.0 us); trtol 5 (0.16 us).
- With trtol=1 and KLU the 14 us ran with the plan's lead (320 s, 4760 time points a microsecond), with
  1 nF and 0.1 ohm at the pin (207 s, 3040 points a microsecond) and with 100 pF and 1 ohm (259 s). The
  time-point histogram of the lead's run (3 us): 7030 of its 11890 steps are 1 to 10 ps long and cover 35 ns
  of the 2.5 us, the lead's ringing after each edge.
- Left open: the divergence itself is inside the simulator and the kit's models. trtol=1 keeps the steps
  short at the edges, and so the iterates near the solution; it stays in `[spice] options`. A decoupler at
  the pin would save about a third of the time, but the earlier runs with 1 nF still stopped at random
  instants (entry above), so the benches keep the plan's lead. The CI time stays over its aim (pending row
  ci_time).

## Kit flip-flop in the loop
- Seen: with reltol 1e-3 the kit's sg13g2_dfrbp_1 toggled wrongly in the loop (periods of 90 to 2000 ns
  where 490 ns were right); its RESET_B came from a tiehi cell whose diode node floats, and its reset
  stack holds nodes that float while their clock device is off.
- Fix: div2 is the project's own static transmission-gate toggle flip-flop without reset, whose storage
  nodes are each driven through a gate that is on from an always-driven inverter. At trtol=1 its loop
  gives the same clock as the kit cell's to 0.1 ns (scratch loop runs at typical, 12 us, both cells); it
  did not cure the timestep failure above. Bench div2 at the crossings: duty 50.004 to 50.006%, 0.39 to
  0.65 uA (doc/crossings.md, first run).

## Near-lock start
- The earlier near-lock start set vctl and sum by .ic while the supply stood at zero, and lost C2's charge
  during the ramp (entry "Near-lock start is not near lock" above).
- Fix: mc, drift and ripple start with the supply, Iref and Vref at their full values from an operating
  point solved with the loop's state set: vctl, sum, C1, the ring's nodes (one stage set against its
  input, so it runs from the first step) and the divider's latches (bench/near_lock.sp). The loop then
  removes about 0.16 of its error a cycle from the first cycle on (scratch runs at the three corners).
- The first lock values of vctl were those of the vco bench (0.66 / 0.60 / 0.61 V); the clock then
  started 9 to 15% from lock, since the ring's bias in the loop is not the vco bench's. The values are now
  those at the end of 20 us near-lock runs (0.640 / 0.611 / 0.622 V; typical / slow / fast).
- Records: mc and drift 14 us, the mean of the last 8 periods; ripple 12 us quiet, then 20 us of ripple;
  loop 32 us from power-up; startup 20 us. Each mc sample prints window_drift_pct, the move of the clock
  inside its averaged window.
- Short record against long, once, at typical (scratch run of the mc deck, mismatch sample 1, schematic
  core without wire loads, the lock values above, 20 us, 2026-12-23): the clock started at 514.7 ns, 5.7%
  from this sample's lock of 487.0 ns, and closed about 0.13 of its error a cycle. The mean of the 8
  periods ending at 14 us is 2.05081 MHz; of the 8 ending at 20 us, 2.05308 MHz: the short record reads
  0.11% low, so its window has not settled to 0.05% (17 us would be needed from a 5.7% start). Since the
  error is a fixed share of each sample's distance from the start, it shrinks sigma by about that share
  of the spread, a few hundredths of a percent of a 1.1% sigma. Not met: pending row `mc_window`.

## Extracted core in the loop
- Seen: the sign-off run of 2026-12-23 with the extracted core in every loop bench (signoff/rhotick.toml with
  core's layout key) took 1463 to 1593 s for each 32 us loop run and 836 to 982 s for each 14 us mc sample,
  46 to 64 s of one core a microsecond, eight runs at a time on 8 cores: 2.3 to 2.7 times the schematic's.
  The extracted core has 111 MOS where the schematic has 47 multi-finger devices, 58 rppd segments where it
  has 8 folded resistors, and 821 wiring capacitors. The whole configuration would have needed about 900
  core-minutes, past CI's 120-minute limit on 8 cores; the run was stopped after the three loop runs and 18
  mc samples. Its loop figures (extracted core): freq 2.02138 MHz, lock_error 1.07 / 0.64 / 0.92%, lock_us
  9.68 / 19.50 / 9.89 us, idd 70.9 / 64.9 / 78.2 uA (typical / slow / fast).
- First fix (commit d788a6a): the loop benches simulated the schematic core, and signoff/core.toml judged
  the drawn core alone (DRC, LVS, row balance extracted). C1 is sized for the schematic (2 x 18.045 um,
  0.994 pF with the node's junctions), so the drawn node, with 23.7 fF of extracted wiring, is 1.02 pF.
- Cause of the cost, found later (scratch runs of the mc deck at typical, 3 us, trtol=1, 2026-12-24): the
  schematic core ran in 59 s, Magic's extraction in 112 s, of which the sparse solver's factorisation was
  the largest growth: the 691 wiring capacitors between signal nets make the matrix denser (factor time
  18 s against 2.4 s, with fingers and segments already merged). With KLU (`klu` in `[spice] options`) the
  factorisation takes 3 s and the clock's edges agree with the sparse solver's within 0.01 ns.
- Fix: every loop bench simulates the drawn core, Magic's extraction reduced by layout/reduce_pex.py
  (`make extract`): 111 MOS fingers as 40 devices, 58 rppd segments as 6 resistors, 821 wiring capacitors as
  691 (parallel ones added), 1257.8 of Magic's 1259.6 fF. signoff matches it against the schematic and Magic's
  capacitance.
  The 3 us run took 62 s with KLU (the schematic core 59 s). The reduction drops the contact resistance of
  each joint of a resistor's segments (140 ohm, 0.6% of the longest); the converter's balance on bench core
  reads 1.9689 MHz with Magic's netlist and 1.9687 MHz with the reduced one (typical). In the loop, 12 us from
  the same start (mc deck, typical, sample 1, KLU, scratch runs): Magic's netlist 565 s, the reduced one
  389 s; the last 8 periods' mean 1.96599 and 1.96266 MHz, both still settling, 508.4 and 508.6 ns when
  extrapolated at 0.84 a cycle: 0.04% apart.
- The drawn core's clock is about 3% lower than the schematic's (mc sample 1 at typical: 1.963 MHz against
  2.03 MHz), mostly C1's node: the balance bench reads 1.023 pF on the drawn node.

## Startup and ripple records too short (sign-off run of commit d788a6a)
- Seen: bench startup (power-up from vctl = 0) at typical and slow: "the last period is outside the lock
  band: the clock never settles". From 0 V the integrator slews vctl at the ring's fastest clock (306 ns
  periods) and the clock reaches 2% of its lock only at about 17 us at typical, so a 20 us record has no
  settled last 20 periods. Bench ripple at typical: "ripple record 20.0 us, under 20 us": 12 to 32 us is
  20 us less a rounding.
- Fix: startup records 34 us, ripple 32.5 us. Not run again before the end of this change.

## The clock gate untimed in the stock flow
- Failure: in the first runs of `flow/run.sh` the output gate `clk_gated = clk & gate_en` had no timing
  check at all. OpenSTA infers a clock-gating check only on a gate that drives registers; this one drives
  only a port, so a late or early `gate_en` (a short or split pulse) would have passed the flow unseen.
- Fix: `flow/constraint.sdc` sets a data check on the gate's own pins (found from the net `gate_en`, with a
  stop if that net has not exactly one load) with multicycle exceptions that pair the enable's falling-edge
  launch with the gate's next rising edge (setup) and its own falling edge (hold). In the design run of
  2026-12-23 it was timed: hold 0.38 ns (slow), 0.13 ns (fast).

## The flow's derate read off the data part of the path
- Failure: the first measurement of derate_pct timed only the data part of the worst path; on the hold path
  that is a wire of 0.15 ps, and the ratio read 4.5 to 5.7%.
- Fix: `flow/final_timing.tcl` times each corner's worst path from the clock edge through the tree with the
  derates and again without them, and reads the ratio: 5.000% late and early in the design runs of
  2026-12-23.

## Model bench: vco windows too short at slow
- Failure: at slow the model bench stopped with "vco: 2 ring periods in 12.35 to 13.50 us, 3 needed".
- Cause: the vco deck's measuring windows (bench/model_vco.sp) were sized from the typical corner's periods.
- Fix: each window is 150 ns plus 4.5 of the longest period over the three corners.

## Model bench: the transistor loop's record too short at slow
- Failure: with a 14 us record the transistor loop at slow still rose 0.06% a period and read 1.82431 MHz,
  so error_pct read 0.406%; with 20 us it read 1.82951 MHz and 0.121% (design runs of 2026-12-23).
- Cause: the near-lock start at slow is about 7% from lock, and the loop removes about 0.16 of its error a
  cycle. In those runs the first transfer lifted vctl from 0.611 to 0.636 V within 0.2 us; a likely cause is
  that C1 starts empty while phc is already high, so the first charge is short (not tried: a start with ck
  high). This bears on the pending item mc_window too.
- Fix: the model bench records 20 us of the loop.

## Model powered up from vctl = 0
- Failure: the first model started its ring from vctl = 0 instead of the top rail of bench/loop.sp.
- Cause: the block that held the power-up state waited for a change of pwr_up, which never came when pwr_up
  was already 1 at time 0.
- Fix: the ring's process sets the power-up state itself when pwr_up is 1.

## Model temperature ramp read high
- Failure: a 2 ms ramp from -40 to 85 C read about 0.02% high against the model's locked values.
- Cause: the loop lags the ring's drift over a fast ramp.
- Fix: the ramp lasts 20 ms (scripts/model_records.py); the lag is then about 0.002%.

## Jitter bench: the noise analysis found no operating point
- Failure: the first runs of bench/jitter.sp (design runs of 2026-12-23) stopped with "Too many iterations
  without convergence" in the noise analysis's own operating point, after `op` alone had needed dynamic gmin
  stepping.
- Cause: the ring's only DC solution is its metastable one, every stage at its trip point with the loop
  gain of five stages around it; from the default start the solver wanders between the rails.
- Fix: a .nodeset at vdd/2 on the five ring nodes starts the solver at that point; no tolerance was changed.
  That operating point is also the one the estimate wants: a stage at its trip point is a stage in a
  transition.

## Near-lock start: the vctl values moved to the locked ones (one attempt on mc_window, not taken)
- Run: bench mc at slow with two mismatch samples (`signoff sim signoff/rhotick.toml mc --corner slow
  --samples 2`, schematic netlist, 2026-12-24), once as committed and once on a scratch copy whose
  bench/near_lock.sp starts vctl at the locked values that the model bench read (0.651 / 0.596 / 0.600 V for
  0.640 / 0.611 / 0.622 V).
- Figures: window_drift_pct 0.269 to 0.365% as committed, 0.200 to 0.303% with the locked values; freq_mhz
  1.7956 to 1.7971 and 1.7977 to 1.7990 MHz.
- Reading: the start value of vctl is not the main cause. The loop removes about 0.15 of its error a cycle at
  slow (g = (C1/C2) Vref |dlnf/dvctl| = 0.198 x 0.4 x 1.89), so 0.2 to 0.3% left after 20 to 28 cycles
  means a start about 7% from lock: the kick of the first, short charge phase (C1 starts empty while phc is
  already high) is the larger term. Next: start with ck high and the pulse generator in its reset state,
  so the first charge is a whole half period. Not committed: the change was not run through CI.

## Near-lock start: the first charge phase, and vctl by temperature (mc_window, attempt 2)
- Cause found: the near-lock start set ck low with phc already high, so C1 charged only until the ring's
  first edge, a fraction of a period: the first transfer then moved vctl as if the clock were far off.
  Later runs also showed that a vctl taken at the corner's temperature does not suit the drift bench's other
  temperatures: at slow the lock moves 1.04 mV a degree, and from the corner's value the -40 to 85 C starts
  were 0.1 to 19% off lock (drift bench of the sign-off run of commit d5eb9e1: up to 16% at fast).
- Fix (bench/near_lock.sp): the operating point has ck high, so the pulse generator stands in its reset
  phase and ck's first fall starts a whole charge phase; vctl is the locked value at the corner and the
  temperature tnl, a quadratic through the values that bench/lock_vctl.py (bench lockv, no row) read at the
  five temperatures on the extracted core; bench/drift.py sets tnl for each temperature.
- Runs (`signoff sim`, reduced extracted core, 2026-12-24):
  - lockv at slow, started from the fitted values: every start within 0.25% of lock; the last 8 periods of
    18 us moved by 0.003% at most. The locked clock: 1.77503 MHz at -40 C, 1.78411 at 27 C and 1.78797 at
    85 C: 0.51% drift at slow, settled (the sign-off run of commit d5eb9e1 read 0.74% from unsettled
    windows).
  - mc at slow, two samples, ck-high start, 14 us: window_drift_pct 0.13 and 0.23% (against 0.27 to 0.37%
    before), the samples starting 4.3 and 6.8% off lock; vctl started at 0.611 V, the lock of the run
    without mismatch at -40 C. mc at typical, two samples, 30 periods, vctl from the fit: 0.034 and 0.051%.
  - mc at typical, four samples, 40 periods with vctl written: the samples started 3.5, 5.6, -4.0 and 3.5%
    off their own lock, although vctl started at the lock of the run without mismatch: the ring's mismatch
    moves its frequency at a given vctl by several percent, and the loop takes that out. The means of the 8
    periods ending at period 30 were 0.026 to 0.039% from those ending at period 38.
- Records: mc 36 periods (from an 11% start, the largest expected in 30 samples, the window's mean is within
  0.05% of lock at slow); drift 30 periods (starts within 0.3%).

## Sign-off run of commit c28a955: its cost, and the power-up benches' operating point
- Seen: `.ci/run` on a clean clone took 102.0 minutes on 8 cores and 611.3 core-minutes (commit d5eb9e1:
  73.4 and 438.9). Core-seconds of its benches: mc 14012 (30 samples of 18 us, 467 s each: 26 s of one
  core a microsecond with eight runs at a time), drift 6761, ripple 3290, startup 3012, model 2391, loop
  2075, fvc 1542, vco 1420, pulsegen 504. The schematic-only block benches vco and fvc took 20 to 30% more
  than in the run of commit d5eb9e1 with the same decks, so part of the growth is the machine's load; the
  rest is mc's longer record (36 periods for 14 us), the extracted core (about 1.06 times the schematic's
  cost in a quiet run) and the ripple deck's 0.5 ns step limit. The faults check took 22 minutes after the
  spec check, most of it mirror_wide's loop run alone (its clock at 3.7 MHz has twice the edges).
- Not fixed: pending row ci_time. The record lengths follow from the loop's 0.16 to 0.18 of its error
  removed a cycle and the ring's mismatch (mc samples start 3.5 to 5.6% off); a smaller C2 would shorten
  every record, and was not tried.
- Seen in the same run: signoff noted for the benches loop and startup, the two power-ups, "an operating
  point converged only by ngspice's transient fallback, so a node may float or be unsettled". Both start
  with the supply source at 0 V and vctl set by .ic to its rail (loop) or to 0 V (startup). Not examined
  further; their figures (lock_time, lock_time_low, freq, lock_error, idd) come from the record after the
  supply ramp.

## A smaller C2 against the records' length (design runs only; the circuit keeps 5 pF)
- Why: every record of the loop benches is set by the loop's settling, 0.16 to 0.18 of the error removed a
  cycle with C2 = 5 pF, and the records are most of CI's time (pending row ci_time).
- Runs (scratch clone, schematic core, C2 as five units, 2.5 pF, 2026-12-24): pm 84.6 deg at typical and
  77.8 deg at fast (72.5 with 5 pF); mc at typical, two samples, 40 periods: the error fell by 0.63 to 0.68 a
  cycle (0.82 with 5 pF), window_drift_pct 0.0004 and 0.0009%; loop at slow from vctl's top rail: lock
  13.4 us (11.5 with 5 pF; the clock overshoots by 3% and comes back), lock_error 0.69%.
- Reading: half the cycles to settle, so the mc, drift and ripple records could be about half as long. Not
  taken: it redraws the common-centroid capacitor array (C1's two units with five of C2's), and every row
  would have to be run again on the extracted core.

## The loop removed a sixth of its error a cycle: the ring's slope raised (DR-14)
- Seen: g = (C1/C2) x Vref x |dlnf/dvctl| = 0.08 /V x 1.9 to 2.1 /V = 0.15 to 0.17, so every loop record
  needed 25 to 36 cycles to settle to 0.05%, and the sign-off run of commit c28a955 took 611 core-minutes.
- Cause: the V-to-I device's degeneration (Ra, 1120 squares of rppd) set the ring's slope at lock; C1, C2
  and Vref are the specification's.
- Fix (circuit/vco.sp): Ra 450 squares, I0' 0.9 of ib (was 0.575), Rb 600 squares (was 680). A DC study of
  the ring current against vctl (scratch deck, schematic vco, 2026-12-24) showed the trade: with Ra alone
  lowered, the lock fell to 0.33 V at fast, where the V-to-I device still conducts at 0.25 V and the ring's
  maximum came to 1.33 of its lock current (row vco_fmax: 1.6 at least, DR-21); raising I0' moves the lock
  to 0.44 to 0.54 V and the maximum to 1.8 to 2.2 times the lock current. A narrower V-to-I device (1u/2u,
  1u/4u) lowered the slope through its 1/gm and did not move the lock, since B tracks it.
- Bench vco on the new ring (design runs, schematic, 2026-12-24):

  | corner | vctl at lock | slope /V | fmax_ratio | floor_ratio | S | idd uA |
  |---|---|---|---|---|---|---|
  | typical | 0.508 | 4.72 | 2.23 | 0.371 | 0.35 | 15.9 |
  | slow | 0.544 | 4.38 | 2.03 | 0.394 | 0.89 | 12.9 |
  | fast | 0.434 | 4.28 | 1.86 | 0.318 | 0.66 | 20.9 |

  g = 0.08 /V x slope: 0.38 / 0.35 / 0.34.
- An rppd (510 squares) and a 2 pF cap_cmim to vss now filter vctl at the V-to-I gate, a pole near 0.6 MHz,
  against the op-amp output's ripple (DR-18); the integrator's once-a-cycle step passes within the cycle
  (tau about 0.27 us against 0.5 us). The model's vco deck settles 2 us after each step for it.

## Bench vco: 'timestep too small' once on the SoC domain's supply
- Seen: the first run of bench vco with the supply fed as the SoC's domain (lead, 1 nF with 0.1 ohm, 1 ohm of
  grid; design run at typical, 2026-12-24) stopped at the 0.85 V point with "Timestep too small ... trouble
  with node vdd1" (between the lead's 0.5 ohm and 1 nH), with trtol=1; slow and fast ran through.
- After the bench was cut to 5 periods a point (shorter runs, so another step sequence) all three corners ran
  through (3.4 min each, 2.8 to 2.9 core-minutes). This is evidence that the failure moves with the step
  sequence (the divergence of "Timestep too small in the whole loop: a NaN that every retry starts from"),
  not a cure; the sign-off run shows whether it holds.

## Lock vctl table for the steeper ring
- Seen: the near-lock starts' vctl table (0.60 to 0.68 V) was the old ring's; on the new ring it would have
  started the loop 40% or more off lock.
- Fix: bench lockv at the three corners (design runs, extracted core, 2026-12-24, 12 us records, starts at
  the vco bench's lock with a guessed temperature slope, up to 5% off): vctl at lock 547.9 / 557.1 / 563.5 mV
  (slow at -40, 27, 85 C), 526.4 / 517.5 / 510.5 mV (typical), 476.8 / 458.9 / 446.0 mV (fast); quadratic
  fits in bench/near_lock.sp with residuals under 0.1 mV. Locked frequencies of those runs: 1.7749 MHz at
  slow and -40 C (2.37% under Iref/(2 C1 Vref) with C1 x 1.1; the old loop bench's 1.87% read an unsettled
  window, DR-24), 1.9735 MHz at typical, 2.1891 MHz at fast and 85 C.
- Cost: the 15 runs took 81 core-minutes with the bare lead (about 26 s of one core a microsecond, with 15 runs and other
  design runs sharing 8 cores); 35,000 of the 61,000 time steps of the typical 27 C record
  were 1 to 10 ps long, the lead's ringing after each edge (DR-15).
- The model's vco deck (bench/model_vco.sp, 29.1 us, the same supply) stopped the same way at typical, 27.3 us
  in, at 2 ns steps (design run of bench model, 2026-12-24). With a 0.5 ns step limit it ran through (110 s);
  bench model at typical then read error_pct 0.059% (f_model 1.9724 MHz, transistors 1.9735 MHz, window
  drift 0.0015%, extracted core).

## Step control on the SoC domain's supply (trtol=1 stays; the power-up deck limits its step to 0.5 ns)
- Why: the bench supply is now the SoC's shared domain (the plan's design review, DR-15; bench/fixture.sp): the
  lead's 0.5 ohm and 1 nH into 1 nF with 0.1 ohm, then 1 ohm of grid to the pin. The bare lead rang at each
  logic edge and trtol=1 followed it in steps of a few picoseconds; the domain's decoupling damps it.
- Runs: bench mc (near-lock start, 36 periods, the nominal sample: `signoff sim CONFIG mc --corner CORNER
  --samples 0`, extracted core, 2026-12-24), from a scratch configuration equal to signoff/rhotick.toml but
  for its [spice] options; three runs at a time on a machine shared with other jobs, so wall times carry its
  load. Time points a microsecond are the records' rows (every accepted point is written).
  - ngspice's default trtol (7): stopped with "timestep too small ... trouble with node vs1" (the node
    between the lead's 0.5 ohm and 1 nH) at 1.41 us at typical, 3.73 us at slow and 2.41 us at fast, after
    19, 38 and 30 s, at 1510, 1480 and 1790 time points a microsecond.
  - trtol=1: ran through at every corner: 3045, 2755 and 3477 time points a microsecond, 318, 304 and 316 s
    for 18, 19.8 and 16.2 us (16 to 20 s a microsecond); 1.9743, 1.7753 and 2.1914 MHz at typical, slow and
    fast (window_drift_pct 0.0008, 0.0004 and 0.0002%).
  - The same deck at slow on the bare lead (the fixture before, trtol=1): 4922 time points a microsecond,
    419 s (21 s a microsecond), 1.7750 MHz. The domain's supply takes 44% fewer time points at slow (the
    bare lead's near-lock loop took 4760 a microsecond at typical; entry "Timestep too small in the whole
    loop: a NaN that every retry starts from").
- Seen, then: the power-up deck (bench/loop.sp, from zero, 45 us) at slow with trtol=1 stopped the same way
  at 15.2 us with the 2 ns step limit of the other loop decks (2155 time points a microsecond up to there),
  and at 12.2 us with a 1 ns limit. It ran through with a 0.5 ns limit (3557 time points a microsecond,
  635 s) and with trtol 0.5 and 2 ns (3205, 693 s); the two records' figures agree within 0.01% (1.7754 and
  1.7755 MHz, lock_us 20.74 us in both). The rail starts at slow (bench/startup_top.sp and startup_low.sp,
  45 us, trtol=1, 2 ns) ran through: 2655 and 2997 time points a microsecond, 602 and 623 s.
- Cause: the one of the entry above: a Newton iterate that goes non-finite at a clock edge, and every retry
  starts from it. The bare lead's picosecond steps kept the iterates near the solution everywhere; the
  decoupled supply lets the simulator take longer steps, and the divergence comes back in some runs.
- Fix: trtol=1 stays in `[spice] options` (the default stopped the mc deck within 4 us at every corner).
  The power-up deck limits its step to 0.5 ns, as the ripple deck does. One run each: the failure is a
  divergence that moves with the step sequence, so a deck that ran once is evidence, not a proof; the
  sign-off run shows each loop deck at every corner.

## g from the power-up record read the bias, not the loop
- Seen: bench loop at slow (design run, 2026-12-24, extracted core, the ring of slope 4.4 /V, power-up from
  zero) printed g = 0.255, under row loop_g's 0.3; its error fell by 0.76 a cycle from 2% down to 0.01%
  (13.8 to 25 us). The start from vctl = 0 with the supply up (bench startup_low, same corner) printed
  g = 0.49: its error fell by about half a cycle (-4.76, -2.63, -1.41, -0.73, -0.37, -0.19, -0.09%).
- Cause: after a power-up the converter's mirror gate line, low-passed to vdd with a time constant of a
  few microseconds (circuit/fvc.sp, DR-3), is still settling, and the lock point moves with it; the tail of
  the power-up record is that time constant (about 2 us), not the loop.
- Fix: row loop_g reads g from the start at vctl's top rail with the supply up (bench startup_top), whose
  bias stands from the operating point. bench loop still prints its g.
- The measurement fits the error's envelope (the largest error still to come), since the vco's input
  filter is a second pole and a near-lock start overshoots once (mc samples of a 6 us copy of bench mc at
  typical: 5.79, 1.74, 0.29, -0.13, -0.17, -0.12, -0.07%).

## Default step control on the SoC domain's supply (mc, new ring)
- Runs: a 6 us copy of bench mc at typical (near-lock start, extracted core, the ring of slope 4.7 /V,
  the SoC domain's supply), the first 8 to 23 mismatch samples, 2026-12-24: trtol=1 ran through every
  sample (2960 to 3120 time points a microsecond); trtol=2 stopped with "timestep too small" in 2 of 16
  (2340 to 2460 points a microsecond); trtol=3 in 14 of 23; the default trtol with a 0.5 ns step limit in 5
  of 16. trtol=1 stays.
- The same runs give the mismatch samples' starts against their own lock: 2.8 to 10.3% in eight samples,
  12.4% in one more; every sample within 0.05% after 8 to 10 cycles (bench mc now 18 periods).

## Ripple on the steeper ring: the in-loop term through the vco's control (DR-18)
- Runs: bench ripple at the three corners (design runs, 2026-12-24, extracted core, the ring of slope 4.3 to
  4.7 /V with its 0.6 MHz input filter, the SoC domain's supply, 30 mV source):

  | corner | dev_pct | vctl per-period mean, mV | vg (vco gate) per-period mean, mV | vg pk-pk, mV | V_C1 move, mV | converter's own error, % | pin plateau step, mV |
  |---|---|---|---|---|---|---|---|
  | typical | 0.839 | 2.57 | 1.70 | 3.74 | 4.53 | 0.137 | 29.999 |
  | slow | 1.157 | 3.29 | 2.75 | 4.38 | 5.17 | 0.202 | 29.999 |
  | fast | 0.871 | 2.74 | 1.73 | 4.02 | 3.28 | 0.053 | 29.998 |

- Reading: the vco gate's per-period ripple times the ring's slope (2.75 mV x 4.4 /V = 1.2% at slow) is most
  of the deviation; the converter's own per-cycle error is 0.05 to 0.2%. The filter cut vctl's 74 to 125 mV
  peak to peak to 4 mV at the gate, but the per-period mean, the part that the ring integrates, only by a
  third (the pole at 0.6 MHz against the ripple's 3.3 MHz and its alias). Row ripple_vctl (1 mV) is missed at
  every corner and ripple_stretch (1%) at slow: both pending. The plan's other half, an op-amp output stage
  that holds vctl to vss at the ripple's frequency, redraws the core (with DR-22).
- The pin's plateau step read 29.998 to 29.999 mV with a 30 mV source: the IP's current through the lead and
  grid. The bench's source is now 30.1 mV, so the pin sees at least the specification's 30 mV.

## Ripple split
- Runs: design runs of a scratch copy of bench ripple, commit 936f79e, extracted core, 2026-12-24, that also
  write vctl, C1's node (xfvc_c1), phc, sum and vref (dev_pct the same as in the sign-off run of commit
  c28a955); and design runs of a scratch deck of the vco with div2 alone, same date, schematic: bench vco's
  wiring and loads, bench fixture's supply lead with the ripple on it, vctl held at the loop's lock at the
  corner's own temperature (0.6640 / 0.6111 / 0.6160 V, bench/near_lock.sp's table; the loop runs sat at
  0.6646 / 0.6114 / 0.6162 V) by an ideal source through 10 kohm, ib 1.6 uA with 100 Meg and 1 pF, 12 us of
  ripple, once as the loop's run starts it and once each with the ripple started 1/8 to 7/8 of its period
  later. Each period is rising clk edge to rising clk edge, as measure reads it, against the mean of the
  last 8 quiet periods.
- Seen (typical / slow / fast):

  | figure | typical | slow | fast |
  |---|---|---|---|
  | dev_pct (loop) | 0.923 | 0.827 | 0.959 |
  | vctl per-period mean, max \|Δ\| (mV) | 3.56 | 4.17 | 4.11 |
  | of which sum's mean / C2's (mV) | 0.49 / 3.12 | 0.43 / 3.86 | 0.51 / 3.63 |
  | vctl at the rising clk edge, max \|Δ\| (mV) (at 3/4 of the period) | 6.2 (12.9) | 20.4 (8.4) | 3.6 (3.9) |
  | V_C1 before the transfer against the period, max (mV, %) | 1.44, 0.36 | 2.06, 0.52 | 1.55, 0.39 |
  | converter's per-cycle error e from C2's step, max (mV, %) | 10.3, 2.6 | 11.8, 3.0 | 9.2, 2.3 |
  | e, rms (mV) | 2.5 | 3.1 | 2.4 |
  | direct term, ring alone, same start (%) | 0.269 | 0.300 | 0.243 |
  | direct term, ring alone, worst of 8 ripple phases (%) | 0.275 | 0.363 | 0.458 |
  | shares at the peak period: direct / vctl through sum / converter (%) | 0.31 / 0.02 / 0.60 | 0.29 / 0.06 / 0.48 | 0.17 / 0.10 / 0.69 |
  | the same as shares of the peak | 33 / 2 / 65% | 35 / 7 / 58% | 18 / 10 / 72% |
  | fit dev = a·Δvctl_mean + b·e_(i-1) + r: a, R² | 2.07 /V, 0.92 | 1.12 /V, 0.38 | 2.16 /V, 0.78 |
  | fit's shares at the peak: vctl / converter / residual | 63 / 30 / 7% | 57 / 2 / 41% | 93 / 12 / -4% |

- How the shares are read: vctl = V_C2 + sum at every instant, and V_C2 holds between transfers. e is the part
  of C2's step at each transfer that the period does not explain: step = -0.206·(V_C1q·(T_i/T_q - 1) + e_i),
  with 0.206 = C1/C2 from the quiet settling steps at typical and slow. The three sources (the rest of dev after the ring's
  slope times vctl's mean, the direct term; sum's mean; e) are run alone through that per-cycle recursion
  with bench vco's slope (2.146 / 1.888 / 1.961 /V, sign-off run of commit c28a955, schematic) and add up to
  each period's dev exactly. The least-squares fit on the same records (last two rows) is unstable, since e reaches
  the ring only through vctl (slow: R² 0.38). The direct part in the loop, 0.31 / 0.34 / 0.31% at most, is the ring
  alone's times about 1.09, the loop's gain at the alias at today's g of about 0.17.
- Cause: the in-loop term is the converter's, made at the transfer's end. Each supply edge kicks vctl
  through the op-amp's output for 10 to 20 ns, and through C2 the summing node with it. When S2 opens inside
  that time, C1 keeps the kicked voltage, and S3 throws it away. Mean |e| in the cycles with a supply edge
  within 30 ns before S2 opens, against the rest: 4.8 mV (11 cycles) against 0.4 mV (28) at typical, 7.0
  against 0.85 mV at slow, 2.7 against 1.1 mV at fast. V_C1 before the transfer follows the period (the plan's
  design review, DR-18, read it there). vctl's ripple itself averages out over a period: sum's mean moves
  at most 0.5 mV.
- What follows for the fix: a 1 MHz pole at the vco's input filters vctl's 3.3 MHz ripple, not C2's steps.
  The recorded vctl through a 1 MHz single pole (open loop) still moves its per-period mean by 2.6 / 4.0 /
  3.3 mV. Holding the mean to 1 mV needs the kick kept off the summing node while S2 opens, for example an
  op-amp output that holds vctl to vss at the ripple's frequency.
- Budget (the architecture, Budgets, ripple row), at the same slope s at every corner, g = 0.08 /V·s, the
  worst-phase direct term D, and the loop's gain at the alias G (1.17 at g = 0.3, 1.21 at 0.36, 1.31 at 0.5):
  - vctl's per-period mean held to 1 mV: total = D·G + s·1 mV. At 4.5 /V: typical 0.275·1.21 + 0.45 = 0.78%,
    slow 0.363·1.21 + 0.45 = 0.89%, fast 0.458·1.21 + 0.45 = 1.00%. Within the 1% stretch for s at most 6.37
    (typical), 5.41 (slow) and 4.46 /V (fast): the bound is 4.46 /V, set by fast's worst-phase direct term.
    With the direct terms of the loop's own start (0.269 / 0.300 / 0.243%) it would be 6.09 /V (slow).
  - Today's in-loop terms, scaled by s over today's slope: total = D·G + (0.72 / 0.56 / 0.80%)·s/s_today, 1.85 /
    1.78 / 2.39% at 4.5 /V. That is within the binding 3% up to 5.91 /V (fast) and within the 1% stretch only
    below 1.3 to 2.1 /V. The per-cycle recursion with today's sources at 4.5 /V gives 1.54 / 1.35 / 1.48%
    (the sum of maxima is an upper bound).
  - Ripple row: the ring's direct term, 0.27 to 0.46% over the ripple's phase (ring alone), times the loop's
    gain at the alias (1.17 at g = 0.3, 1.31 at 0.5); the in-loop term, vctl's per-period mean times the
    slope, today 3.6 to 4.2 mV, nearly all of it the converter's error at S2's opening, 0.45% at 4.5 /V once
    held to 1 mV (row ripple_vctl). Total at 4.5 /V: 0.78 / 0.89 / 1.00%. The slope's bound for the stretch
    is 4.46 /V at fast. At 6.25 /V the total is at most 1.23% (fast) with the hold, and 3.15% at fast
    without it, over the binding 3%.

## Timestep too small at 2 ns on the domain's supply
- Seen: the sign-off run of commit df2abb4 (`.ci/run` on a clean clone, 2026-12-24) stopped two of its loop
  runs with "Timestep too small ... trouble with node vs1": startup_low at typical at 6.9 us, and drift at
  slow at 27 C at 4.2 us, both at the 2 ns step limit of bench mc's body. The other 30 mc samples, 14 drift
  runs and startup_low at slow and fast ran through at 2 ns; every run at a 0.5 ns limit ran through (loop,
  startup_top and ripple at every corner, the model's vco deck).
- Cause: the divergence of "Timestep too small in the whole loop: a NaN that every retry starts from"; with
  the decoupled supply the steps between edges are longer than on the bare lead, where the lead's ringing
  kept them at picoseconds.
- Fix: a 0.5 ns step limit in bench mc (and so drift, lockv and the model's transistor loop) and
  startup_low, as in the other loop decks. Evidence, not proof: the failure moves with the step sequence.

## The SoC domain's supply taken back from the loop benches
- Seen: the sign-off run of commit df2abb4 (`.ci/run` on a clean clone, 2026-12-24) with bench/fixture.sp as
  the SoC domain (DR-15) ended SIGNOFF FAIL (its spec check ERROR): 5 of 30 mc samples (at 2 ns), drift at slow and 27 C (2 ns) and
  startup_low at typical (2 ns) stopped with "timestep too small ... node vs1". A rerun of startup_low at
  typical with a 0.5 ns step limit stopped at 1.69 us. Every other loop run of that sign-off run passed.
- Cause: not found; the divergence of "Timestep too small in the whole loop: a NaN that every retry starts
  from". With the domain's 1 nF behind the lead, the lead no longer rings at each edge, and the steps
  between edges grow; the bare lead's picosecond steps kept the iterates near the solution.
- Fix: the loop benches' fixture is the bare lead again (0.5 ohm and 1 nH to the pin), on which the 15 lockv
  runs, the model's loop and the earlier sign-off runs ran through; pending row soc_domain_supply. bench vco
  and the model's vco deck keep the domain's supply: they ran through at every corner of that sign-off run.
- Figures of that run that stand for the design (extracted core in the loop, domain supply): freq 1.9735 MHz;
  lock_error 1.33 / 2.36 / 1.46%; lock_time (power-up) 11.0 / 13.8 / 10.0 us; lock_time_top 5.9 / 5.1 /
  7.3 us; g (startup_top) 0.387 / 0.385 / 0.473; idd 70.9 uA; sigma 0.84% (25 samples); drift 0.110% typical,
  0.485% fast; ripple 0.846 / 1.156 / 0.875%; model 0.067 / 0.027 / 0.062%; vco slope 4.72 / 4.38 / 4.28 /V.
- Check on the bare lead (design run, 2026-12-24, extracted core, 0.5 ns limit): startup_low at typical, the
  run that had stopped twice on the domain supply, ran through: lock_us 4.66, 1.9734 MHz, g 0.495, window
  drift 0.0002%. startup_top at fast, same day and setting: lock_us 7.26, 2.1892 MHz, g 0.473.

## fvc bench over its 3 core-minute budget
- Seen: bench fvc took 514 s of one core a corner in the sign-off run of commit c28a955, and 378, 420 and
  422 s at slow, typical and fast in design runs of 2026-12-24 (three runs at a time), against the plan's
  3 core-minutes a corner for a block bench (the architecture, CI budget by bench). Its 13 us record
  waited for the converters' bias after a ramp of their supplies, and its four bare supply leads (0.5 ohm,
  1 nH) rang at each logic edge: in a 10 us run at slow 38000 of its 63000 time points were 1 to 10 ps long.
- Cause: the bias lines (the mirror and cascode gates, low-passed) settle with a time constant near 2 us
  at slow, so the cycle at 12.25 us still read c1_node_pf 0.5% and idd_ua 0.4% off the values that they
  approach (a per-cycle reading of the same record); and trtol=1 follows the leads' ringing.
- Fix: every supply is the SoC domain of the loop benches (lead, 1 nF with 0.1 ohm, 1 ohm of grid); the
  converters' supplies stand at vdd from the operating point on (the pulse generators' still ramp, in
  0.2 us), so the bias starts settled; the figures are read at the cycle of 7.25 us, the mirror's steps
  are 1 us long, and the record is 7.6 us.
- Runs (`signoff sim signoff/rhotick.toml fvc --corner CORNER`, schematic, 2026-12-24), before and after:
  slow 378 s to 138 s, typical 420 s to 140 s, fast 422 s to 163 s. Figures, before / after:
  | corner | mirror_err_pct | share_pct | inject_mv | droop_pct | idd_ua | c1_node_pf |
  |---|---|---|---|---|---|---|
  | slow | 0.2070 / 0.2068 | 99.896 / 99.888 | 0.357 / 0.410 | 0 / 0 | 11.069 / 11.123 | 1.0984 / 1.0909 |
  | typical | 0.0648 / 0.0640 | 99.960 / 99.958 | 0.430 / 0.500 | 0.00060 / 0.00060 | 11.179 / 11.198 | 0.9940 / 0.9919 |
  | fast | 0.1505 / 0.1505 | 99.977 / 99.976 | 0.768 / 0.777 | 0.0721 / 0.0721 | 11.246 / 11.252 | 0.8943 / 0.8937 |
- Left open: inject_mv moved most (0.36 to 0.41 mV at slow, 0.43 to 0.50 at typical). The deck reads the
  injection step from three points 8 and 3 ns before and 3 ns after phc's fall on C1's ramp, and the
  ramp's slope is 0.14 mV a ns: in the slow run of the earlier deck, ngspice's `meas ... find at=` read
  the two ramp points 0.047 mV above a linear interpolation of the same written record (0.33 ns of the
  ramp), which by itself takes 0.05 mV off the figure. Every figure stays inside its row.

## Records longer than their settling: mc and startup_top cut from the sign-off run's own records
- Seen: in the sign-off run of commit df2abb4 (2026-12-24, extracted core) bench mc took 92 core-minutes (30
  samples of 18 periods, 9 us) and startup_top 19 (24 us a corner), the largest and the sixth largest shares,
  and bench fvc with its fault rerun about 40 (it is now the cheaper deck of "fvc bench over its 3 core-minute
  budget").
- Read from that run's records (each cut short at every period and judged by the measurement code's own
  settling test, the 4-period window's halves within 0.05%): the 25 mc samples that ran through first passed
  after 9 to 12 periods; cut at 8 us, every sample's freq_mhz moved by at most 0.002% and its window drift was
  at most 0.004%, and sigma/mean read 0.858% either way. startup_top first passed at 10.8 us (slow) to 11.8 us
  (fast); cut at 16 us, freq_mhz moved by at most 0.0003%, g by at most 0.001 and lock_us not at all.
- Fix: bench mc is 16 periods (8 us at typical) and startup_top 16 us; the other loop records keep their
  lengths, which that run's records fill with little margin (power-up: settled after 15.9 to 21.1 us of 24;
  startup_low: after 8.3 and 11.7 us of 15 at fast and slow; drift: after 6 to 8 of its 10 to 11 periods).
- Not taken: a 2 ns step limit in place of 0.5 ns on the bare lead saves nothing. A 4 us copy of bench mc at
  typical (nominal sample, design runs, 2026-12-24) took 125 s at 0.5 ns and 121 s at 2 ns: between edges the
  lead's ringing, not the limit, sets the steps.

## The loop's sensitivity to the shared supply (bench supply, row supply_sensitivity)
- Bench: bench/supply.py, a command bench like bench drift. At the typical corner (tt, 27 C) it runs the mc
  deck's body twice, with the corner header's supply set to 1.08 and to 1.32 V, each started near lock with
  the supply up and vctl at that supply's own lock, 12 periods (6 us); it reads each locked frequency from
  the last 4 periods, settled within 0.01% (a tenth of the row; the 0.05% of a settled window could leave
  half the row's bound in the difference), and prints supply_pct = 100 |f(1.32) - f(1.08)| over their mean.
- A trap avoided: bench/near_lock.sp tells the corners apart by the supply, so at typical process and 1.08 V
  it would start vctl at the slow corner's -40 C lock (557 mV against 523 mV, about 16% off lock at the ring's 4.7 /V); the bench
  sets vctl0 outright after the mc deck's own parameters, and refuses any corner but typical.
- Runs (`signoff sim signoff/rhotick.toml supply --corner typical`, extracted core, 2026-12-24):
  - design run, 24 periods, both supplies started at the 1.2 V lock (517.53 mV): first periods 2.6% and
    3.0% off lock (at 1.08 V the error overshoots once to +0.03%); the loop removes about half its error a
    cycle (0.53 at 1.32 V). Lock vctl 523.02 mV at 1.08 V and 509.33 mV at 1.32 V; 1.964495 and 1.981245 MHz,
    supply_pct 0.849%.
  - the bench as committed, 12 periods from those lock values: first periods 0.22 and 0.19% off, windows
    settled within 0.0053 and 0.0042%; 1.96446 and 1.98118 MHz, supply_pct 0.847% (against 0.1%: pending
    row rhotick:spec:supply_sensitivity). The two records agree within 0.002% in the figure.
  - cost: 144 and 152 s of one core (two runs at once), 296 core-s, 24.7 s a microsecond.
- Reading: the clock rises with the supply, by 0.85% over the range; DR-22 puts S2's channel charge at about
  0.7% of it (+1.1% at 1.08 V to +1.8% at 1.32 V at typical). The other 0.15% is not split yet; after the
  converter's repair this bench reads what is left. When the repair moves the lock vctl by more than a few mV,
  VCTL_START is read again from vctl_1v08_mv and vctl_1v32_mv, which the bench prints at every run.

## Op-amp with its mirror on the NMOS side: the low-voltage cascode mirror did not fit at fast
- Seen: the first cut of the vss-referred op-amp (design run of a scratch copy of bench opamp, 2026-12-24,
  schematic) had the folding sinks as a wide-swing NMOS mirror, their gates on the left branch's output and
  the cascodes on a separate bias line: A0 55.2 dB and offset -1.86 mV at typical; with 4u-long sinks the
  offset at fast was -25 mV. The sinks (0.24 V of Vds) sat in triode at fast, 85 C.
- Cause: a low-voltage cascode mirror needs the sink's Vgs above its own Vdsat plus the cascode's; the long
  lv NMOS has a Vth of 0.12 to 0.19 V at ff and 85 C (0.19 to 0.32 V at typical; the shorter the channel,
  the higher), so its Vgs (0.36 to 0.46 V) cannot hold both (0.15 to 0.30 V each by the model's vdss).
- Fix: a cascoded mirror of stacked diodes: XN3 is the diode on f1, XN5 the diode on gn above it, XN6's gate
  on gn, so f2 sits at f1 by symmetry and no bias line is needed (the vcn branch, XPBN, XRN and XMC, went).
  The cost is room above f2: o1 must rest at least a cascode's vdss above f1.

## Op-amp: the NMOS second stage in weak inversion left the cascode in triode
- Seen: with the second stage XN11 at W/L = 64 (weak inversion), o1 rested at 0.25 to 0.27 V, 0.03 to 0.06 V
  above f2: XN6 in triode, A0 55 dB, offset -1.9 mV at typical (scratch copy of bench opamp, 2026-12-24,
  schematic).
- Cause: the NMOS second stage sets o1 at its own Vgs, and the first stage's output resistance needs o1 a
  cascode's vdss above f2.
- Fix: XN11 at W/L = 3 and L = 0.5u (a short channel has the higher Vth) holds o1 at 0.49 V (fast) to
  0.59 V (slow), 0.22 to 0.26 V above f2. gm2 drops to about 0.2 mS, which the nulling resistor answers
  (below).

## Op-amp: 68.4 dB at fast with 1u-long sinks and cascodes
- Seen: A0 70.8 / 73.1 / 68.4 dB, offset -0.73 / -1.07 / -0.36 mV at typical / slow / fast (scratch copy of
  bench opamp, 2026-12-24, schematic).
- Cause: the NMOS side set the first stage's gain: XN6 (4u/1u) had gm/gds of 19 and the sinks (2u/1u
  fingers) 10 uS of gds at fast, 1.8 Mohm against the PMOS side's 60 Mohm. The offset came from XN6's Vds
  (o1 - f2) below XN5's (gn - f1): XN6 then needs a higher Vgs, f2 falls under f1 and XN4 sinks less.
- Fix: 2u for the sinks (W/L = 8, 32 um2 of gate a side, which keeps the mirror's pole above 100 MHz) and
  for the cascodes (8u/2u): 76.4 / 78.4 / 73.8 dB, offset 0.17 / 0.33 / 0.03 mV (bench opamp, below).

## Op-amp at fast: 59.4 uA and 57.8 degrees
- Seen: with 6.4 uA PMOS sources and a 10 kohm nulling resistor: idd 59.4 uA and pm 57.8 degrees (S2
  closed) at fast (scratch copies of benches opamp and pm, 2026-12-24, schematic).
- Cause: the ib copy XMBP stands at 0.7 V of Vds against the diode's 0.24 V, so every copy runs 19% over its
  1.6 uA unit at fast; and the weaker NMOS second stage (gm2 about 0.2 mS) with 1 pF of load put its pole
  near the crossing, the zero of a 10 kohm Rz (twice 1/gm2) too far out to lift it.
- Fix: 4.8 uA sources (3 units), 56.0 uA at fast; Rz 21 kohm (rppd 40 um, four times 1/gm2), a zero near
  20 MHz: 76.1 degrees at fast. The planted fault miller_small (Cc a decade small) still fails row pm at
  every corner (scratch copy of bench pm with the fault's Cc: -8.0 / -3.5 / -14.0 degrees).

## Ripple bench on the schematic core (design runs only)
- Seen: bench ripple with `--schematic` stops: the deck saves v(xdut.xcore.xfvc_c1), the extracted core's
  name of C1's node. In a scratch copy that saves vctl and the vco's gate alone, measure refused both runs
  (before and after the op-amp's change): the quiet window's halves differ by 0.053% and 0.057%, since the
  near-lock start's vctl is the extracted core's lock.
- What was done: the rows are the extracted core's (the bench is left as it is); the schematic records were
  read with `python3 -m measure ripple --last 2` for the comparison in the next entry only.

## Op-amp output referred to vss (DR-18): runs, before and after
- The change: the op-amp's mirror moved to the NMOS side of the folded cascode (stacked NMOS diodes XN3/XN5,
  outputs XN4/XN6), the PMOS devices are sources from vbp and cascodes from vcp, both referred to vdd, and the
  second stage is an NMOS from vss (XN11) with a PMOS load from vbp (XP12) and Cc through Rz to o1. Sizes and
  reasons are beside the devices in circuit/opamp.sp.
- Supply rejection of the op-amp alone in its integrator (scratch deck: the pm bench's S2-closed copy with a
  clean gate on S2, the supply through 0.5 ohm and 1 nH with an AC source and a 30 mVpp 3.3 MHz square with
  2 ns edges; 2026-12-24, schematic). Before / after:

  | figure | typical | slow | fast |
  |---|---|---|---|
  | vctl / vdd at 3.3 MHz, dB | -14.7 / -38.4 | - / -37.1 | - / -39.8 |
  | sum, peak to peak under the square, mV | 30.3 / 3.3 | - / 3.3 | - / 3.5 |
  | vctl's mean over 500 ns windows, largest move, mV | 0.64 / 0.036 | - / 0.05 | - / 0.03 |

- Bench opamp and bench pm (`signoff sim signoff/rhotick.toml opamp|pm --corner CORNER`, 2026-12-24,
  schematic), typical / slow / fast; before: the sign-off run of commit c28a955:

  | figure | before | after |
  |---|---|---|
  | a0_db | 78.88 / 77.87 / 80.11 | 76.39 / 78.38 / 73.80 |
  | gbw_mhz | 21.29 / 22.95 / 21.12 | 28.29 / 35.85 / 23.75 |
  | offset_mv | 0.166 / 0.156 / 0.175 | 0.169 / 0.329 / 0.033 |
  | idd_ua | 45.95 / 43.76 / 47.61 | 50.75 / 44.45 / 55.96 |
  | pm_deg | 80.07 / 89.51 / 72.53 | 85.12 / 84.32 / 76.08 |
  | swing_lo_v / swing_hi_v | - | 0.044 / 1.187, 0.037 / 1.076, 0.061 / 1.294 |

  gbw_mhz is read where the open-loop gain crosses 0 dB, which the nulling resistor's zero moves out; the
  loop's own crossings in bench pm are 19.5 / 22.8 / 17.9 MHz (S2 closed).
- Bench ripple at typical on the schematic core (scratch copy as in the entry above, read with --last 2,
  2026-12-24), before / after: vg_mean_mv 0.356 / 0.158, vg_pp_mv 1.65 / 0.41, vctl_mean_mv 0.58 / 0.18,
  dev_pct 0.333 / 0.258.
- The drawn core (`make extract`, then `signoff run signoff/core.toml`, 2026-12-24): SIGNOFF PASS; DRC, LVS
  (58 devices and 12 ports), row balance 1.509 / 2.438 / 1.709% at typical / slow / fast; the planted fault
  c1_strap_missing caught by LVS. Magic gives every finger of both sides the same drain and source area
  (DR-25): 0.475 um2 each on the input pair's 2.5u fingers, 0.38 um2 on the NMOS mirror's 2u fingers and
  0.285 um2 on the PMOS sources' 1.5u fingers.
- Bench ripple on the extracted core (`signoff sim signoff/rhotick.toml ripple --corner CORNER`, 2026-12-24,
  the core of commit 39a8c0a). Before: the design runs of the entry "Ripple on the steeper ring".

  | figure | typical, before / after | slow, before / after (read with a 2-period window) |
  |---|---|---|
  | vg_mean_mv (row ripple_vctl, 1 mV) | 1.70 / 0.333 | 2.75 / 1.17 |
  | vctl_mean_mv | 2.57 / 0.351 | 3.29 / 1.24 |
  | vg_pp_mv | 3.74 / 1.24 | 4.38 / 1.83 |
  | dev_pct | 0.839 / 0.287 | 1.157 / 0.431 |
  | c1_dev_mv | 4.53 / 2.03 | 5.17 / 3.61 |
  | conv_err_pct | 0.137 / 0.128 | 0.202 / 0.164 |
  | pin_ripple_mv | 29.999 / 30.099 | 29.999 / 30.099 |

  Row ripple_vctl is met at typical (the bench's own figure). At slow the bench gave no figure (next entry).

## Ripple bench at slow: the quiet window did not settle on the new op-amp
- Seen: bench ripple at slow on the core of commit 39a8c0a (extracted, 2026-12-24): "the window of the last 4
  periods has not settled: its second half's mean frequency is +0.0554% against its first half's".
- Cause: the near-lock start (bench/near_lock.sp) sets vctl to the old core's lock (bench lockv's table);
  the new op-amp's offset and output stage move the lock, and at slow the vco's gate still drifts 0.3 mV over
  the last five quiet periods (548.12 to 547.82 mV, per-period means of the record).
- Read of the same record with `python3 -m measure ripple --last 2` (a 2-period quiet window): vg_mean_mv
  1.17; the per-period means under the ripple sit 0.7 mV under the quiet ones on average and swing 0.45 mV
  either way about that, so part of the figure is the loop's answer to the ring's own response to the
  supply (its mean period under the ripple), which the row counts as well.
- Fix, not yet done: bench lockv on the new core at the three corners, then the table in bench/near_lock.sp,
  then bench ripple at slow and fast (pending row ripple_vctl).
## S2: no single NMOS shares at slow and keeps sum from leaking at fast (DR-22, DR-23)
- Seen: scratch decks (2026-12-24, schematic: the converter with only S2 changed, phases from the real
  pulsegen). The 2u/1u S2 with its sum-side dummy left -9.8 mV on C1 at fast and -3.7 mV at slow (V_C1
  after pht against sum), and drew 14.4 nA from sum in the reset state at fast. 0.6u/0.25u alone: -0.94 mV at
  fast, 2.51 nA at fast (over the 1 nA of row fvc_sum_reset), and 97.3% shared within pht at slow (41% at
  8 ns). 1u/0.13u: 0.86 nA, but 93.5% at slow (row fvc_share, at least 95%); 0.8u/0.13u: 0.67 nA, 84%.
- Cause: sum's reset current is S2's subthreshold current at Vgs = 0 with 0.4 V across, set by its Vth at ff
  and 85 C; the share needs drive at ss and -40 C with 1.08 V on the gate and 0.4 V on the source. An
  operating-point scan of single devices (same day) found under 1 nA at fast only for L = 0.13 um up to
  W = 1 um or L = 0.18 um up to W = 0.3 um, all of them 9 kohm or more at slow.
- Fix: S2 as a T-switch: S2a 1u/0.25u from C1 to the middle, S2b 2u/0.25u to sum, S2m 0.3u/0.13u holding
  the middle at vref on phtb. In the reset state S2b has no voltage across it: 0.0005 nA at fast.

## The T-switch's charge on C1, and the dummy that takes it back
- Seen: scratch decks, step of V_C1 across pht's fall with a half-size dummy on C1's side (on phtb):
  S2a = S2b = 1.2u/0.25u, dummy 0.6u: -0.87 mV at fast, -0.48 at typical, -0.09 at slow; S2a 1u, S2b 2u,
  dummy 0.5u: -0.75, -0.41, -0.08 mV. The same dummy beside a single 0.6u/0.25u S2 left 0.00 mV at fast.
- Cause: at pht's fall the middle node, a few fF, cannot hold the channel charge that S2a and S2b leave on
  it; part of it reaches C1 through S2a, the most at fast, where the overdrive is largest.
- Fix: the dummy at 0.8u/0.25u: +0.14 mV at fast, +0.22 at typical, +0.34 at slow (bench fvc, below).
  Cross-check in the scratch decks: the charge into sum over the transfer, integrated from the sum source,
  against C1 (V_C1 - sum) before the share, agreed with the step within 0.01 mV at typical; at fast that
  integral read 0.6 to 0.75 mV more positive for every variant, the single S2 too. S2's leakage through the
  integral's 60 ns window explains 0.15 mV of it; the rest is not located.

## Bench fvc: the mirror copy read 85% at slow with the T-switch
- Seen: the first run at slow of the T-switch: mirror_err_pct 85.0 at the 0.6 V step (0.14 to 0.20% up
  to 0.5 V).
- Cause: copy xm passes the charge current through S2 to a sum source stepped to 0.6 V. With 1.08 V on
  the gate and 0.6 V on both sides, the 0.25u devices (Vth about 0.5 V with body effect) do not pass
  1.6 uA, and C1 climbs out of the charge branch's compliance.
- Fix: xm's gate source for S2 stands at 1.32 V at every corner; S2 is only the figure's path (in use its
  lower side is sum at Vref). 0.203% at slow.

## Bench fvc: sum's reset current read S2a's leakage
- Seen: the first run at fast read sum_reset_na = 4.04 nA.
- Cause: copy xh's vref was its sum source, so S2a's leakage from the held middle into C1 (at 0 V) came
  through the same source.
- Fix: xh and xm have a 0.4 V vref source of their own: 0.0005 nA at fast. At slow the figure is 6e-6 nA,
  which signoff took for a missing prefix; the bench's as_printed lists it.

## The transfer switch redrawn (DR-22, DR-23): runs
- Design: S2 as above; the sum-side dummy on phtb removed (it drew and returned its charge on sum); the dummy
  on C1's side; C1's units 17.785 um (see doc/layout-notes.md). New figures of bench fvc: s2_left_mv (the step
  of V_C1 across pht's fall, from 2 ns before to 3 ns after its 50% point) and sum_reset_na; rows
  fvc_s2_charge (1 mV, every corner), fvc_s2_charge_vdd (typical at 1.08 and 1.32 V) and fvc_sum_reset
  (1 nA). 1 mV of step moves the lock point by 0.25%; the plan's budget gives injection and feedthrough,
  S1, S3 and S2 together, 0.3%.
- Runs (2026-12-24, `signoff sim signoff/rhotick.toml fvc --corner CORNER`, schematic), before (commit
  e70e935; typical today, slow and fast from "fvc bench over its 3 core-minute budget") / after:
  | corner | mirror_err_pct | share_pct | inject_mv | s2_left_mv | sum_reset_na | droop_pct | idd_ua | c1_node_pf |
  |---|---|---|---|---|---|---|---|---|
  | slow | 0.2068 / 0.2032 | 99.888 / 98.940 | 0.410 / 0.425 | -3.7 (scratch) / 0.335 | 0 / 6.1e-6 | 0 / 7.5e-5 | 11.123 / 11.123 | 1.0909 / 1.0627 |
  | typical | 0.0640 / 0.0637 | 99.958 / 99.945 | 0.500 / 0.516 | -5.9 (DR-22) / 0.222 | - / 6.0e-5 | 0.00060 / 0.00055 | 11.198 / 11.198 | 0.9919 / 0.9665 |
  | fast | 0.1505 / 0.1674 | 99.976 / 99.982 | 0.777 / 0.687 | -9.8 (scratch) / 0.144 | 14.4 (scratch) / 0.0005 | 0.0721 / 0.0580 | 11.252 / 11.252 | 0.8937 / 0.8711 |
  At typical and 1.08 / 1.32 V: s2_left_mv 0.251 / 0.187. Before, S2's figures came from the scratch decks
  (V_C1 after pht against sum, signed) and the plan's design review; after, s2_left_mv is printed as an
  absolute value (all steps were positive). c1_node_pf is the schematic's node, without wiring.
- Bench fvc's time, both decks at typical side by side on the same machine: 183 s before, 163 s after
  (one core each). Row fvc_s2_charge_vdd adds two runs at typical to `signoff run`.
- Bench pm (schematic, S2 as in the converter), pm_closed_deg / pm_open_deg, before / after: typical
  80.07 / 89.59 to 80.82 / 89.96; slow 89.51 / 99.47 to 93.96 / 99.85; fast 72.53 / 80.79 to 72.44 / 81.07.
- Bench core (signoff/core.toml, extracted), balance_err_pct and c1_node_pf, before / after: typical
  1.557% and 1.0231 pF / 0.630% and 1.0002 pF; slow 2.521% and 1.1238 / 0.841% and 1.0985; fast 1.720% and
  0.9242 / 1.221% and 0.9042. `signoff run signoff/core.toml` after: SIGNOFF PASS (DRC, LVS, balance at
  three corners, fault c1_strap_missing).

## The redrawn core in the loop: lock table read again, and the checks before the sign-off run
- Runs: bench lockv at the three corners on the extracted core with the T-switch S2, C1 at 1.00 pF drawn and
  the vss-referred op-amp (`signoff sim signoff/rhotick.toml lockv --corner CORNER`, 2026-12-24). The locked
  frequency at 27 C moved from 1.9735 to 2.0004 MHz at typical, and the slow corner's (-40 C) from 1.7749 to
  1.8091 MHz, fast's (85 C) from 2.1892 to 2.2147 MHz: C1's drawn node is 1.000 pF where it was 1.023 pF, and
  S2 no longer leaves its channel on C1 (DR-22). vctl at lock moved by 2.5 mV at typical (517.53 to 515.05),
  3.9 mV at slow and 1.5 mV at fast; bench/near_lock.sp holds the new quadratics (residuals under 0.12 mV).
- Design runs on that core and table, each one bench at one corner (2026-12-24, extracted core):
  - loop at slow (power-up): 1.8094 MHz, lock_error 0.48% (2.36% in the sign-off run of commit df2abb4),
    lock_us 13.5, window drift 0.010%.
  - ripple: dev_pct 0.282 / 0.477 / 0.469% (typical / slow / fast; ripple_stretch now met at every corner,
    1.157% at slow before), vg_mean_mv 0.285 / 1.160 / 0.319 (row ripple_vctl still missed at slow),
    vctl_mean_mv 0.399 / 1.302 / 0.445, pin_ripple_mv 30.10 at each.
  - supply at typical: 1.9964 and 2.0029 MHz at 1.08 and 1.32 V, supply_pct 0.325% (0.847% before).
  - model at typical: the model within 0.074% of the transistors (2.0004 MHz).
  - pulsegen at the three corners with the T-switch's lighter gate loads on pht and phtb (20 and 15 fF where
    the old S2 and its dummy made 35 and 25): every row met, pht 40.6 / 41.7 / 39.8 ns.

## g unreadable on the redrawn core: the fit's band held three periods
- Seen: the sign-off run of commit ad11a6a (`.ci/run` on a clean clone, 2026-12-24) failed bench startup_top
  at slow and startup_low at typical with "too few settling periods: 3 with an error envelope from 1.5% to
  0.04%": the redrawn core's loop settles faster there (startup_top at slow: 4.8, 1.85, 0.68, 0.23, 0.066,
  0.011% a period, then a tail of 0.002 to 0.006%), and the failed g voided the records' other figures.
- Cause: the measurement's band could not hold four periods at the upper end of row loop_g's own range: at
  g = 0.8 the error falls by 5 a cycle, and 1.5% to 0.04% is a factor of 37, about 2.2 periods. A test case
  (g = 0.8 must fail) had written that limit in.
- Fix (measure/clock.py): the band reaches 0.01%, about twice the largest tail of the settled records of that
  run, and the fit takes three periods, which g = 0.8 leaves in the band (test cases gain_0p8, read as 0.8,
  and gain_too_fast at g = 0.9, which still fails). On that run's records: startup_top 0.427 / 0.744 / 0.558
  (typical / slow / fast), startup_low at typical 0.490, lock_us and freq unchanged.

## The loop's sensitivity to the shared supply split and mended (row supply_sensitivity)
- Seen: bench supply at typical, extracted core (2026-12-24): 0.325% (1.9964 and 2.0029 MHz at 1.08 and
  1.32 V), against 0.1%; the phc window shrank by 0.31% while V_C1 at the end of phc stayed, so the charge that
  the converter puts on C1 a unit of time rose with the supply.
- Runs (2026-12-24; scratch decks are not committed):
  - DC scratch deck (schematic fvc, S1 on, C1 forced, vdd 1.08 / 1.32 V, typical): with MN1c's gate on the
    pin, nd moved 4.2 mV (3.3 mV under nb to 0.9 mV over it) and the charge current at V_C1 = 0.4 V by +0.098%.
  - Scratch deck A (the extracted core, ideal phases of 0.2 ns edges every 500 ns, phc 250 ns, ideal supply):
    the charge on C1 over one phc, 1.32 V against 1.08 V. Core of commit 9432c61: +0.236% (the kick at phc's
    rise +0.017%, the ramp +0.175%, S1's turn-off +0.040%). With a regulated cascode on MN1c and S1's NMOS half
    at 0.6u: +0.101% (kick +0.034%, ramp +0.068%, turn-off 0.000%). S1's NMOS half at 1.0u / 1.5u: +0.063 /
    +0.036%; RB at 188 kohm (the mirrors' Vsd 0.3 V): +0.105%; S1's PMOS half at 4u or 8u: +0.11 to +0.18%
    (its edges' kicks grow).
  - Scratch deck B (as A with the real pulsegen driven by an ideal 2 MHz clock through a kit buffer, and the
    bare lead of bench/fixture.sp): +0.158% at equal windows for the regulated cascode and the 0.6u half; the
    kick at phc's rise alone +0.100% (0.40 mV more at 1.32 V), where deck A's ideal edges gave +0.034%.
    With the 3.1 fF of wiring between phc and cn taken out of the netlist: +0.037%; with a 1u NMOS dummy on
    phcb on cn instead: +0.086%.
  - The loop itself: a copy of bench supply's two decks writing C1, cn, sum and phc (regulated cascode, 0.6u
    half, cn's column as before): frequency +0.187%; phc window -0.172% (+0.016% against the period: the
    pulse generator); V_C1 at lock 0.187 mV lower at 1.32 V and S3's step on C1 0.088 mV more negative, so the
    charge that lock asks for fell by 0.025%; the charge a unit of time +0.147%, its kick at phc's rise +0.101%:
    deck B reproduces the loop's converter.
  - Operating point of single 0.13u NMOS, Vgs = 0, 0.4 V across, ff, 85 C: 0.27 nA at 0.3u, 0.50 nA at 0.6u;
    at L = 0.25u, 2.5 nA at 0.6u (the kit's mid channels leak more).
- Cause: three terms. (1) MN1c's drain py sits one Vsg under vdd; MN1c, a cascode of gain about 55, passed
  4 mV of the supply's range to nd, and MN1 (about 23%/V with Vds) raised the charge current by 0.10%. (2)
  phc's column ran beside cn's for about 17 um (3.1 fF): at phc's rise its edge, vdd high, reaches C1 whole
  (S1b is already off), while at its fall S1's NMOS half is off after the first part of the edge; +0.10% in
  the loop. (3) S1's drop at the ramp's top, 27 mV at 1.08 V against 8 mV at 1.32 V (the NMOS half's
  overdrive near V_C1 = 0.4 V follows vdd; the PMOS half hardly conducts there), left on cn's 25 fF when
  S1 opens; and the charge branch's output conductance is larger at 1.08 V: +0.07% together.
- Fix (circuit/fvc.sp, layout/core.py): MNr, an NMOS like MN0, holds nd at its own Vgs and drives MN1c's gate
  (a regulated cascode), with a cascoded 1:1 PMOS copy (MP5, MP5c) as its load: nd moves 0.3 mV at typical
  (0.8 mV at slow), the copy stands 0.13% low at 1.2 V (MNr's Vds is 0.4 V above MN0's), the converter draws
  1.6 uA more. S1's NMOS half 0.3u -> 0.6u: its drop at the top halves; wider fails row fvc_droop at fast
  (0.089% at 0.6u). cn's column drawn outermost, beside vref's, away from phc's: phc to cn 3.09 -> 0.58 fF.
  Deck B: +0.060% (kick -0.023%, ramp +0.075%, turn-off +0.016%).
- Bench supply (`signoff sim signoff/rhotick.toml supply --corner typical`, extracted core): regulated cascode
  and 0.6u half alone 0.188% (1.9922 / 1.9959 MHz, vctl 519.68 / 506.56 mV); with cn's column moved 0.087%
  (1.9843 / 1.9860 MHz, vctl 520.43 / 507.67 mV, starts 0.41 / 0.50% off lock): met. The lock vctl moved
  +0.42 / +0.76 mV from VCTL_START, under 1 mV, which stays.
- Checks after the change (2026-12-24): bench fvc (`signoff sim signoff/rhotick.toml fvc --corner CORNER`,
  schematic), typical / slow / fast: mirror_err_pct 0.166 / 0.189 / 0.191, share_pct 99.945 / 98.936 /
  99.983, inject_mv 0.233 / 0.217 / 0.262, s2_left_mv 0.221 / 0.335 / 0.144 (0.250 and 0.187 at typical, 1.08
  and 1.32 V), sum_reset_na 6.0e-5 / 6.1e-6 / 0.0005, droop_pct 0.0001 / 0.0001 / 0.089, idd_ua 12.78 /
  12.70 / 12.83: every row met. `signoff run signoff/core.toml`: SIGNOFF PASS (DRC, LVS, fault
  c1_strap_missing caught), balance_err_pct 1.045 / 0.731 / 1.621% (c1_node_pf 1.0017 / 1.0985 / 0.9053).
  Bench mc at typical with --samples 0 (extracted core): 1.9853 MHz; its deck run again writing vctl: lock
  vctl 515.64 mV over the last 4 periods against bench/near_lock.sp's 515.05, +0.59 mV, under 1 mV: the
  vctl0 table and bench lockv were not run again.
- What is left of the 0.087%: the ramp (+0.075% in deck B, S1's drop; S1 cannot widen within fvc_droop's
  0.1% at fast), the pulse generator's window against the period (+0.016%: phc's rise passes one NAND more
  than its fall), the charge that lock asks for (+0.025%: S2, its dummy and the op-amp's sum).
- The lock frequency fell with the kick that phc's column put into C1 (in deck B the charge of one phc fell
  by 1.7 mV of V_C1 at 1.08 V and 2.1 mV at 1.32 V, 0.43 and 0.52%) and with the copy's 0.13%: 1.9843 and
  1.9860 MHz at 1.08 and 1.32 V against 1.9964 and 2.0029 before.

## Bench ripple at slow: the quiet reference window missed its settling test after the converter's change (open)
- Seen: `signoff sim signoff/rhotick.toml ripple --corner slow` on the changed core (2026-12-24, extracted
  core, commit f1b1b62's circuit and layout): "the window of the last 4 periods has not settled: its second
  half's mean frequency is +0.0673% against its first half's (at most 0.05%)"; rows ripple, ripple_stretch,
  ripple_pin and ripple_vctl gave no value at slow. The window is the last 4 periods before the ripple starts
  at 5 us.
- Runs: the ripple deck at slow cut to 5.2 us, the quiet part alone (scratch copies of that run's deck, one
  core netlist swapped at a time, 2026-12-24, extracted cores). Periods from the start, ns, and the window's
  halves:
  - core of commit 9432c61: 550.55 553.10 553.61 553.50 553.28 553.09 552.96 552.88; 0.0484% (the sign-off
    runs passed it with 3% of the test's margin);
  - regulated cascode and 0.6u S1 half, cn's column as before: 551.75 553.44 553.14 552.46 551.88 551.49
    551.26 551.12; 0.0904%;
  - the committed core: 552.02 554.26 554.43 554.06 553.67 553.39 553.21 553.11; 0.0673%;
  - the committed core with RB at 188 or 250 kohm: 0.0676 / 0.0673%; with 0.5 pF from g1 to vss: 0.0674%;
    with MP5c shorted: 0.0646%.
- Reading: the tail after the start falls by about 0.65 a period in every variant, slower than the loop's
  own g at slow (0.744, about 0.26 left a period), and the cascode bias line pcf moves by 0.5 to 0.8 mV over
  the first 2 us in each. The regulated cascode's own dynamics are not it (a capacitor on g1 and MP5c
  shorted change nothing; a 20 mV supply step in 1 ns, scratch, schematic: nd back within 0.1 mV in 100 ns
  at typical and slow, no ringing). In the cut decks the converter's charge rate V_C1/W stands within 0.001%
  from the second cycle on; the tail is the loop's: V_C1 at lock and vctl (sampled at phc's fall) fall by
  about 0.65 of their step a period, from an early excursion that is larger on the changed core. The start
  itself is near the new lock: bench lockv at slow on the changed core (`signoff sim signoff/rhotick.toml
  lockv --corner slow`, LOCKV_JOBS=2, extracted core, 2026-12-24): vctl 543.13 / 549.61 / 553.58 / 557.15 /
  560.29 mV at -40 / 0 / 27 / 55 / 85 C (1.8083 to 1.8097 MHz), within 0.51 mV of bench/near_lock.sp's
  slow quadratic (543.64 / 549.63 / 553.26 / 556.67 / 559.93), so the table stays. The cause of the larger
  excursion is not located.
- At typical and fast the changed core passes bench ripple (`signoff sim signoff/rhotick.toml ripple --corner
  CORNER`, 2026-12-24, extracted core): dev_pct 0.245 / 0.285% (0.282 / 0.469% before), vg_mean_mv 0.157 /
  0.202 (0.285 / 0.319), pin_ripple_mv 30.10, every ripple row met; f_quiet 1.9852 / 2.1962 MHz.
- Not mended: row supply_sensitivity's fix stands; the quiet window at slow needs either the start's tail
  found or a longer quiet record, which is the ripple bench's own business (not changed here).

## Ripple at slow: the switching points of the ring and the pulse generator (row ripple_vctl, attempt 3)
- Seen: row ripple_vctl missed at slow after attempts 1 and 2 (vg_mean_mv 1.160 at slow, 0.285 / 0.319 at
  typical / fast; design runs of bench ripple, 2026-12-24, extracted core of commit 9432c61).
- Split (design runs at slow, 2026-12-24, extracted core; scratch copies of the composed ripple deck of
  commit 9432c61 in which the named blocks keep the rippled pin and the others take a quiet copy of the
  supply through their own 0.5 ohm and 1 nH; read with `python3 -m measure ripple` as the bench reads it). A
  deck with the core alone or the pulse generator alone on the rippled pin found no operating point
  ("timestep too small", initial point), so div2 rides with each of them; the flip-flop's share of the
  period is a few ps.

  | ripple on | vg_mean_mv | vctl_mean_mv | dev_pct | conv_err_pct | c1_dev_mv |
  |---|---|---|---|---|---|
  | every block (the design run above) | 1.160 | 1.302 | 0.477 | 0.291 | 3.60 |
  | vco alone | 0.651 | 0.730 | 0.358 | 0.029 | 2.20 |
  | core and div2 | 0.565 | 0.542 | 0.206 | 0.129 | 0.99 |
  | pulse generator and div2 | 0.512 | 0.551 | 0.212 | 0.239 | 1.54 |

  Period by period the three records add up to the whole (the run after the fix below, with the vco's term
  read again on the fixed ring) within 0.10 mV, once the start's own drift (below) is counted once: at the
  whole run's peak period they give -0.42 (vco), -0.48 (core) and -0.37 mV (pulse generator). Each term is
  partly a shift of the loop's lock under the ripple (the rippled periods' vg sits 0.2 to 0.4 mV under the
  quiet reference on average) and partly a swing at the beat |3.3 MHz - 2f|; neither the vco's (about a
  third) nor the converter's side (the core and the pulse generator, two thirds) alone holds the figure.
- The start's drift: the same deck without ripple (design run, slow, the vco below) reads 0.123 mV with the
  row's code: vg falls 0.11 mV from the quiet window to a flat value by 8 us (periods 552.94 ns in the quiet
  window, 552.76 ns after), within the bench's settling test (0.05% in frequency) but 12% of the row's
  limit, and counted in every figure at slow. Not changed here: the quiet stretch of bench/ripple.sp is 5
  us.
- Cause, vco: the ring's stages switch at points referred to the two rails, a falling node at the next PMOS
  switch's vdd - |Vthp|, a rising one at the NMOS switch's Vthn, and each stage's load (a cap_cmim) went to
  vss. A supply step moved the PMOS point under a falling node that stayed put, so a ripple edge met while a
  falling input was in flight moved that edge by the step over the slew (30 mV over about 22 mV/ns, about
  1.4 ns), one met during a rising input moved nothing. The period's move is then not the supply's mean over
  the period times S: the ring alone under the ripple (scratch deck, schematic vco with div2 and bench vco's
  loads, vctl held at 0.5533 V, ib ideal, 1.08 V, -40 C) moved its period by at most 0.391% (rms 0.192%),
  and a fit to the supply's per-period mean explained almost none of it (residual rms 0.189%). Bench vco's S
  (a static figure, 0.887 at slow) is the ring current's rise with vdd (dlnI/dlnvdd 1.07 at slow in a DC
  study of the bias), a different thing.
- Fix (circuit/vco.sp): each stage's 5.5u x 5.5u cap_cmim to vss became two of 3.875u x 3.875u, one to vss
  and one with its bottom plate on vdd (the same 46 fF). A step now moves every node by half of it, against
  either switching point alike. Ring alone: largest period move 0.148%, rms 0.070% (0.125% and 0.062% with
  two 3.9u halves, whose extra edge ran the ring 1.1% slower; 3.875u keeps the frequency to 0.01%). In the
  loop the vco's term (vco alone rippled) fell from 0.651 to 0.416 mV.
- Tried and not kept (circuit/pulsegen.sp): the same cure for the pulse generator's delay cells (the timing
  capacitor with its bottom plate on vdd, so the discharged node rides on the supply as the threshold does).
  The generator alone under the ripple (ideal 1.808 MHz ck from a quiet buffer, slow) moved phc's width by
  at most 0.137% before and 0.028% after, but in the loop the figure did not move (1.118 mV against 1.094 mV
  without it): the pulse generator's term is not its delays. Left as it was.
- Tried, no answer: the core's term with the vco's ib from an ideal 1.6 uA in place of the core's copy (core
  and div2 rippled): the loop's lock moved with the current, the quiet window did not settle (-0.11%), and
  the figure cannot be compared.
- Runs after the fix (`signoff sim signoff/rhotick.toml ripple --corner CORNER --out build/x/NAME`,
  2026-12-24, extracted core, commit 8d63353), before (the design runs above) / after:

  | figure | slow | typical | fast |
  |---|---|---|---|
  | vg_mean_mv (row ripple_vctl, 1 mV) | 1.160 / 1.094 | 0.285 / 0.172 | 0.319 / 0.225 |
  | vctl_mean_mv | 1.302 / 1.178 | 0.399 / 0.327 | 0.445 / 0.330 |
  | dev_pct | 0.477 / 0.454 | 0.282 / 0.226 | 0.469 / 0.290 |
  | vg_pp_mv | - / 1.486 | - / 1.130 | - / 1.501 |
  | conv_err_pct | 0.291 / 0.281 | 0.157 / 0.161 | 0.218 / 0.220 |
  | c1_dev_mv | 3.60 / 2.57 | 2.11 / 2.01 | 3.96 / 2.86 |
  | f_quiet_mhz | 1.808 / 1.8082 | 2.000 / 2.0002 | 2.215 / 2.2148 |

  Row ripple_vctl is still missed at slow (1.094 mV), met at typical and fast. Of the 1.094 mV, the start's
  drift is about 0.12 mV: the per-period difference between this record and the same deck without ripple is
  at most 0.971 mV (mean -0.49 mV), so the ripple's own move is also near the limit; the rest is the
  converter's side (the core and the pulse generator), which this attempt did not change.
- Bench vco after the fix (`signoff sim signoff/rhotick.toml vco --corner CORNER`, schematic), slow /
  typical / fast: fmax_ratio 2.028 / 2.230 / 1.855, floor_ratio 0.394 / 0.370 / 0.317, vctl_lock_v 0.544 /
  0.507 / 0.434, slope_per_v 4.377 / 4.719 / 4.269, s_supply 0.885 / 0.353 / 0.655, idd_ua 12.82 / 15.90 /
  20.90: every row met, each figure within 1 mV (the lock point) or 1% of the ring's figures in "The loop
  removed a sixth of its error a cycle". Bench pulsegen at the three corners with the delay cells' capacitor
  on vdd (the change not kept): every row met.
- Lock: the loop's vctl over the last four quiet periods, from the same near-lock start, before / after:
  543.777 / 543.782 mV at slow, 515.065 / 514.945 mV at typical, 443.458 / 443.169 mV at fast (design runs:
  the before decks are the after decks with the old ring, cut at 5.2 us; f_quiet 2.00019 / 2.00017 and
  2.21481 / 2.21478 MHz). The moves, +0.005 / -0.12 / -0.29 mV, are within or near the table's own residuals
  (0.12 mV); bench/near_lock.sp's vctl0 table was not read again.
- The pulse generator's term found (design runs at slow, split decks as above with the ring of the fix, the
  pulse generator and div2 rippled): with phc's and phcb's drivers (XO0, XO1) on the quiet supply the figure
  fell from 0.512 to 0.205 mV (conv_err_pct 0.239 to 0.009%; the rest is the start's drift, flat at -0.1 to
  -0.2 mV); with pht's and phr's drivers there instead it stayed at 0.508 mV. Cause: phc's high level is
  S1's NMOS gate through the charge phase, and at slow S1's NMOS half carries much of the current near the
  phase's end (V_C1 near 0.4 V, the PMOS half's Vsg small), so its drop, and the charge that the branch's
  node takes from C1, followed the ripple on phc's level.
- Fix (circuit/pulsegen.sp): phc's driver XO1 runs from vdo, vdd through an rppd of 384 squares (about 100
  kohm) with a 57.7u x 57.7u cap_cmim (about 5 pF) to vss, tau 0.5 us; the ripple reaches phc at about a
  tenth. The driver draws phc's charge alone (about 40 nA at 2 MHz), so by estimate (not read from a run) vdo sits
  about 4 mV under vdd and dips about 4 mV at each rise of phc.
- Runs with both fixes (`signoff sim signoff/rhotick.toml ripple --corner CORNER`, 2026-12-24, extracted
  core, the tree of this entry's last commit), slow / typical / fast: vg_mean_mv 0.704 / 0.173 / 0.222 (row
  ripple_vctl met at every corner), vctl_mean_mv 0.748 / 0.276 / 0.315, dev_pct 0.432 / 0.228 / 0.287,
  conv_err_pct 0.139 / 0.143 / 0.187, c1_dev_mv 1.56 / 1.85 / 2.88, f_quiet_mhz 1.8058 / 1.9999 / 2.2145.
  The slow record's vg per period sits 0.2 to 0.7 mV under the quiet reference; its peak, 0.70 mV, still
  holds the start's drift of about 0.1 mV.
- The lock moved with phc's lower level: f_quiet 1.80816 to 1.80584 MHz at slow (-0.13%), 2.00017 to 1.99986
  MHz at typical (-0.015%), 2.21478 to 2.21454 MHz at fast (-0.011%); the loop's vctl over the quiet window
  +0.30 mV at slow (543.78 to 544.08 mV), +0.03 mV at typical, +0.02 mV at fast. Against the design before
  both fixes: +0.30 / -0.09 / -0.27 mV (543.777 to 544.079, 515.065 to 514.978, 443.458 to 443.193 mV). At
  slow that is 0.13% more lock error (row lock_error, 3%: 0.48% at slow in the last loop run, so about
  0.6%), and more than the vctl0 table's residual (0.12 mV): bench lockv at slow, then bench/near_lock.sp's
  table, are to be read again (not done). Bench pulsegen at the three corners with vdo: every row met
  (pg_match 0.139 / 0.024 / 0.019 ns at slow / typical / fast against 1 ns, where the run with the delay
  cells' capacitor on vdd read 0.012 / 0.022 / 0.007 ns; pg_idd 3.61 / 3.72 / 4.32 uA against 10 uA, where
  that run read 2.66 / 2.98 / 3.82 uA; the bench starts from a supply ramp, and vdo, 0.5 us behind it, is
  likely still charging where the bench reads; not checked).
- Bench loop with both fixes (`signoff sim signoff/rhotick.toml loop --corner CORNER`, power-up, extracted
  core, 2026-12-24), slow / typical: freq_mhz 1.8068 / 2.0001, lock_error_pct 0.624 / 0.004 (slow 0.48% in the
  run of "The redrawn core in the loop"), lock_us 13.8 / 11.4, g 0.298 / 0.264, idd_ua 64.2 / 74.1, window
  drift 0.009 / 0.001%. Row freq is read at typical alone (2.0001 MHz, met); the run at slow printed it
  missed at 1.807 MHz only because `--corner slow` forced it there, as it did before these fixes (1.8094).
- Not run with both fixes: bench startup_top, startup_low (vdo comes up with tau 0.5 us after the supply,
  so phc's level lags the first charge phases of a power-up), mc, drift, supply, lockv, and the loop at fast.


## Timestep too small on the SoC domain's supply: where the NaN comes from
- Seen: on the SoC domain's supply (DR-15: the lead's 0.5 ohm and 1 nH, 1 nF with 0.1 ohm, 1 ohm of grid to
  the pin) the loop decks stopped with "timestep too small ... trouble with node vs1" at random instants: with
  ngspice's default trtol (7), 3 of the first 10 mismatch samples of a 4 us copy of bench mc at typical
  (samples 1, 2 and 3 at 0.88, 2.90 and 0.63 us; design runs, 2026-12-24, extracted core), 5 of 16 before
  (entry "Default step control on the SoC domain's supply"); with trtol=1, 7 of about 60 loop runs of the
  sign-off run of commit df2abb4 (entry "The SoC domain's supply taken back from the loop benches").
- How it was traced: a probe of no current on every one of the deck's 212 nodes (a one-terminal Verilog-A
  module compiled with OpenVAF and loaded as an OSDI model beside the kit's, which prints each Newton iterate
  of its node outside -0.4 to 1.6 V, or every iterate after a given time; a scratch tool, not kept). The runs
  stopped at the same instants with the probes as without them, so the probes leave the step sequence alone.
  "node vs1" only names the first unknown in ngspice's order once every unknown is NaN.
- First trigger, a rejected step restarted from its flipped latch (mc sample 3, default trtol): at 0.6323 us
  the pulse generator's delay cell XDF ends, 11 ns after ck fell, and df sets phc's NAND latch (q, qb;
  circuit/pulsegen.sp). The step from the accepted point at 0.63230 us to 0.63270 us, 0.404 ns (the deck's
  limit is 0.5 ns), held the latch's whole flip: its iterates reached 3.2 V on phc and -1.95 V inside a NAND,
  and converged. The point was then rejected on truncation error; the next attempt was at 0.63236 us, a step
  of 0.057 ns, a seventh (a non-convergence cut is an eighth). ngspice starts that attempt from the rejected
  solution, where the latch has flipped: the kit's OSDI models (PSP103, r3_cmc) are evaluated at the last
  iterate and limit no voltage step (the kit's PSP103 source has no $limit), where ngspice's own MOS models
  start a step from their predicted states and limit each iterate. With the charges' history at the unflipped
  state and a step seven times shorter, the next iterates put q at 3113 V, qb at -3180 V, phc at 560 V and vdd
  at -166, then -1943 V, then 1e10 V and NaN, from which every shorter retry starts.
- Why that step held the flip: ngspice weighs each charge's truncation error against
  reltol x max(|q|, chgtol) / step (or the current's own tolerance). The default chgtol, 10 fC, is more than
  any terminal charge of the kit cells' small devices (the gate of a 0.5 by 0.13 um device is about 1 fF,
  1 fC at 1.2 V), so a latch's flip is weighed against a floor ten times its own charge and holds no step back.
  On the bare lead the lead rings at every change of the pin's current (Q near 30), and that ringing, the
  largest truncation error of the deck, held the steps to 1 to 10 ps from the start of every edge; the domain's
  1 nF damps the lead and takes the pin's current steps, so the steps at the edges grow to the limit. trtol=1
  shortened every step by about 2.6 (the square root of 7 at second order) and made the divergence rarer.
- The charge floor: `.option trtol=7 chgtol=1e-15` (1 fC) after the configuration's option line (a later
  .option line overrides an earlier one), in a scratch copy of bench/fixture.sp with the domain's supply. In
  sample 3 the steps around that flip were then 6 to 30 ps. Design runs, 2026-12-24, extracted core, 0.5 ns step
  limit; seconds of one core are ngspice's own analysis time, two runs at a time on a shared machine:
  - a 6 us copy of bench mc (12 periods), mismatch samples 1 to 30 at typical: 30 of 30 ran through (samples
    1 to 3 among them); 180 us in all, 2065 s (11.5 s a microsecond), 3691 accepted and 889 rejected time
    points and 15250 Newton iterations a microsecond. The same at slow (6.6 us) and fast (5.4 us), samples 1
    to 5 each: 10 of 10 through, 707 s for 60 us (11.8 s a microsecond).
  - 4 us of bench mc's body at typical, nominal sample: 44.9 s, 14798 accepted and 3543 rejected time points,
    61188 iterations, 40.2 s of it in the models' load (the bare lead at trtol=1: 116 s, 24767 and 8759).
  - the loop decks themselves (`signoff sim` of a scratch configuration whose decks add `rusage all`), 13 runs:
    mc nominal sample at typical (8 us, 90 s, 2.00042 MHz); loop (power-up) at typical / slow / fast: 234 /
    220 / 252 s for 24 us, lock_error 0.023 / 0.481 / 0.310%, lock_us 11.03 / 13.51 / 9.94, idd 74.12 uA at
    typical; startup_low at typical (the run that had stopped twice on this supply) / slow / fast: 195 / 184
    / 201 s for 15 us, lock_us 4.56 / 7.02 / 4.54, g 0.491 / 0.470 / 0.491; startup_top at slow / fast: 146 /
    157 s for 16 us, g 0.747 / 0.555; ripple at typical / slow / fast: 215 / 197 / 233 s for 17.5 us, dev_pct
    0.289 / 0.497 / 0.498%, vg_mean_mv 0.266 / 1.180 / 0.349, pin_ripple_mv 30.097; drift at slow, -40 C (the
    other four temperatures not run: stopped by hand to keep two runs at a time). 12 of the 13 ran through,
    209.5 us in 2324 s (11.1 s a microsecond). Against the bare lead's sign-off run of commit 8f78fc4
    (lock_error 0.0198 / 0.4808 / 0.3362%, lock_time 11.03 / 13.51 / 9.94 us, ripple 0.282 / 0.477 / 0.469%,
    g 0.427 / 0.744 / 0.558) the locked frequencies agree within 0.003% at typical and slow and 0.026% at
    fast, and the ripple's dev_pct within 0.03 points. The domain's IR drop (about 0.1 mV, 0.0002% of
    frequency through the supply's sensitivity) moves no lock point, so bench/near_lock.sp's vctl0 and
    bench/supply.py's VCTL_START stand.
  - startup_top at typical stopped at 2.76 us: the second trigger.
- Second trigger, a plain step over an edge that had not begun (startup_top at typical, the floor in): from
  the accepted point at 2.76027 us the next step, 0.378 ns, held the fall of ck4 (the ring's buffered output)
  and the divider's flip. Within that one attempt, from the accepted state, Newton went to ck4 0.44 V and the
  divider's m at -0.43 V (iterations 3 to 7), then q 21 V, vdd 35 V, ck4 1371 V, 1e7 V and NaN: no rejection
  came before it. The step control only sees an edge once it has begun; the bare lead saw it at once. The
  same run with a 0.25 ns step limit and the floor ran through (209 s for 16 us, 13.1 s a microsecond, 5208
  accepted time points a microsecond, g 0.467 where the bare lead read 0.427), and with trtol=1 and the floor
  at 0.5 ns (229 s, 14.3 s a microsecond, 4820 a microsecond, g 0.428). One run each.
- Result: the floor cures the first trigger (0 of 40 mismatch samples stopped, 3 of 10 at the default), not
  the second (1 of 13 loop runs of the decks; 1 stop in about 450 loop microseconds with the floor, where a
  sign-off run holds about 600). The loop benches keep the bare lead and trtol=1 (bench/fixture.sp and
  signoff/rhotick.toml unchanged): a remedy counts after every run of many has run through, and one run of
  the first wider sweep stopped. Signoff judges a run whose log holds "timestep too small" failed, so an
  in-deck retry at trtol=1 could not pass it either; none was written.
- The candidate for the second trigger, a 0.25 ns step limit with the floor (trtol 7, chgtol 1e-15, the
  domain's supply; design runs, 2026-12-24, extracted core, scratch copies of the decks), 39 runs, every one
  through:
  - the 6 us copy of bench mc, mismatch samples 1 to 30 at typical: 180 us in 2686 s, 14.9 s of one core a
    microsecond, 5516 accepted and 813 rejected time points and 19900 iterations a microsecond;
  - startup_top at typical (the run that had stopped): above;
  - loop at typical / slow / fast: 338 / 281 / 337 s for 24 us, lock_error 0.021 / 0.482 / 0.311%, lock_us
    11.03 / 13.51 / 9.94; startup_low at typical / slow: 234 / 225 s for 15 us, g 0.487 / 0.470; startup_top
    at slow / fast: 195 / 216 s for 16 us, g 0.736 / 0.550; ripple at slow: 256 s for 17.5 us, dev_pct 0.499%,
    vg_mean_mv 1.187. These 8: 151.5 us in 2081 s, 13.7 s a microsecond.
  About 350 loop microseconds without a stop, where the floor alone stopped once in about 450: not yet a
  proof, so it is not in bench/fixture.sp. It costs about half of the bare lead's 29 s a microsecond. g at
  typical read 0.467 there against 0.427 on the bare lead and 0.428 with trtol=1 and the floor (startup_top,
  one run each); slow and fast agree within 0.01, so that corner's g wants a second look with it.
- Left open: the second trigger is undamped Newton across a latch's flip inside one step, with no voltage
  limiting in the kit's OSDI models. To take the domain's supply into the loop benches: the lines
  `.option trtol=7 chgtol=1e-15` in bench/fixture.sp after the domain's elements, and 0.25 ns in place of
  0.5 ns as the step limit of bench mc, loop, startup_top, startup_low and ripple, then a sign-off run
  (about 60 loop runs) to show that every run goes through.

## Lock vctl table read again: the regulated cascode, the ring's split loads and phc's filtered rail
- Seen: bench ripple at slow (design run, 2026-12-24, extracted core with the regulated reference cascode and
  S1's 0.6u NMOS half, the ring's split stage loads and phc's filtered rail) printed no figures: the quiet
  window's halves differed by 0.0618% (at most 0.05%). Its periods from the start: 552.02, 554.30, 554.54,
  554.22, 553.86, 553.60, 553.44, 553.34 ns: the first period 0.2% short of the lock near 553.2 ns, then the
  loop's one overshoot (the vco's input filter is a second pole) and a tail still falling by about 0.6 of
  itself a cycle when the window began.
- Cause: the start. The near-lock table (bench/near_lock.sp) was read before these three changes; bench lockv
  on the changed design put the lock at slow and -40 C 0.40 mV under the table's vctl, which is 0.18% of
  frequency at the slow ring's 4.38 /V, the first period's error.
- Runs: bench lockv (`signoff sim signoff/rhotick.toml lockv --corner CORNER`, extracted core, 2026-12-24)
  at the three corners, vctl at lock (mV) at -40 / 0 / 27 / 55 / 85 C, and the table before minus it:
  | corner | vctl at lock | table before minus run | freq at -40 / 27 / 85 C (MHz) |
  |---|---|---|---|
  | slow | 543.24 / 549.68 / 553.63 / 557.19 / 560.32 | +0.40 / -0.05 / -0.37 / -0.52 / -0.39 | 1.8075 / 1.8089 / 1.8095 |
  | typical | 524.13 / 518.93 / 515.54 / 512.08 / 508.39 | -0.38 / -0.42 / -0.49 / -0.55 / -0.56 | 1.9851 / 1.9852 / 1.9852 |
  | fast | 475.86 / 464.97 / 458.09 / 451.27 / 444.26 | -0.60 / -0.62 / -0.71 / -0.78 / -0.78 | 2.1972 / 2.1966 / 2.1958 |
- Fix: the quadratic fits of bench/near_lock.sp from these runs (residuals under 0.08 mV). bench/supply.py's
  VCTL_START stands: bench supply on the same design read vctl at lock 520.33 / 507.56 mV at 1.08 / 1.32 V,
  within 0.7 mV of it, and supply_pct 0.0876% with every window settled within 0.01%.

## Ripple bench's quiet record at slow: the start's first period, not its vctl
- Seen: with the near-lock table read again (entry above), bench ripple at slow still printed no figures:
  "its second half's mean frequency is +0.0510% against its first half's (at most 0.05%)" (design run,
  2026-12-24, extracted core). The periods from the start: 551.12, 553.69, 554.17, 554.01, 553.76, 553.55,
  553.41, 553.33 ns, against 552.02, 554.30, ... with the table before.
- Cause: the first period is 0.4% short of the lock near 553.2 ns whatever the start's vctl (0.40 mV nearer
  lock moved it by 0.16%), so it is the start's other states (the latches and C1 set by bench/supply_up.sp),
  not the table; the loop answers it with one overshoot (the vco's input filter is a second pole) and then
  removes only about 0.4 of its error a cycle at slow. At 5 us (9 periods) the tail still moved the
  4-period window by 0.05%; the same bench passed by 0.002% before these changes (0.048%).
- Fix: bench ripple's quiet part is 6 us (about 11 periods at slow; the ripple from 6 us, the record
  18.5 us, the post's --ripple-from 6e-6, the plot's RIPPLE_FROM): the tail falls by another 0.4 x 0.4,
  to about 0.01% between the halves. Cost: 1 us more a corner, about 1.5 core-minutes a sign-off run.

## Power-up stayed at zero current: the regulated cascode's loop needed a start-up
- Seen: the sign-off run of commit 4569af6 (`.ci/run` on a clean clone, 2026-12-24) ended SIGNOFF FAIL: bench
  loop (the power-up from 0 V) gave no clock in 24 us at typical and slow ("0 periods where at least 4 are
  needed"; the supply current about 6 to 9 uA against 75), and at fast its window had not settled
  (-0.0535%). Every bench that starts from an operating point with the supply up (startup_top, startup_low,
  mc, drift, supply, ripple, model) passed in that run. A design run of bench loop at typical on the
  schematic of that commit (`signoff sim ... loop --corner typical --schematic`) gave no clock either.
- Cause: the regulated cascode of the reference copy (entry "The loop's sensitivity to the shared supply split
  and mended") closed a loop: MNr's load MP5 copies the PMOS mirror's current, which is the current that MN1c
  passes, and MN1c's gate g1 is MNr's drain. With no current anywhere (a supply ramp from 0 V) every device of
  that loop stays off: the mirror has a second, zero-current operating point. The operating point at full
  supply, which the other benches start from, finds the working one.
- Fix: a start-up device MPSU (0.3u/4u PMOS, gate on pq, drain on g1; circuit/fvc.sp, drawn in
  layout/core.py beside the cascodes): it sources a small current into g1 from MPB's branch, which Iref sets
  through MN2 alone, so MN1c turns on whatever the mirror's state. It stays on, adding a few % to MNr's current
  (a fixed share; its move with the supply is a small part of it).
- Runs (design runs, 2026-12-24): bench loop on the schematic with MPSU: a clock at every corner (typical /
  slow / fast: lock_us 12.8 / 15.3 / 11.2 us, idd 75.5 / 65.7 / 87.0 uA; the schematic leaves C1's wiring
  out, so its lock_error of about 3.1% is not the extracted core's). `signoff run signoff/core.toml` with
  MPSU drawn: SIGNOFF PASS. The extracted core with MPSU (design runs of the same day): bench loop at
  typical / slow / fast: 1.9870 / 1.8099 / 2.1982 MHz, lock_error 0.65 / 0.46 / 1.08%, lock_us 13.1 / 15.4 /
  11.1 us, window drift 0.005 / 0.037 / 0.001%, idd 75.7 / 65.8 / 87.2 uA; bench supply at typical 0.0923%
  (1.9856 and 1.9875 MHz; 0.0876% before MPSU); bench ripple at slow vg_mean_mv 0.814, dev_pct 0.492%. MPSU
  moved the lock by about +0.1% (bench loop's 1.9870 MHz at typical against bench lockv's 1.9852 MHz before
  it), about 0.2 mV of vctl: the near-lock table of bench/near_lock.sp was not read again for it (its starts
  stay within about 0.1% of lock).
- The fault mirror_wide's patch was written again for the PMOS block with MPSU (it applies with
  `git apply --check`, and its faulted core builds and extracts).

## Jitter bench: noise analysis refused under KLU
- Seen: `signoff sim signoff/rhotick.toml jitter --corner CORNER` (2026-12-24) aborted at every corner: "Noise
  simulation is not (yet) supported with 'option KLU'", as the configuration's [spice] options set KLU for the
  loop decks (entry "Extracted core in the loop").
- Fix: bench/jitter.sp sets `.option sparse` after the configuration's options (its matrix is the vco alone).
- Runs (design runs of bench jitter, schematic vco with the split stage loads, 2026-12-24): jitter_ps 1013.1 /
  1053.1 / 832.8 (typical / slow / fast), the figures of the datasheet's table before the split loads: the
  estimate reads the starved currents' noise through replica starving devices, which the loads do not enter.

## Sign-off run of commit aa1fcf4: both configurations SIGNOFF PASS; its cost
- Run: `.ci/run` on a clean clone of commit aa1fcf4 with an empty HOME (2026-12-24): exit 0; `signoff/core.toml`
  SIGNOFF PASS, `signoff/rhotick.toml` SIGNOFF PASS (45 of 45 row items, faults miller_small, mirror_wide and
  ready_short caught); 'CI time: wall 37.3 min on 8 cores; CPU 253.2 core-min'.
- Figures (extracted core in every loop bench): freq 1.9870 MHz; lock_error 0.65 / 0.46 / 1.08% (typical /
  slow / fast); lock_time 13.1 / 15.4 / 11.1 us; supply_sensitivity 0.092%; ripple_vctl 0.240 / 0.814 / 0.331 mV;
  ripple 0.238 / 0.492 / 0.380%; drift 0.010 / 0.085 / 0.025%; sigma/mean 1.39% (30 samples, mean 1.9926 MHz);
  loop_g 0.46 / 0.70 / 0.70; model 0.094 / 0.069 / 0.105%.
- Seen: sigma/mean rose from 1.19% (commit 8f78fc4) to 1.39%, against 1.5%. A likely term, not split by a run:
  the regulated cascode adds MNr and MP5 to the reference copy's mismatch (MNr's offset moves nd, and MN1's
  current with its Vds). The margin is 0.11 points.
- Cost: the runs took 247 core-minutes by their folders' wall times (mc 92.8, drift 33.9, ripple 22.5, loop 20.9,
  startup_low 19.0, model 16.8, startup_top 13.9, fvc 10.1, vco 6.5, pulsegen 5.6, supply 4.4): the bare lead
  with trtol=1 stays the cost's cause (pending row ci_time).

## The regulated cascode rang once MNr was MN0's twin (DR-27)
- Seen: bench fvc's mirror copy read 6.6% at typical (design run, 2026-12-25, schematic) after MN0, MN1, MNr
  went to 8u/32u and MP0, MP1, MP5 to 16u/8u; nd and g1 rang near 1 MHz, growing from 2.5 us (a scratch copy
  of bench fvc's mirror copy xm with nd, g1 and py written).
- Cause: MNr's gate is nd's load. Four times its area put nd's pole (MN1c's gm over nd's capacitance) under
  the loop's unity gain (MNr's gm over g1's capacitance).
- Tried in the same deck: MNr at 4u/16u (stable, but nd 24 mV above MN0's Vgs: mirror +0.67% at V_C1 = 0);
  2u/32u at a quarter of the current (nd +49 mV); 4u/32u at half (nd +21 mV, and it rang). So MNr must be
  MN0's twin, geometry and current.
- Fix: MNr 8u/32u with Cg1 (2 pF cap_cmim, g1 to vss) as the loop's dominant pole. nd then sits 1 mV under
  MN0's Vgs and the mirror error runs +0.25% to -0.14% over V_C1 = 0 to 0.6 V at typical; 1 pF also settled
  at typical, 2 pF keeps margin for the corners. Bench fvc at the three corners and 1.08 / 1.32 V (design
  runs, schematic): every fvc row met, mirror at most 0.34% (slow), idd 13.3 to 13.7 uA.

## Power-up started 16 us late with Cg1 on g1
- Seen: bench loop at typical (design run, 2026-12-25, schematic) gave its first clock edge at 16.8 us.
- Cause: the start-up device MPSU sourced a fixed 60 nA into g1, which now carries Cg1's 2 pF.
- Fix: a start-up that senses nd: while nd is low (MN1c off) MSI is off, MPSU pulls x up and the follower MSU
  lifts g1; once nd stands at its Vgs, MSI holds x low and MSU is off with its gate under its source. g1 then
  carries no start-up current (MPSU's 60 nA into g1 had been a fixed +3.7% on MNr's current). Bench loop at
  typical, schematic: locked within 2% at 12.0 us.

## S2's channel charge moved off the vref pin (DR-29)
- The T-switch's middle is now held by a unity-gain buffer of vref (vrb: PMOS-input five-transistor OTA,
  0.8 uA, 0.3 pF hold), so the vref pin feeds gates only: 0.0009 / 0.0015 / 0.0016 nA at typical / slow /
  fast, averaged over two cycles (bench fvc, design runs, 2026-12-25, schematic; row vref_pin, at most 1 nA).
- S2's net charge into sum at V_C1 = Vref (bench fvc's copy xq, S1 and S3 held off): 1.74 / 1.72 / 1.58 fC a
  cycle at typical / slow / fast and 1.62 / 1.89 fC at 1.08 / 1.32 V (same runs): 0.40 to 0.47% of frequency,
  the loop locking high by that much. This is the charge that went to the pin before; the buffer does not
  change it, and the converter's balance on the schematic moved +0.34% (bench core, design runs at typical:
  2.0585 MHz before, 2.0654 MHz after), of which the iref pin's 100 Mohm, now taking 3.5 nA where it took
  7.8 nA, is +0.27%.
- A dummy on the middle (gate phtb, 0.6u to 1.4u by 0.25u) took back at most a quarter of it (1.76 to 1.33 fC
  at 1.4u; a scratch deck of four copies of xq, typical): the buffer refills the middle while the dummy's
  channel forms. Not taken; the charge is a fixed share that the trim takes out, in the budget in place of
  C1's step.

## The power-up tail: the gate-line filters bypassed until the bias has settled
- Seen (the sign-off run of commit aa1fcf4, bench loop): after power-up the clock closed its last error by
  0.77 a period at every corner (tau about 1.9 us), where the loop alone closes 0.3 to 0.6; lock within 2% at
  11 to 15 us, settled (4-period window within 0.05%) near 19 us, so the record was 24 us.
- Cause: the converter's gate lines settle through RF0 (500 kohm) and RF1 with their filter caps and, since
  the mirrors grew (DR-27), the mirror gates' own capacitance to vdd: the charge current follows them.
- Fix: a timer (CT, 0.35 pF, charged from MPB's branch, so it starts once Iref flows) holds two transmission
  gates across RF0 and RF1 for about 3 us; then they stay off and the filters work as before. From an
  operating point with the supply up, CT stands at vdd and the bypass is off, so the near-lock and rail
  starts, the ripple and the supply rows see the filters as before.
- Run: bench loop at typical on the schematic (design runs, 2026-12-25, the same deck): without the bypass
  lock within 2% at 12.0 us; with it at 6.4 us, within 0.03% of final by 8.4 us, the release's kick -0.03% at
  9.3 us, the last window's drift 0.00003%. The record goes from 24 to 16 us.
- At slow it did not work (extracted core; then a scratch copy of bench loop at slow writing ct, en, py, pyf,
  g1 and nd, schematic): the clock overshot +12% and closed the rest with tau near 1.8 us, as before. pyf stood
  40 mV off py through the whole bypass: the 0.3u/0.13u gates barely conduct with py 0.54 V under the NMOS
  gate and 0.55 V under the PMOS source at ss, -40 C (short-channel Vth about 0.5 V), and g1 and nd, fed from
  pyf through MP5, followed pyf. Feeding the timer from MP0's copy instead of MPB's branch (so it counts from
  the reference's start) did not change it.
- Fix: the gates at 1u/1u (long channel, Vth about 0.2 to 0.35 V) and the second inverter at 0.3u/2u, so en and
  tb move in tens of ns and the gates' channel charge leaves mostly through py's diode. Same scratch deck,
  schematic: within 2% at 6.5 us at slow and 6.0 us at typical; the release kicks the clock by -0.22% at
  9.6 us (slow) and -0.21% at 8.9 us (typical), gone within about 4 us; the last 4 periods of the 16 us record
  settled within 0.002%.

## Lock vctl table read again for the matched branch
- Run: `signoff sim` of bench lockv at the three corners on the extracted core with the enlarged mirrors, the
  iref pin at one Vgs and the vref buffer (2026-12-25, before the power-up bypass was drawn; the bypass is off
  in a near-lock start, as its timer capacitor stands at vdd from the operating point).
- vctl at lock, mV, at -40 / 0 / 27 / 55 / 85 C: typical 545.25 / 540.12 / 536.83 / 533.45 / 529.83; slow
  560.52 / 567.65 / 572.10 / 576.12 / 579.70; fast 502.94 / 491.18 / 483.78 / 476.46 / 468.93 (21 to 25 mV
  above the table before, as the ring's I0 copy and the charge current moved with the new mirror). Locked
  frequency at the corner's own temperature: 1.9949 / 1.8197 / 2.2049 MHz. bench/near_lock.sp's quadratics
  fit them within 0.1 mV.
- With the table before, bench ripple at slow failed its quiet window's settling test (halves 0.12% apart) on
  the same extraction; bench startup_top at slow, which starts from vctl's top rail, locked within 2% at 7.4 us
  with g 0.66.
- Read again after MN2, the power-up bypass and the 0.95u/0.3u dummy (same bench, 2026-12-25, the extraction of
  commit "fvc: the C1-side dummy at 0.95u/0.3u"): typical 546.85 / 541.52 / 538.14 / 534.65 / 530.94; slow
  562.55 / 569.39 / 573.65 / 577.51 / 580.94; fast 504.34 / 492.49 / 485.05 / 477.68 / 470.09 mV; locked
  1.9885 / 1.8146 / 2.1943 MHz at the corners' own temperatures. bench/near_lock.sp holds these (residuals under
  0.1 mV); bench supply's starts are its own vctl_1v08_mv and vctl_1v32_mv of that run (542.35 and 530.59 mV).

## Mismatch split by device group: DC sensitivities times the kit's sigmas
- Run: `make mismatch-split` (scripts/mismatch_split.py: bench/mismatch_split.sp through a scratch configuration,
  `signoff sim ... --corner typical --schematic`), 2026-12-25, schematic, circuit/ of commit 37df65a (the
  converter with its power-up bypass); one ngspice, 65 s. A first-order sum, not a Monte Carlo run: no mismatch
  sample was simulated.
- How: at the operating point (C1 held at 0.2 V, mid ramp; the op-amp a follower of 0.4 V with its output at the
  locked vctl, 0.537 V) each device's PSP delvto (+-1 mV) and factuo (1 +- 0.01) were moved in turn, and
  d ln(I_charge)/dVt, dVos/dVt and their factuo twins multiplied by the kit's own local sigmas: sigma Vt
  3.9 mV.um (NMOS) and 2.2 mV.um (PMOS) over sqrt(W L), factuo 0.5 / 0.33 %.um, w 4 nm and l 2 nm absolute
  (sg13g2_moslv_mismatch.lib, as sg13g2_moslv_mod_mismatch.lib applies them), MIM 1 %.um on each cap_cmim
  (capacitors_mod_mismatch.lib). These are the sections that `signoff sim --samples` loads (mos_tt_mismatch,
  cap_typ_mismatch); the Vt numbers are the plan review's. Op-amp offset: from this run, not the op-amp bench.
- Split, sigma of the locked frequency in % (from Vt / from current factor, or MIM for C1 / both):

  | group | Vt | current factor or MIM | both |
  |---|---|---|---|
  | NMOS mirror MN0/MN1 | 0.334 | 0.084 | 0.345 |
  | regulated cascode MNr/MN1c | 0.004 | 0.001 | 0.004 |
  | PMOS mirror MP0/MP1 | 0.258 | 0.056 | 0.264 |
  | MP5 (MNr's load) | 0.003 | 0.001 | 0.003 |
  | PMOS cascodes MP0c/MP1c/MP5c | 0.202 | 0.038 | 0.205 |
  | others (cascode bias, start-up, bypass, switches, vrb buffer, current outputs) | 0.009 | 0.002 | 0.010 |
  | op-amp offset, sigma Vos 2.25 mV over Vref 0.4 V | 0.556 | 0.085 | 0.563 |
  | C1, two MIM units of 17.785 um square | - | 0.038 | 0.038 |
  | root sum of squares | 0.727 | 0.143 | 0.741 |

- Seen: the op-amp's offset, 2.25 mV (0.56%), matches the plan's 2.3 mV; its terms are the folding sinks XN3/XN4
  (1.35 mV each), the PMOS sources XP7/XP8 (0.64 mV each) and the input pair (0.49 mV each). The two mirrors
  together, 0.43%, are inside the plan's 0.5%; C1 0.04% against 0.05%. The regulated cascode and MNr's load are
  not a term here: MNr's offset moves nd by its own size, which moves MN1's current only through MN1's output
  conductance (0.16 /V). So the term proposed for the sigma rise at commit aa1fcf4 is not one on this
  converter; that commit's smaller devices were not split.
- Seen, outside the plan's budget: the PMOS cascodes MP0c and MP1c (4u/2u, 8 um2) give 0.20%. Cause: the mirror
  devices MP0, MP1 and MP5 sit at Vsd 0.12 V, under their saturation voltage of 0.164 V (PSP's vdss), where
  gds/Id is 2.5 /V; so a cascode's Vt sets its mirror device's Vsd and moves the charge current by 1.8 to 1.9 /V.
  RB drops 0.157 V, not 0.2 V, as MN2 (4u/16u) carries 1.29 uA where MN0 (8u/32u) carries 1.6 uA, and the
  cascodes' Vsg (0.49 V, with body effect) exceeds MPB's (0.45 V). Not changed here: a Vsd above saturation
  (MN2 at MN0's geometry, or a larger RB within the headroom at slow), or cascodes of four times the area,
  would remove most of it.
- Not in the split, as no DC operating point sees them: phc's width from the pulse generator's delay copies
  (plan 0.2%), the switches' charge (plan 0.1%), the resistors. With those two budget figures beside it: 0.77%,
  against the row's 1.5%. The last mismatch run (sigma/mean 1.39%, sign-off run of commit aa1fcf4, extracted
  core) predates the fourfold mirror areas; bench mc has not been run on this converter to check the sum.
- Also seen at this point: nd stands 5.3 mV under MN0's Vgs (MNr at Vds 0.75 V against MN0's 0.35 V), a
  systematic -0.08% of charge current through MN1's output conductance, which the trim takes out.
- The first run, at reltol 1e-7, stepped gmin and the sources at many operating points, took 20 min and
  stopped at one that did not converge. At 1e-6 (the deck's) no point needed more than dynamic gmin stepping,
  and the sensitivities that the first run had read agree within a part in 1e5 (MN0, MN1, MP0, MP1, MP0c, MP1c).

## The loop's supply sensitivity rose to 0.15%: S2's channel charge (row supply_sensitivity)
- Seen: bench supply on the extracted core with the enlarged mirrors read 0.152% (design run, 2026-12-25: 1.9932
  and 1.9963 MHz at 1.08 and 1.32 V), 0.146% with MN2 as MN0's twin, against 0.1% (0.092% in the sign-off run
  of commit aa1fcf4).
- Split by runs (typical, extracted core unless said): the same core with trtol=1 in place of the charge
  floor's trtol=7, 0.150% (so not the step control); on the bare lead of commit aa1fcf4's fixture, 0.129%; the
  core of commit aa1fcf4 on the SoC domain's supply, 0.114% (0.092% on the bare lead). So the domain adds about
  0.02% and the new converter about 0.035%.
- Cause: S2's channel charge grows with pht's high level, vdd. The part that S2 leaves in the T-switch's middle
  went 1.62 to 1.93 fC a cycle from 1.08 to 1.32 V (bench fvc, xq), 0.078% of frequency, the largest term; with
  the middle on the pin it had partly come back through the op-amp's vref input.
- The dummy on C1's side releases its channel onto C1 just before each share, and that charge follows vdd as
  S2's does. Bench core on the schematic at 1.08 / 1.32 V (ideal phases, design runs): dummy 0.8u 2.0585 /
  2.0616 MHz (+0.15%), 1.6u 2.0437 / 2.0432 (-0.02%), 2.4u -0.18%, 3.2u -0.34%.

## Bench fvc at slow: the operating point failed once the power-up timer was in
- Seen: bench fvc at slow printed "held C1 not found" (design runs, 2026-12-25): the operating point went
  through dynamic and true gmin stepping and source stepping, all failed, and the transient fallback dropped
  xh's .ic on C1 (it read 7 mV where 0.4 V was set). The same bench with the bypass's devices taken out
  converged by dynamic gmin stepping; with MN2 back at 4u/16u it still failed, and a .nodeset on the timers'
  nodes did not help.
- Cause: the timer node ct has no DC path but MPT's channel, which carries zero current at the solution (ct at
  vdd), so Newton's guess at ct is held only by gmin at slow, where the subthreshold currents are smallest.
- Fix: the bench sets ct to vdd by .ic in each converter copy, as the loop decks set their latches: the timer
  stands at its settled state from the operating point on. The same run then converged by dynamic gmin
  stepping and gave every figure.
- The loop decks' starts with the supply up met the same: in the sign-off run of commit 70868dc (`.ci/run` on a
  clean clone, 2026-12-25) bench drift at slow and 0 C stopped with "Transient op failed, timestep too
  small" after the operating point's stepping failed; the 140 near-lock mismatch runs and the rail starts of
  the long mismatch run had converged. bench/supply_up.sp now sets ct to vdd by .ic as well (the timer has run
  out in a start with the supply up); bench drift at the three corners then ran through (`signoff sim` of
  bench drift on commit 5cee7ae, 2026-12-25, extracted core): drift_pct 0.047 / 0.040 / 0.098% at typical /
  slow / fast, the slow corner's 0 C run converging by dynamic gmin stepping.

## The long mismatch run (DR-27) and the SoC domain's supply in every loop bench (DR-15)
- Run: `make mc-long` on commit 70868dc (2026-12-25, extracted core, every loop record on the SoC domain's
  supply with the 1 fC charge floor, trtol 7 and a 0.25 ns step limit): 100 mismatch samples of bench mc at
  typical, the decks loop, startup_top, startup_low and ripple at the three corners, then 20 mismatch samples
  each at slow and fast. Its first form passed --samples to the decks as well, and signoff began mismatch
  samples of the loop deck; those seven were stopped by hand and are not counted, with the startup_low run at
  fast that the stop cut off, which ran again on its own. The target now runs the three parts apart.
- Mismatch at typical, 100 samples: mean 1.98816 MHz (1.9494 to 2.0282), sigma/mean 0.741%, 95% interval of
  sigma 0.650 to 0.861% (chi-square, 99 degrees of freedom); every window settled (drift at most 0.0063%).
  Samples 1 to 30, the row's seeds: 0.622%. The split by DC sensitivities (`make mismatch-split`, above) gave
  0.741% before the power-up bypass and MN2's change: the op-amp's offset 0.56%, the NMOS mirror 0.35%, the PMOS
  mirror 0.26%, the cascodes 0.21% (MN2 as MN0's twin has since put the PMOS mirrors back in saturation).
- The decks, typical / slow / fast: loop lock_us 6.96 / 6.81 / 6.97, lock_error 0.567 / 0.194 / 1.252%,
  window drift at most 0.0042%; startup_top lock_us 5.97 / 7.34 / 6.91, g 0.45 / 0.66 / 0.59; startup_low
  lock_us 4.48 / 6.38 / 4.46, g 0.46 / 0.57 / 0.51; ripple dev_pct 0.211 / 0.458 / 0.353%, vg_mean_mv 0.186 /
  0.219 / 0.270, pin_ripple_mv 30.097 / 30.096 / 30.096. The iref pin 0.361 / 0.396 / 0.326 V, 0.839 / 0.684 /
  0.994 V under vdd.
- Mismatch at slow and fast, 20 samples each: mean 1.81596 / 2.19662 MHz, sigma/mean 0.640 / 0.500%, window
  drift at most 0.013 / 0.023%.
- Every record ran through: 100 + 40 mismatch runs and the 12 deck runs, 152 loop records, none with "timestep
  too small" (grep of every run.log under build/mc_long) and every window settled within 0.05%. So the loop
  benches moved to the domain's supply and the bare lead went (pending row soc_domain_supply removed). The
  sign-off run of commit 70868dc then held one more failure of this kind in its own records: bench drift at slow
  and 0 C stopped in its operating point (the entry above), not in a time step.

## The vref pin's source impedance
- Symptom: the datasheet allowed a 100 Mohm vref source, from the pin's DC current alone. Bench loop at typical
  with Rvref at 1 Mohm in place of 10 kohm (a design run of commit eb215c8, `signoff sim` on a copy of the
  bench, 2026-12-25, extracted core) locked at 2.8212 MHz, settled (window drift 0.0025%): lock_error 41%.
- Cause: on the extracted core the vref line couples to phc, sum and iref, so each phase edge kicks the pin,
  and a slow source has not restored it when the transfer compares C1 with it. Row vref_pin reads the
  schematic core, and every loop bench drives vref through 10 kohm.
- Fix: the datasheet asks for a source of at most 10 kohm, the benches' value.
