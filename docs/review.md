# Review table

Each finding of the plan's design review ("rhotick: design review of the plan", DR-1 to DR-12) with the
design choice that answers it and the row, test or run that shows it. Rows are those of
`signoff/rhotick.toml` (the locked rows and the project's own); a row still unmet or not built stands in
`signoff/pending`, and the figures quoted are in the README's results table with the run that made them.

| finding | design choice | shown by | state |
|---|---|---|---|
| DR-1 the ring can stop and the loop never restarts | vco: a floor current independent of vctl runs beside the V-to-I device, so the ring never stops | row `vco_floor` (bench vco, f at vctl = vdd - 0.2 V over the lock frequency, 0.2 to 0.6); locked row `lock_time` (bench loop: every power-up starts with vctl at its top rail, vdd - 0.2 V or above) | vco_floor 0.371 / 0.462 / 0.319 (typical / slow / fast, bench vco); bench loop starts every power-up with vctl at its top rail and locks in 9.6 / 11.5 / 9.3 us |
| DR-2 the pulses don't fit at the fastest clock; a lost reset locks at full speed | pulsegen: phc = ck low delayed alike on both edges, pht about 40 ns, phr from pht's end until ck falls; vco capped at 2.5 f0 | rows `vco_fmax` (f at vctl = 0.25 V over the lock frequency, 1.3 to 2.5), `pg_reset` (reset at 5 MHz, at least 20 ns), `pg_gap` (gaps at least 3 ns) | vco_fmax 1.850 / 1.576 / 1.709 (bench vco); pg_reset 35.3 / 32.9 / 36.1 ns, pg_gap 6.44 / 6.72 / 6.57 ns (bench pulsegen) |
| DR-3 supply ripple reaches every mirror copy through the Iref pin | fvc: Iref enters an NMOS diode near vss; the internal PMOS diode's gate line is low-passed to vdd (rppd, cap_cmim) | locked row `ripple` (bench ripple, 30 mVpp 3.3 MHz square on the supply) | ripple 0.81% typical, 0.63% fast on the schematic (sign-off run of commit cb29adc); slow stopped with timestep too small, pending; the row asks for the extracted core, which is pending (layout) |
| DR-4 error figures that pass by their sign; a phase margin that passes by wrapping | measure/ prints lock_error_pct as an absolute value and fails on too few edges, a broken time axis or a garbled record; bench pm unwraps the phase (cph) and prints an error with no unity-gain crossing | tests/test_measure.py: `test_error_is_absolute_for_a_slow_clock`, `test_worst_deviation_in_both_orders`, `test_bad_records_fail`, `test_settling_never_reached_fails`; bench pm | tests pass in CI |
| DR-5 the transfer switch has no gate drive at slow | fvc: S2 an NMOS of long channel (L = 1 um) with a half-size dummy | row `fvc_share` (at least 95% of C1's charge within pht, every corner) | fvc_share 99.96 / 99.90 / 99.98% (bench fvc) |
| DR-6 the frequency-error budget left terms out | C1 sized so that it and its node's parasitics make 1 pF; phc edges through matched cells; div2 makes the half period | rows `pg_match` (1 ns, typical and fast), `pg_match_slow` (2 ns), `div2_duty` (50% within 0.1%), locked row `lock_error` at every corner | pg_match 0.012 / 0.019 / 0.007 ns (bench pulsegen); div2_duty 49.990% at typical (bench div2); lock_error 0.95 / 0.04 / 1.20% (bench loop); C1 node 1.000 / 1.105 / 0.900 pF against 1.0 / 1.1 / 0.9 (bench fvc); the 100 Meg beside the iref pin takes 0.44 to 0.54% of Iref, above the 0.3% share (docs/notes.md) |
| DR-7 CI time did not fit | mc, drift and ripple start near lock (.ic on vctl and sum, bench/near_lock.sp); mc records 30 us; drift runs its five temperatures one after another (one core, as signoff counts it) | the CI run's time | not met: one microsecond of the whole loop takes 16 to 25 s of one core (the kit flip-flop needs trtol=1, docs/notes.md), so the sign-off run is several times the plan's 110 core-minutes; the sign-off run of commit cb29adc in CI took 94 minutes on 8 cores (within the 120-minute limit, three times the 30-minute aim) |
| DR-8 the lock-time budget left out slewing and the floor | vco slope bounded at lock; floor at 0.2 f0 or more | rows `vco_slope` (1 to 2.5 /V), `vco_floor`, locked row `lock_time` (bench loop, from vctl's top rail) | vco_slope 2.15 / 1.89 / 1.96 /V (bench vco); lock_time 9.6 / 11.5 / 9.3 us (bench loop) |
| DR-9 the ripple arithmetic was wrong; S had no budget | vco: starving mirrors kept out of triode at 1.08 V | row `vco_supply` (S = dlnT/dlnvdd at most 3), locked row `ripple` | vco_supply 0.41 / 0.77 / 0.68 (bench vco); ripple 0.81% typical, 0.63% fast, slow stopped by the simulator (sign-off run of commit cb29adc) |
| DR-10 the pm bench could not give a valid figure | bench pm: DC closed by a bench-only 1 G across C2, loop broken at inn (Tian), the real load (C2, C1 through S2, S2's dummy, the vco gate, wire) kept, S2 open and closed, the worse printed | locked row `pm` | pm 79.6 / 88.4 / 71.3 deg (bench pm); the planted fault miller_small (Cc a decade small) reads -17.7 deg at typical in a scratch run and is a [[fault]] of the sign-off run |
| DR-11 the supply-current shares didn't add up | block budgets 60 + 25 + 15 + 10 + 5 = 115 uA | rows `oa_idd`, `vco_idd`, `fvc_idd`, `pg_idd`, `div2_idd`; locked row `idd` on the whole loop | oa 45.9, vco 14.3, fvc 11.2, pulsegen 3.0, div2 0.5 uA at typical (block benches); the whole IP 70.6 uA (bench loop) |
| DR-12 the drift shares exceed the 0.5% stretch | recorded: the stretch needs each share halved (a chopped op-amp, edge-matched drivers); not built | stretch row `drift_stretch`, printed, gates nothing | open |
