# Review table

Each finding of "rhotick: design review of the plan" (DR-1 to DR-13) and of this project's own runs, with
its failing case, its severity, the fix (or the reason for none) and the row, test or run that answers it.
Rows are those of `signoff/rhotick.toml` and `signoff/core.toml`; a row still unmet or a part not built
stands in `signoff/pending`. Figures are in the README's results table with the run and netlist that made
them. Severity: high (the loop fails or a binding row is missed), medium (a budget or a check is wrong),
low (bookkeeping).

| finding | failing case | severity | fix | answered by |
|---|---|---|---|---|
| DR-1 ring can stop, loop never restarts | integrator starts high, starving current zero, no pht | high | vco floor current independent of vctl (f >= 0.2 f0 at vdd - 0.2 V) | row `vco_floor`; row `lock_time_top` (bench startup_top: the supply up from the operating point, vctl at its top rail, the ring at its floor); row `lock_time` (bench loop, a power-up from zero, which prints where vctl goes) |
| DR-2 pulses don't fit at the fastest clock; lost reset locks at full speed | phr swallowed at 1.6 f0 | high | phc = ck low delayed alike on both edges; phr from pht's end until ck falls; vco capped at 2.5 f0 | rows `vco_fmax`, `pg_reset`, `pg_gap`; row `lock_time_low` (bench startup_low: the supply up from the operating point, vctl = 0, the ring at its maximum) |
| DR-3 supply ripple through the Iref pin | 30 mV edges push 30 fC through every copy | high | Iref into an NMOS diode near vss; PMOS gate lines low-passed to vdd | locked row `ripple` (bench ripple, extracted core) |
| DR-4 error figures that pass by their sign; pm that passes by wrapping | signed lock_error passes a slow loop | medium | absolute error figures; pm unwraps and fails without a crossing; measurement fails on too few edges | tests/test_measure.py (`test_error_is_absolute_for_a_slow_clock`, `test_worst_deviation_in_both_orders`, `test_bad_records_fail`, `test_settling_never_reached_fails`); bench pm; bench model prints error_pct = 100 abs(f_model/f_transistors - 1) |
| DR-5 transfer switch without gate drive at slow | short-channel S2 shares 20% of C1's charge | high | S2 long channel (L = 1 um) with a half-size dummy | row `fvc_share` (bench fvc) |
| DR-6 frequency-error budget left terms out | C1-node parasitics, duty, leakage, slow phc edges: 3.4 to 4% | high | C1 sized with its node's extracted parasitics to 1 pF; phc edges matched; div2 makes the half period | rows `pg_match`, `pg_match_slow`, `div2_duty`, locked rows `freq`, `lock_error`; row `balance` of signoff/core.toml (extracted core alone) |
| DR-7 CI time did not fit | drift, mc and ripple from power-up | medium | near-lock starts with the supply up from an operating point (bench/near_lock.sp): ck high, so the first charge phase is whole, and vctl at the lock of the corner and temperature (bench/lock_vctl.py); records sized in clock periods from the loop's settling (mc 36, drift 30) | the CI run's printed wall and CPU time; not met, see DR-13 |
| DR-8 lock-time budget left out slewing and the floor | slewing from the top rail at a 0.05 f0 floor | medium | vco slope bounded at lock; floor at 0.2 f0 | rows `vco_slope`, `vco_floor`, `lock_time`, `lock_time_top`, `lock_time_low` |
| DR-9 ripple arithmetic wrong; S had no budget | S not bounded | medium | S = dlnT/dlnvdd a vco row | row `vco_supply`; locked row `ripple` |
| DR-10 pm bench could not give a valid figure | no DC path on sum; load removed by an ideal break | high | bench-only 10 Meg across C2; loop broken at inn; real load; both switch states | locked row `pm`; planted fault `miller_small` (Cc a decade small) must fail it |
| DR-11 supply-current shares didn't add up | 112 against 110 uA | low | 115 uA | rows `oa_idd`, `vco_idd`, `fvc_idd`, `pg_idd`, `div2_idd`; locked row `idd` |
| DR-12 drift shares exceed the 0.5% stretch | 1.1 to 1.3% of shares | low | none: the stretch needs a chopped op-amp and edge-matched drivers, not built | stretch row `drift_stretch` (printed, gates nothing) |
| DR-13 CI budget failed in practice | 555 core-min, 89 min on 8 cores | high | kit flip-flop replaced by the project's divider; near-lock start with the supply up; records sized in periods; KLU; the step-control failure narrowed to a Newton iterate that goes non-finite at an edge and that every retry starts from (OSDI models start from the last iterate); trtol=1 kept, so the loop costs about 20 s of one core a microsecond | `.ci/run` prints wall and CPU time; doc/notes.md "Timestep too small in the whole loop: a NaN that every retry starts from"; pending row `ci_time` |
| Own: the core was schematic in the loop | drift and ripple are specified on the extracted core; Magic's extraction in the loop cost 2.3 to 2.7 times the schematic | high | core drawn by layout/core.py (common-centroid C1/C2 with dummy ring, interdigitated pair and mirrors, S2 beside its dummy); every loop bench simulates its extraction with fingers and resistor segments merged and the wiring capacitance kept (layout/reduce_pex.py, `make extract`), with KLU for the denser matrix: about the schematic's cost | signoff's match of that netlist against the schematic and Magic's capacitance (the `extracted` key of core); the locked rows on the extracted core in the sign-off run; signoff/core.toml: drc, lvs, row `balance`; planted fault `c1_strap_missing` must fail lvs; Magic's netlist against the reduced one in the loop, 0.04% apart (doc/notes.md, "Extracted core in the loop") |
| Own: the iref pin sits at 0.71 to 0.86 V | the bench's 100 Meg takes 0.44 to 0.54% of Iref, above the 0.3% share | medium | none: a pin near 0.5 V gave 1.3 to 2.3% mirror error (doc/notes.md, "Charge mirror error"); the loss stays inside lock_error's 3% | locked row `lock_error` |
| Own: mc and drift averaged the settling tail | 20 to 30 us of a loop still settling; a first charge phase cut short set the clock 7% off; drift's starts 0.1 to 19% off at the other temperatures | medium | ck-high start; vctl at the lock of the corner and temperature (bench lockv); mc 36 periods, drift 30; mc prints window_drift_pct for each sample | bench mc (window_drift_pct, every sample of the sign-off run); lockv at slow (every start within 0.25%); 40-period mc records at typical (doc/notes.md, "Near-lock start: the first charge phase"); sign-off run of commit c28a955: window_drift_pct 0.048% at most over 30 samples, drift starts within 0.1% |
| Own: vco bench too short at ss with bcs passives | fewer than 11 edges at 0.70 and 0.85 V | medium | runs sized from the floor's period | doc/crossings.md |
| Own: a mirror fault had to be planted | a charge-branch mirror device of twice the width | medium | planted as a patch on the schematic converter and the drawn core alike (tests/faults/mirror_wide.patch: MP1 at 16 um for 8 um, two more finger pairs in the mirror's rows; the fault's build reruns `make extract`) | fault `mirror_wide`, fails row `freq`; in a design run of bench model at typical (extracted core, 2026-12-24) its transistor loop locked at 3.734 MHz and the model's converter gain moved from 1.549 to 2.913 V/us |
| Own: the clock gate went untimed in the stock flow | the timer infers no gating check on an AND that drives only a port | medium | a data check with multicycle pairing on the gate's pins in flow/constraint.sdc (doc/notes.md, "The clock gate untimed in the stock flow") | bench flow (rows `flow_setup`, `flow_hold`) |
| Own: the logic's count against the lock time | a ready flag that rises before the clock is locked | medium | 256 cycles; the logic bench checks on the model at five supply and temperature points that the clock is within 2% of final when ready rises | bench logic (row `logic_bench`: failures); fault `ready_short` (128 cycles) |
| Own: the model's agreement with a measured balance point | a model with the op-amp offset and the step's balance assumed zero reads about 1.5% off | medium | the converter's gain, offset and the integrator's step offset measured at each corner by bench model | row `model` (error_pct, an absolute value: DR-4) |
| Own: ripple at slow stopped | ngspice "timestep too small" 1 to 19 us into the ripple in five runs at slow | high | the ripple deck limits its step to 0.5 ns, four steps on each 2 ns ripple edge (ran through at slow once, 0.80%) | locked row `ripple` at every corner of the sign-off run; doc/notes.md, "Ripple bench at slow stopped" |
