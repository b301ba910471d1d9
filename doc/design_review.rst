Review table
============

Each finding of "rhotick: design review of the plan" (DR-1 to DR-30) and of this project's own runs, with
its failing case, its severity, the fix (or the reason for none) and the row, test or run that answers it.
Rows are those of signoff/rhotick.toml and signoff/core.toml; a row still unmet or a part not built stands in
signoff/pending. Figures are in the README's results table with the run and netlist that made them.
Severity: high (the loop fails or a binding row is missed), medium (a budget or a check is wrong), low
(bookkeeping). The second table, "CI budget by bench", is the CI budget of DR-19: each bench's runs and
record times its measured cost.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 16 22 8 30 24

   * - finding
     - failing case
     - severity
     - fix
     - answered by
   * - DR-1 ring can stop, loop never restarts
     - integrator starts high, starving current zero, no pht
     - high
     - vco floor current independent of vctl (f >= 0.2 f0 at vdd - 0.2 V)
     - row ``vco_floor``; row ``lock_time`` (bench loop, power-up from vctl's top rail)
   * - DR-2 pulses don't fit at the fastest clock; lost reset locks at full speed
     - phr swallowed at 1.6 f0
     - high
     - phc = ck low delayed alike on both edges; phr from pht's end until ck falls; vco capped at 2.5 f0
     - rows ``vco_fmax``, ``pg_reset``, ``pg_gap``; row ``lock_time_low`` (bench startup, power-up from
       vctl = 0, the ring at its maximum)
   * - DR-3 supply ripple through the Iref pin
     - 30 mV edges push 30 fC through every copy
     - high
     - Iref into an NMOS diode near vss; PMOS gate lines low-passed to vdd
     - locked row ``ripple`` (bench ripple, extracted core)
   * - DR-4 error figures that pass by their sign; pm that passes by wrapping
     - signed lock_error passes a slow loop
     - medium
     - absolute error figures; pm unwraps and fails without a crossing; measurement fails on too few edges
     - tests/test_measure.py (``test_error_is_absolute_for_a_slow_clock``,
       ``test_worst_deviation_in_both_orders``, ``test_bad_records_fail``,
       ``test_settling_never_reached_fails``); bench pm; bench model prints
       error_pct = 100 abs(f_model/f_transistors - 1)
   * - DR-5 transfer switch without gate drive at slow
     - short-channel S2 shares 20% of C1's charge
     - high
     - S2 of mid channel (L = 0.25 um; first drawn 2u/1u with a half-size dummy on sum), now the T-switch of
       DR-23: 98.9% shared within pht at slow
     - row ``fvc_share`` (bench fvc)
   * - DR-6 frequency-error budget left terms out
     - C1-node parasitics, duty, leakage, slow phc edges: 3.4 to 4%
     - high
     - C1 sized with its node's extracted parasitics to 1 pF; phc edges matched; div2 makes the half period
     - rows ``pg_match``, ``pg_match_slow``, ``div2_duty``, locked rows ``freq``, ``lock_error``; row
       ``balance`` of signoff/core.toml (extracted core alone)
   * - DR-7 CI time did not fit
     - drift, mc and ripple from power-up
     - medium
     - near-lock starts with the supply up from an operating point (bench/near_lock.sp): ck high, so the
       first charge phase is whole, and vctl at the lock of the corner and temperature
       (bench/lock_vctl.py); records sized in clock periods from the loop's settling (mc 36, drift 30)
     - the CI run's printed wall and CPU time; not met, see DR-13
   * - DR-8 lock-time budget left out slewing and the floor
     - slewing from the top rail at a 0.05 f0 floor
     - medium
     - vco slope bounded at lock; floor at 0.2 f0
     - rows ``vco_slope``, ``vco_floor``, ``lock_time``, ``lock_time_low``
   * - DR-9 ripple arithmetic wrong; S had no budget
     - S not bounded
     - medium
     - S = dlnT/dlnvdd a vco row
     - row ``vco_supply``; locked row ``ripple``
   * - DR-10 pm bench could not give a valid figure
     - no DC path on sum; load removed by an ideal break
     - high
     - bench-only 10 Meg across C2; loop broken at inn; real load; both switch states
     - locked row ``pm``; planted fault ``miller_small`` (Cc a decade small) must fail it
   * - DR-11 supply-current shares didn't add up
     - 112 against 110 uA
     - low
     - 115 uA
     - rows ``oa_idd``, ``vco_idd``, ``fvc_idd``, ``pg_idd``, ``div2_idd``; locked row ``idd``
   * - DR-12 drift shares exceed the 0.5% stretch
     - 1.1 to 1.3% of shares
     - low
     - none: the stretch needs a chopped op-amp and edge-matched drivers, not built
     - stretch row ``drift_stretch`` (printed, gates nothing)
   * - DR-13 CI budget failed in practice
     - 555 core-min, 89 min on 8 cores
     - high
     - kit flip-flop replaced by the project's divider; near-lock start with the supply up; records sized in
       periods; KLU; the step-control failure narrowed to a Newton iterate that goes non-finite at an edge
       and that every retry starts from (OSDI models start from the last iterate); trtol=1 kept, so the loop
       costs about 20 s of one core a microsecond
     - ``.ci/run`` prints wall and CPU time; doc/notes.md "Timestep too small in the whole loop: a NaN that
       every retry starts from"; pending row ``ci_time``
   * - DR-14 the loop removes a sixth of its error a cycle
     - g = (C1/C2)·Vref·\|dlnf/dvctl\| = 0.15 to 0.17 with a slope of 1.9 to 2.1 /V: a mismatch sample
       5.6% off its lock needs 34 cycles to come within 0.05%, and every loop record is sized by it (611
       core-min and 102 min on 8 cores for one sign-off run)
     - high
     - the ring's slope at lock raised to 4.3 / 4.4 / 4.7 /V (fast / slow / typical, bench vco design runs)
       by a smaller degeneration of the V-to-I device and a larger fixed current (doc/notes.md, "The loop
       removed a sixth of its error a cycle")
     - row ``vco_slope`` (3.75 to 6.25 /V); row ``loop_g`` (g from the settling of the start at vctl's top
       rail, bench ``startup_top``, 0.3 to 0.8, printed by ``measure loop``, with its tests: 0.385 at slow in
       a design run); the power-up record's tail is the bias filter's, not the loop's (doc/notes.md, "g from
       the power-up record read the bias, not the loop")
   * - DR-15 the bench's bare supply lead rings at every logic edge
     - 1 nH with the pin's few pF rings near 2.5 GHz with a Q near 30; at trtol=1 the simulator follows it in
       1 to 10 ps steps (7030 of 11890 time points in a 3 us record); no SoC domain looks like that
     - high
     - every loop bench on the SoC domain (bench/fixture.sp: lead 0.5 ohm and 1 nH, 1 nF with 0.1 ohm, 1 ohm of
       grid to the pin) with a 1 fC charge floor (chgtol, trtol 7) and a 0.25 ns step limit. First tried with
       trtol=1 alone: 7 of about 60 loop runs of the sign-off run of commit df2abb4 stopped with "timestep too
       small". Traced: a step that holds a latch's whole flip diverges, the kit's OSDI models limiting no
       Newton step; the charge floor cures a rejected step restarted from the flipped latch, the step limit a
       plain step over an edge that had not begun (doc/notes.md, "Timestep too small on the SoC domain's
       supply: where the NaN comes from"); taken after the long mismatch run's loop records all ran through
       (doc/notes.md, "The long mismatch run")
     - every loop bench of the sign-off run; ``make mc-long``; the ripple bench's ``pin_ripple_mv`` (row
       ``ripple_pin``, at least 30 mV)
   * - DR-16 the untrimmed frequency follows the MIM corner
     - C1 moves ±10% at the kit's cap corners: the slow and fast corners lock at 1.82 and 2.22 MHz by
       design, where a UART needs about ±2% in all
     - high
     - not built yet: the charge current a trimmed ratio of Iref, with a trim search bench at each corner
     - pending row ``trim``
   * - DR-17 the 1 MHz mode cannot share the ring's slope window
     - at a 1 MHz lock on the same curve the log slope is at least twice the 2 MHz one: g >= 0.96 at 6 /V,
       above 2 (unstable) at a 10 /V corner; the slow floor sits above the lowest 1 MHz lock
     - high
     - not built yet: in the 1 MHz mode ck is the ring divided by four with half the charge current, so the
       ring locks at 4 MHz in both modes
     - pending row ``fsel_1mhz``
   * - DR-18 the ripple budget was not carried through DR-14
     - 0.55 to 0.73% of the measured 0.83 to 0.96% is not the ring's direct term; entering inside the loop,
       it scales with the slope and with the loop's gain at the ripple's alias: 2.8% at typical and 3.0% at
       fast for 6 /V, over the binding 3% at 10 /V
     - high
     - ripple split measured on the first ring (doc/notes.md, "Ripple split"): the in-loop term is mostly the
       converter's, the supply edge's kick through the op-amp's output left on C1 when S2 opens, and reaches
       the ring through C2's steps. Attempt 1: a 0.6 MHz low-pass (rppd and cap_cmim) at the vco's V-to-I
       gate cut the gate's per-period ripple to 1.70 / 2.75 / 1.73 mV (typical / slow / fast). Attempt 2:
       the op-amp's output held to vss (its mirror on the NMOS side of the folded cascode, an NMOS second
       stage with its Miller capacitor to the vss-referred first stage; circuit/opamp.sp): 0.285 / 1.160 /
       0.319 mV, and the period deviation 0.282 / 0.477 / 0.469% (design runs of bench ripple, 2026-12-24,
       extracted core). Attempt 3: the ring's stage loads split between vss and vdd, so that a supply edge
       moves both switching points alike (circuit/vco.sp; doc/notes.md, "Ripple at slow: the switching points
       of the ring and the pulse generator"): 0.172 / 1.094 / 0.225 mV; with phc's driver on an RC-filtered
       rail as well (S1's NMOS gate level followed the ripple; circuit/pulsegen.sp): 0.173 / 0.704 / 0.222
       mV, period deviation 0.228 / 0.432 / 0.287% (design runs of bench ripple, 2026-12-24, extracted
       core); the lock moved -0.13% at slow (pending near_lock_vctl0)
     - row ``ripple_vctl`` (the vco gate's per-period mean under the ripple, at most 1 mV): met at every
       corner in design runs; locked row ``ripple`` and stretch row ``ripple_stretch`` met at every corner
   * - DR-19 the CI budget did not close on its own shares
     - the loop records over the best factor of 4.5 give 117 core-min, plus blocks and faults about 161,
       over 150; only the settling part of a record shrinks with g, so about 245 core-min; the trim adds
       25 to 45
     - high
     - records sized from g: settling to 0.05%, then a 4-period window; faults on the shortest bench
       (``mirror_wide`` on row ``fvc_mirror``); the budget by bench in this review table ("CI budget by
       bench" below)
     - ``.ci/run``'s printed wall and CPU time
   * - DR-20 the trim's range and search leave the trimmed error at 1 to 2.4%
     - at slow, C1 at 1.1 and -2.9% untrimmed need +13.3%, past ±12%; a code chosen from the charge ratio
       alone leaves the offset, injection, edge, duty, parasitic, leakage and source shares (2.0%, 2.4% at
       slow)
     - medium
     - not built yet: 7 bits over about ±16%, the code chosen from the corner's measured untrimmed frequency
       and charge ratio, then the loop run at that code
     - pending rows ``trim`` and ``fsel_1mhz``
   * - DR-21 the lock-time budget left out the slew from the bottom rail
     - from below lock vctl moves 0.16·(f/f0 - 1) V/us, 0.048 V/us at 1.3 f0: 0.58 V of slew at slow
       takes 12 us, lock about 21 us against a 15 us aim
     - low
     - f(vctl = 0.25 V) at least 1.6 f0; a bottom-rail line in the lock-time budget, aim 20 us from either
       rail
     - row ``vco_fmax`` (1.6 to 2.5); rows ``lock_time_top`` and ``lock_time_low``
   * - DR-22 S2's channel charge sets the lock point, and no row sees it
     - about half of S2's channel stays on C1 at turn-off and S3 empties it: lock at V_C1 = Vref - 5.9 mV,
       +1.5% at typical, +0.9% at slow, +2.1% at fast, 0.3% per 100 mV of supply; the dummy cancels nothing
     - high
     - S2 as the T-switch of DR-23 (S2a 1u/0.25u on C1's side, S2b 2u/0.25u); the sum-side dummy removed, a
       0.8u/0.25u dummy on C1's side on phtb; the step S2 leaves on C1 is +0.14 to +0.35 mV over the corners
       and 1.08 to 1.32 V (0.04 to 0.09%; bench fvc, schematic, 2026-12-24)
     - rows ``fvc_s2_charge`` and ``fvc_s2_charge_vdd`` (bench fvc, 1 mV); row ``supply_sensitivity``
       (bench supply: the locked frequency at 1.08 against 1.32 V at typical, aim under 0.1%)
   * - DR-23 S2 leaks the summing node through every reset at fast and 85 C
     - S2 off with 0.4 V across it for about 180 ns a cycle leaks 14.8 nA at ff and 85 C: -0.7% at 85 C, the
       fast corner's drift curve; row ``fvc_droop`` cannot see the path
     - medium
     - a T-switch with its middle held at vref by S2m (0.3u/0.13u, phtb): 0.0005 nA at fast (bench fvc,
       schematic, 2026-12-24); no single NMOS met both 1 nA at fast and the share at slow (doc/notes.md)
     - row ``fvc_sum_reset`` (bench fvc, 1 nA)
   * - DR-24 locked-frequency figures are read from records that have not settled
     - at slow the loop bench's clock still falls at 31.5 us: lock_error reads 1.87% where the settled clock
       gives 2.37%; lock_us takes its final value from the same window, so row ``lock_time`` cannot fail
       by value
     - high
     - measure fails every locked-frequency figure whose window halves differ by more than 0.05%
     - tests/test_measure.py; lock_us then a true bound (rows ``lock_time_top``, ``lock_time_low``)
   * - DR-25 the op-amp's input pair has no end dummies
     - the pair drawn as one diffusion with the sum input at both ends and nearest the well edge; the kit's
       MOS model takes no stress parameters, so no simulation shows the offset, 0.25% of frequency a mV
     - medium
     - the input pair, the NMOS mirror (now the folding sinks) and the PMOS sources each drawn as finger pairs
       in the order D A B B A A B B A D with end dummies on the common source, each finger pair with its own
       drain strip: Magic extracts the same drain and source areas on both sides (layout/core.py)
     - ``signoff run signoff/core.toml`` (DRC, LVS with the dummies, row ``balance``); the offset itself is
       not simulated (the kit's MOS model takes no stress parameters)
   * - DR-26 the power-up benches do not set the start that they claim
     - bench loop set vctl's .ic with the supply at 0 V; at slow the operating point fell back to a
       transient start with vctl at 0.07 V, and DR-1's case was met by accident
     - medium
     - bench loop is a real power-up (supply ramp, no .ic on vctl) that prints where vctl goes; the two rail
       starts (benches ``startup_top`` and ``startup_low``) begin from an operating point with the supply up
     - rows ``lock_time_top`` and ``lock_time_low``
   * - DR-27 the mismatch spread passes by less than its own sampling error
     - the sigma row's 1.39% against 1.5% from 30 samples (sigma known to +-13%); the charge path's mirrors in
       moderate inversion at 64 and 32 um2 give 0.7 to 1.0% alone
     - high
     - MN0, MN1, MNr at 8u/32u and MP0, MP1, MP5 at 16u/8u, four times the gate area at the same W/L; MNr
       stays MN0's twin (smaller or narrower, it put nd 21 to 49 mV off MN0's Vgs), and a 2 pF Cg1 makes g1
       the regulated cascode's dominant pole, as MNr's larger gate on nd made it ring near 1 MHz; the start-up
       senses nd (MSI, MSU), as MPSU's 60 nA took 16 us to lift Cg1 (doc/notes.md, "The regulated cascode rang
       once MNr was MN0's twin", "Power-up started 16 us late with Cg1 on g1")
     - row ``sigma`` (30 samples in the sign-off run); ``make mc-long``, 100 samples at typical, recorded in
       doc/notes.md with its 95% interval; ``make mismatch-split``, the split by device group
   * - DR-28 a trim steered at the slices' drains moves C1 with the code
     - a slice on cn while on adds its drain to C1: the centre code's step 0.5 to 1.25% against 0.25%
     - high (for the trim, not built)
     - to be built with the trim: every slice and k steered at the cascode's source
     - pending row ``trim``
   * - DR-29 the T-switch's middle dumps S2's channel charge into the vref pin
     - about 1.5 fC a cycle and S2a's leakage at fast through the pin: 3 to 5 nA, a 10 to 15 mV spike each
       cycle into the op-amp's input; 1% of frequency through a 1 Mohm source
     - medium
     - the middle held by a unity-gain buffer of vref (vrb: a PMOS-input five-transistor OTA, 0.8 uA, 0.3 pF
       hold) in place of the pin, so S2's charge no longer flows through the pin; S2's net charge into sum at
       V_C1 = Vref is printed by bench fvc and replaces C1's step as S2's term in the budget (doc/notes.md,
       "S2's channel charge moved off the vref pin")
     - row ``vref_pin`` (bench fvc, at most 1 nA at every corner); bench fvc's ``s2_net_fc``; the datasheet's
       pin table
   * - DR-30 the iref pin leaves an SoC's current source 0.22 V at slow
     - MN0c lifted the pin to 0.71 to 0.86 V; a cascoded PMOS source in the SoC drops into triode at ss,
       1.08 V, -40 C
     - medium
     - MN0c deleted: the pin sits at MN0's Vgs (0.31 to 0.38 V by bench fvc on the schematic); MN1's drain is
       held at the same Vgs by MNr, so the copy stays 1:1; the near-lock table read again
     - row ``iref_pin`` (bench loop: vdd less the pin's voltage, at least 0.5 V at every corner); the
       datasheet's pin table
   * - Own: the core was schematic in the loop
     - drift and ripple are specified on the extracted core; Magic's extraction in the loop cost 2.3 to 2.7
       times the schematic
     - high
     - core drawn by layout/core.py (common-centroid C1/C2 with dummy ring, interdigitated pair and mirrors,
       S2 beside its dummy); every loop bench simulates its extraction with fingers and resistor segments
       merged and the wiring capacitance kept (layout/reduce_pex.py, ``make extract``), with KLU for the
       denser matrix: about the schematic's cost
     - signoff's match of that netlist against the schematic and Magic's capacitance (the ``extracted`` key
       of core); the locked rows on the extracted core in the sign-off run; signoff/core.toml: drc, lvs, row
       ``balance``; planted fault ``c1_strap_missing`` must fail lvs; Magic's netlist against the reduced one
       in the loop, 0.04% apart (doc/notes.md, "Extracted core in the loop")
   * - Own: the iref pin sits at 0.71 to 0.86 V
     - the bench's 100 Meg takes 0.44 to 0.54% of Iref, above the 0.3% share
     - medium
     - first none (a pin near 0.5 V gave 1.3 to 2.3% mirror error then, doc/notes.md, "Charge mirror error");
       since DR-30 the pin sits at one Vgs with MN1's drain regulated to it, and the 100 Meg takes 0.19 to 0.24%
     - locked row ``lock_error``; row ``iref_pin``
   * - Own: mc and drift averaged the settling tail
     - 20 to 30 us of a loop still settling; a first charge phase cut short set the clock 7% off; drift's
       starts 0.1 to 19% off at the other temperatures
     - medium
     - ck-high start; vctl at the lock of the corner and temperature (bench lockv); mc 36 periods, drift 30;
       mc prints window_drift_pct for each sample
     - bench mc (window_drift_pct, every sample of the sign-off run); lockv at slow (every start within
       0.25%); 40-period mc records at typical (doc/notes.md, "Near-lock start: the first charge phase");
       sign-off run of commit c28a955: window_drift_pct 0.048% at most over 30 samples, drift starts within
       0.1%
   * - Own: vco bench too short at ss with bcs passives
     - fewer than 11 edges at 0.70 and 0.85 V
     - medium
     - runs sized from the floor's period
     - doc/crossings.md
   * - Own: a mirror fault had to be planted
     - a charge-branch mirror device of twice the width
     - medium
     - planted as a patch on the schematic converter and the drawn core alike (tests/faults/mirror_wide.patch:
       MP1 at 16 um for 8 um, two more finger pairs in the mirror's rows; the fault's build reruns
       ``make extract``)
     - fault ``mirror_wide``, fails row ``freq``; in a design run of bench model at typical (extracted core,
       2026-12-24) its transistor loop locked at 3.734 MHz and the model's converter gain moved from 1.549 to
       2.913 V/us
   * - Own: the clock gate went untimed in the stock flow
     - the timer infers no gating check on an AND that drives only a port
     - medium
     - a data check with multicycle pairing on the gate's pins in flow/constraint.sdc (doc/notes.md, "The
       clock gate untimed in the stock flow")
     - bench flow (rows ``flow_setup``, ``flow_hold``)
   * - Own: the logic's count against the lock time
     - a ready flag that rises before the clock is locked
     - medium
     - 256 cycles; the logic bench checks on the model at five supply and temperature points that the clock
       is within 2% of final when ready rises
     - bench logic (row ``logic_bench``: failures); fault ``ready_short`` (128 cycles)
   * - Own: the model's agreement with a measured balance point
     - a model with the op-amp offset and the step's balance assumed zero reads about 1.5% off
     - medium
     - the converter's gain, offset and the integrator's step offset measured at each corner by bench model
     - row ``model`` (error_pct, an absolute value: DR-4)
   * - Own: ripple at slow stopped
     - ngspice "timestep too small" 1 to 19 us into the ripple in five runs at slow
     - high
     - the ripple deck limits its step to 0.5 ns, four steps on each 2 ns ripple edge (ran through at slow
       once, 0.80%)
     - locked row ``ripple`` at every corner of the sign-off run; doc/notes.md, "Ripple bench at slow
       stopped"
   * - Own: g from the power-up record read the bias, not the loop
     - bench loop at slow printed g = 0.255: after the supply ramp the converter's filtered bias still settles
       (a time constant near 2 us), and the record's tail follows it
     - medium
     - row ``loop_g`` reads the start at vctl's top rail with the supply up (bench ``startup_top``); the fit
       takes the error's envelope from past an overshoot's peak, since the vco's input filter is a second
       pole (doc/notes.md, "g from the power-up record read the bias, not the loop")
     - row ``loop_g``; tests/test_measure.py (``test_loop_gain_after_an_overshoot``,
       ``test_loop_gain_of_a_decaying_ringing``, ``test_records_without_geometric_settling_fail``)
   * - Own: default step control on the SoC domain's supply
     - with the decoupled supply, trtol 2, 3 and the default (with a 0.5 ns limit) stopped with "timestep too
       small" in 2 of 16 to 14 of 23 mismatch samples; bench vco and the model's vco deck stopped once each,
       and the power-up and top-rail starts at slow with a 2 ns step limit
     - high
     - first trtol=1 kept with a 0.5 ns step limit on the power-up, the top-rail start and the model's vco deck
       (doc/notes.md, "Default step control on the SoC domain's supply (mc, new ring)", "Bench vco: 'timestep
       too small' once on the SoC domain's supply"); since DR-15's trace, a 1 fC charge floor with trtol 7 and
       a 0.25 ns step limit in every loop deck
     - every loop bench at every corner of the sign-off run; pending row ``ci_time``
   * - Own: no single NMOS S2 both shares at slow and holds sum at fast
     - 0.6u/0.25u leaks 2.51 nA at fast and shares 41% in 8 ns at slow; 1u/0.13u leaks 0.86 nA but shares
       93.5% within pht (scratch decks and an operating-point scan, schematic, 2026-12-24)
     - medium
     - S2 as a T-switch (S2a 1u/0.25u, S2b 2u/0.25u, the middle held at vref by S2m on phtb) with a 0.8u/0.25u
       dummy on C1's side (doc/notes.md, "S2: no single NMOS shares at slow and keeps sum from leaking at
       fast")
     - rows ``fvc_share``, ``fvc_sum_reset``, ``fvc_s2_charge`` and ``fvc_s2_charge_vdd`` (bench fvc)
   * - Own: records longer than their settling
     - in the sign-off run of commit df2abb4, mc's samples settled after 9 to 12 of 18 periods and startup_top
       after 10.8 to 11.8 of 24 us, 111 of its 270 core-minutes
     - medium
     - bench mc 16 periods and startup_top 16 us, checked on that run's own records (doc/notes.md, "Records
       longer than their settling")
     - the measurement code's settling test on every record of the sign-off run; pending row ``ci_time``
   * - Own: the mismatch spread rose with the redrawn core
     - sigma/mean 0.84% in the sign-off run of commit df2abb4 (25 samples), 1.19% in that of commit 8f78fc4 (30
       samples, 1.962 to 2.058 MHz), 1.39% in that of commit aa1fcf4 (30 samples, 1.953 to 2.055 MHz), against
       1.5%
     - medium
     - split in part, not yet mended: the op-amp's offset under mismatch has a sigma of 2.28 mV (-6.15 to
       +6.42 mV; 30 samples of bench opamp at typical, `signoff sim ... opamp --samples 30`, schematic,
       2026-12-24), 0.57% of the frequency at 0.25% a mV, against the plan's 1.5 mV (0.4%) in the
       architecture, Budgets; the rest, about 1.0% in RSS, is mostly the charge branch's PMOS and NMOS
       mirrors in moderate inversion (an estimate from their areas, not a run). Larger, strongly inverted
       folding sinks and PMOS sources in the op-amp are the fix; they redraw the core, and are not made yet
     - row ``sigma`` (met)
   * - Own: the loop's sensitivity to the shared supply after the converter's repair
     - the locked frequency moved 0.325% from 1.08 to 1.32 V at typical (bench supply, extracted core with the
       T-switch S2, 2026-12-24), against 0.1%: the reference copy's node nd followed the supply through MN1c
       (+0.10%), phc's edge coupled into cn (+0.10%), S1's drop at the ramp's top left on cn (about +0.07%)
     - medium
     - MN1c as a regulated cascode (MNr with a cascoded PMOS copy as its load), S1's NMOS half 0.6u (the
       widest that row fvc_droop allows at fast), cn's column drawn away from phc's (doc/notes.md, "The loop's
       sensitivity to the shared supply split and mended"): 0.0876% (bench supply at typical, design
       run of 2026-12-24, extracted core, with the ring's split loads and phc's filtered rail)
     - row ``supply_sensitivity`` (bench supply, at most 0.1%)
   * - Own: the ripple bench's quiet window at slow did not settle on the changed design
     - the window's halves differed by 0.0618% (at most 0.05%), so bench ripple printed no figures at slow:
       the near-lock table was 0.40 mV off the new lock at slow and -40 C, a start 0.2% off
     - medium
     - bench lockv at the three corners and the table of bench/near_lock.sp read again (doc/notes.md, "Lock
       vctl table read again")
     - bench ripple at slow in the sign-off run (rows ``ripple``, ``ripple_stretch``, ``ripple_pin``,
       ``ripple_vctl``)
   * - Own: the mirror fault's patch no longer applied to the redrawn PMOS mirror row
     - tests/faults/mirror_wide.patch was written for the row without MP5, and ``git apply --check`` refused
       it after the regulated cascode's copy was drawn into that row
     - medium
     - the patch written again for the row with MP5 (the well, its vdd column and the NMOS block beside it
       moved 9 um further right); the faulted core builds and extracts (`make extract` on a copy)
     - signoff's faults check (fault ``mirror_wide``, row ``fvc_mirror``) in the sign-off run
   * - Own: a power-up from 0 V stayed at zero current
     - bench loop gave no clock in 24 us at typical and slow in the sign-off run of commit 4569af6 (and on the
       schematic at typical): the regulated cascode's loop (MN1c, the PMOS mirror, MP5, MNr) holds with no
       current at all
     - high
     - a start-up device MPSU (0.3u/4u PMOS from MPB's branch into g1, which Iref sets alone), drawn beside
       the cascodes (doc/notes.md, "Power-up stayed at zero current"); since DR-27's Cg1, a start-up that
       senses nd (MPSU pulls x up, MSI holds it low once nd stands at its Vgs, MSU lifts g1 meanwhile)
     - bench loop (a real power-up) at every corner: rows ``lock_time``, ``freq``, ``lock_error``, ``idd``
   * - Own: the power-up tail was the gate-line filters
     - after power-up the clock closed its last error by 0.77 a period (tau about 1.9 us) at every corner, so
       the power-up record needed 24 us; the larger mirror gates (DR-27) add to the lines' capacitance
     - low
     - a timer (CT from MPB's branch) holds transmission gates across RF0 and RF1 for about 3 us after Iref
       arrives, then leaves the filters as before (doc/notes.md, "The power-up tail")
     - bench loop (rows ``lock_time``, ``freq``, ``lock_error``) on a 16 us record at every corner
   * - Own: a slow vref source moves the frequency
     - vref couples to phc, sum, iref; bench loop through 1 Mohm: 2.82 MHz
     - medium
     - datasheet: a source of at most 10 kohm
     - design run in doc/notes.md, "The vref pin's source impedance"
   * - Own: the near-lock start told the corners apart by the supply
     - a run at a supply crossing (slow at 1.32 V) started from another corner's lock and failed its settled
       window
     - medium
     - bench/near_lock.sp keys its start on the process that the kit's corner section sets
       (sg13g2_lv_nmos_toxo), and the temperature with it
     - ``make crossings``: the loop and model benches at the two supply crossings (doc/crossings.md)
   * - Own: the loop's supply sensitivity rose to 0.15% with the matched branch
     - bench supply on the extracted core read 0.152% and, with MN2 as MN0's twin, 0.146%, against 0.1%; the
       SoC domain's supply adds about 0.02% (commit aa1fcf4's core: 0.092% on the bare lead, 0.114% on the
       domain), the converter the rest: S2's channel charge follows pht's high level, vdd, and with the
       middle on its own buffer none of it comes back through the op-amp's vref input
     - high
     - the C1-side dummy enlarged (0.8u/0.25u to 0.95u/0.3u), so that the charge it releases onto C1 before
       each share follows vdd as S2's does; sized between row ``fvc_s2_charge_vdd`` (its step on C1 at 1.32 V)
       and row ``supply_sensitivity`` (doc/notes.md, "The loop's supply sensitivity rose to 0.15%")
     - rows ``supply_sensitivity``, ``fvc_s2_charge``, ``fvc_s2_charge_vdd``

CI budget by bench
------------------

Each bench of signoff/rhotick.toml that ``signoff run`` simulates, and the faults: its runs, its record, its
measured cost in core-seconds a microsecond of record, and its core-minutes. The measured cells are of the
sign-off run of commit 8f78fc4 (`.ci/run` on a clean clone, 2026-12-24, the redrawn core in the loop, the bare
supply lead; eight runs at once on 8 cores): each run folder's wall time, one core a run. That run printed
47.0 minutes and 321.6 core-minutes against the plan's 30 and 150 (pending row ci_time); its benches' runs took
309 core-minutes. A record "from g" is the loop's settling to 0.05% from the largest start of the bench, then a
4-period window (DR-19), checked against the records of the sign-off runs (doc/notes.md, "Records longer than
their settling"). The sign-off run of commit aa1fcf4 (`.ci/run` on a clean clone, 2026-12-24,
with the regulated cascode, the split ring loads, phc's filtered rail and bench ripple's 6 us of quiet; SIGNOFF
PASS) printed 37.3 minutes and 253.2 core-minutes; its run folders' wall times add up to 247 core-minutes: mc
92.8, drift 33.9, ripple 22.5, loop 20.9, startup_low 19.0, model 16.8, startup_top 13.9, fvc 10.1, vco 6.5,
pulsegen 5.6, supply 4.4 (the cells below are still those of commit 8f78fc4). The sign-off run of commit
70868dc (`.ci/run` on a clean clone, 2026-12-25, every loop bench on the SoC domain's supply with a 16 us
power-up record) printed 95.7 minutes and 338.1 core-minutes, but it shared the 8 cores with the 152 loop
records of ``make mc-long``, so neither figure is a quiet run's; the table's cells were not measured again.

.. list-table::
   :header-rows: 1
   :widths: 18 22 36 12 12

   * - bench
     - runs
     - record
     - measured core-s per us
     - core-min
   * - loop
     - 3 (one a corner)
     - supply ramp to lock, from g, then a 4-period window: 24 us
     - 23.3
     - 27.9
   * - startup_top
     - 3
     - from vctl's top rail with the supply up, to lock, then a 4-period window: 16 us
     - 23.3
     - 18.6
   * - startup_low
     - 3
     - from vctl = 0 with the supply up, to lock, then a 4-period window: 15 us
     - 32.0
     - 24.0
   * - mc
     - 30 (mismatch samples at typical)
     - near lock, from g (the largest mismatch start), then a 4-period window: 16 periods, 8 us
     - 27.3
     - 109.3
   * - drift
     - 15 (five temperatures at each corner)
     - near lock, from g, then a 4-period window: 12 periods, 5.4 to 6.6 us
     - 28.2
     - 42.3
   * - supply
     - 2 (1.08 and 1.32 V at typical)
     - near lock, 12 periods, 6 us
     - 26.5
     - 5.3
   * - ripple
     - 3
     - near lock, 5 us quiet (a 4-period reference), then 12.5 us of ripple
     - 30.7 (0.5 ns step)
     - 26.9
   * - model
     - 3
     - block runs for the model's parameters; the transistor loop near lock, 7 us
     - \- (blocks and loop together)
     - 22.6
   * - vco
     - 3
     - eleven short transients (range, lock, slope, supply)
     - \- (178 s a corner)
     - 8.9
   * - fvc
     - 5 (three corners, 1.08 and 1.32 V at typical)
     - one transient of four converter copies, 7.6 us
     - \- (163 s a run)
     - 13.6
   * - pulsegen
     - 3
     - phase timing at 2 and 5 MHz
     - \- (148 s a corner)
     - 7.4
   * - div2, opamp, pm
     - 3 each
     - short block runs
     - \-
     - 1.2
   * - logic, flow
     - 1 each (no corners)
     - the model in Icarus; the stock flow
     - \-
     - 0.9
   * - faults (``miller_small`` on row ``pm``, ``mirror_wide`` on row ``fvc_mirror``, ``ready_short`` on row ``logic_bench``)
     - 1 each
     - the bench of the row that each fault must fail
     - \-
     - 337 s of wall time on 8 cores
   * - trim (not built yet)
     - 3
     - the trim search at each corner; budgeted at about 30 core-min (DR-19)
     - \-
     - \-
