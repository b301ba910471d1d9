# Block benches at the crossings of the specification's ranges

The specification asks that, before the corners count as closed, each block's shortest bench runs once,
outside CI, at the crossings that its ranges allow, beyond the three locked corners. This page records that
run: every block bench (vco, div2, pulsegen, fvc, opamp, pm) at four crossings.

**What ran.** `make crossings` on 2026-12-23 (started 16:21 UTC; wall time 1116 s, three runs at a time,
one ngspice thread each), ngspice 45. It ran on a clean export of commit 01137e7 (`git archive`), with
this target and `bench/crossings.toml` added, so every figure is of that commit's circuits and benches.
Every figure below is from the schematic netlists (all blocks as transistors, kit devices with junction
areas, estimated `cparasitic` wire loads), not from a layout. Each run has its own folder,
`build/crossings/CROSSING/BENCH`, with its printout in `CROSSING/BENCH.log` (build output, not kept in the
repository). 23 of the 24 runs gave their figures. Bench vco at ss_bcs stopped (below).

| crossing | process | vdd | temp | passives (res, cap, hbt) | cmim_scale | command (per BENCH) |
|---|---|---|---|---|---|---|
| ss_1v32_m40: slow and cold at the high supply | ss | 1.32 V | -40 C | wcs | 1.1 | `signoff sim signoff/rhotick.toml BENCH --corner slow --at vdd=1.32` |
| ff_1v08_85: fast and hot at the low supply | ff | 1.08 V | 85 C | bcs | 0.9 | `signoff sim signoff/rhotick.toml BENCH --corner fast --at vdd=1.08` |
| ss_bcs: ss transistors, best-case passives | ss | 1.08 V | -40 C | bcs | 0.9 | `signoff sim bench/crossings.toml BENCH --corner ss_bcs` |
| ff_wcs: ff transistors, worst-case passives | ff | 1.32 V | 85 C | wcs | 1.1 | `signoff sim bench/crossings.toml BENCH --corner ff_wcs` |

Each command also takes `--out build/crossings/CROSSING/BENCH`. The first two crossings are the locked slow
and fast corners with only the supply moved (`--at vdd=`), so `signoff sim` also judged them against the
rows of `signoff/rhotick.toml`: every row it judged there was met. The kit's resistor and capacitor corners
are model sections that `--at` can't set, so the passive crossings are corners of their own in
`bench/crossings.toml`, which holds no row: their figures are read against the rows of
`signoff/rhotick.toml` in the tables below. `cmim_scale` is the bench-side factor of the cap corner
(0.9 bcs, 1.1 wcs); the vco bench takes its lock frequency f0 = 4 MHz / cmim_scale from it.

With `--corner`, `signoff sim` judges every row at the corner it is given, so at ss_1v32_m40 and ff_1v08_85
both pg_match (1 ns) and pg_match_slow (2 ns) were judged. The tables hold each figure against the budget of
its process: 2 ns at the ss crossings, 1 ns at the ff ones.

Marks: met; **MISS** (a row not met); **stopped** (the bench gave no figure). No row was missed. One run
stopped.

## vco (bench vco)

| row | limit | ss_1v32_m40 | ff_1v08_85 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| vco_fmax: f(0.25 V)/f0 | 1.3 to 2.5 | 1.641 met | 2.027 met | **stopped** | 1.895 met |
| vco_floor: f(vdd - 0.2 V)/f0 | 0.2 to 0.6 | 0.358 met | 0.508 met | **stopped** | 0.455 met |
| vco_slope: \|dlnf/dvctl\| at lock | 1 to 2.5 /V | 1.868 met | 2.437 met | **stopped** | 1.675 met |
| vco_supply: dlnT/dlnvdd at lock | at most 3 | 0.118 met | 0.579 met | **stopped** | 0.653 met |
| vco_idd | at most 25 uA | 13.39 met | 15.66 met | **stopped** | 19.20 met |
| vctl at lock (no row) | | 0.632 V | 0.664 V | - | 0.775 V |

Ring frequency against vctl (MHz), from the same runs:

| vctl | 0.25 V | 0.40 V | 0.55 V | 0.70 V | 0.85 V | vdd - 0.2 V |
|---|---|---|---|---|---|---|
| ss_1v32_m40 (f0 3.64 MHz) | 5.968 | 5.205 | 4.230 | 3.203 | 2.170 | 1.303 |
| ff_1v08_85 (f0 4.44 MHz) | 9.009 | 7.412 | 5.750 | 4.101 | 2.540 | 2.260 |
| ss_bcs (f0 4.44 MHz) | 6.128 | 5.039 | 3.584 | no figure | no figure | 1.713 |
| ff_wcs (f0 3.64 MHz) | 6.892 | 5.992 | 5.059 | 4.124 | 3.205 | 1.655 |

**Bench mended after this run.** bench/vco.sp now runs 0.25 V first, then vdd - 0.2 V (the floor, the
slowest the ring runs), then 0.40 to 0.85 V, each run sized for 11 floor periods x 1.1. The trial of that
change on a scratch copy (below) read every vco row met at ss_bcs; `make crossings` has not been run again
with it.

**ss_bcs stopped:** "error: ring stopped or too slow at one or more vctl points". The ring did not stop:
its first edges at 0.70 and 0.85 V were found, but fewer than 11 rising edges fell inside the run. The
bench sizes the run at each of 0.40 to 0.85 V for 11 periods of 1.6 times the previous point's period.
Here the frequency falls from 3.58 MHz at 0.55 V to 2.04 MHz at 0.70 V (a factor of 1.76; 0.70 V read in
the trial below), and the ring reaches its floor between 0.70 and 0.85 V. The 0.85 V run, sized from the
period at 0.55 V because the 0.70 V run gave none, was too short as well.

The steep curve comes from the circuit's bias. bcs rppd (234 ohm/sq, against 286 at the slow corner)
lowers vx = ib·Rx while the ss, -40 C threshold of device B stays high, so I_B = (vx - Vgs_B)/Rb shrinks.
An operating-point study of the vco alone (a deck outside the project, ib = 1.6 uA, vctl = 0.25 V,
schematic, 2026-12-23) read vx = 0.381 V and 0.074 V on Rb at ss_bcs (I_B about 0.47 uA), against
0.463 V and 0.135 V at slow (about 0.70 uA). The ring's top current I0' + I_B + I_floor falls with I_B,
and the lock point moves down to 0.455 V (0.599 V at slow). The remainder I0' + I_B - I_A also reaches
zero at a lower vctl, which leaves only the floor. The curve is then steeper than the bench's run-length
rule allows. This is a limit of the bench, not of the block.

**Trial, outside `make crossings`:** a second clean export of commit 01137e7 with one change to
`bench/vco.sp`. The runs go in the order 0.25 V, vdd - 0.2 V (the floor, the lowest frequency the ring
runs at), then 0.40 to 0.85 V, each of those sized for 11 periods at 1.1 times the floor's period.
`signoff sim bench/crossings.toml vco --corner ss_bcs` on that export (2026-12-23, schematic, 390 s) gave:

| row | limit | ss_bcs, changed bench |
|---|---|---|
| vco_fmax | 1.3 to 2.5 | 1.379 met |
| vco_floor | 0.2 to 0.6 | 0.385 met |
| vco_slope | 1 to 2.5 /V | 2.123 met |
| vco_supply | at most 3 | 0.713 met |
| vco_idd | at most 25 uA | 11.21 met |
| vctl at lock (no row) | | 0.455 V |

Its ring frequencies at 0.25 to 0.55 V and at vdd - 0.2 V match those of the stopped run above; it read
2.039 MHz at 0.70 V and 1.713 MHz at 0.85 V (on the floor). On the same export the changed bench gave the
README's figures at typical, slow and fast (`signoff sim signoff/rhotick.toml vco --corner C`): typical
1.850, 0.371, 2.146 /V, 0.412, 14.34 uA; slow 1.576, 0.462, 1.887 /V, 0.774, 11.55 uA; fast 1.709, 0.319,
1.961 /V, 0.685, 19.23 uA (fmax, floor, slope, supply, idd). Each run took 388 to 459 s, against 206 to
362 s for the unchanged bench at the crossings. The change lengthens the simulated time of a typical vco
run from about 71 us to about 90 us. `bench/vco.sp` in the project is not changed: `make crossings` still
stops at ss_bcs until it is.

## div2 (bench div2)

| row | limit | ss_1v32_m40 | ff_1v08_85 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| div2_duty: duty of ck | 49.9 to 50.1 % | 49.991 met | 49.994 met | 49.987 met | 49.995 met |
| div2_idd | at most 5 uA | 0.606 met | 0.524 met | 0.444 met | 0.752 met |
| duty of clk (no row) | | 49.991 % | 49.994 % | 49.988 % | 49.995 % |

## pulsegen (bench pulsegen)

| row | limit | ss_1v32_m40 | ff_1v08_85 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| pg_match / pg_match_slow: phc edges alike | 2 ns at ss, 1 ns at ff | 0.017 ns met | 0.014 ns met | 0.014 ns met | 0.009 ns met |
| pg_gap: smallest non-overlap | at least 3 ns | 7.21 ns met | 5.63 ns met | 5.91 ns met | 7.49 ns met |
| pg_reset: phr at 5 MHz | at least 20 ns | 26.30 ns met | 44.66 ns met | 43.01 ns met | 24.36 ns met |
| pg_idd | at most 10 uA | 3.12 met | 3.06 met | 2.64 met | 4.10 met |
| d, ck to phc (no row) | | 12.18 ns | 9.40 ns | 10.07 ns | 12.38 ns |
| pht width (no row) | | 46.7 ns | 34.2 ns | 34.7 ns | 47.9 ns |

pg_reset is lowest where the timing capacitors are large (wcs) and the supply high: every delay is
C·(vdd - Vinv)/ib, and at 5 MHz phr gets what d, the two gaps and pht leave of the 100 ns high half. 24.4 ns
at ff_wcs is the lowest reset width of the three corners and the four crossings (32.9 ns at the locked slow
corner).

## fvc (bench fvc)

| row | limit | ss_1v32_m40 | ff_1v08_85 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| fvc_mirror: charge current, V_C1 0 to 0.6 V | at most 0.5 % | 0.045 % met | 0.186 % met | 0.222 % met | 0.131 % met |
| fvc_share: within pht | at least 95 % | 99.99 % met | 99.80 % met | 99.87 % met | 99.98 % met |
| fvc_inject: net step on C1 | at most 1 mV | 0.41 mV met | 0.73 mV met | 0.68 mV met | 0.55 mV met |
| fvc_droop: C1 over a cycle | at most 0.1 % | 0.00003 % met | 0.072 % met | 0.00003 % met | 0.059 % met |
| fvc_idd: Iref included | at most 15 uA | 11.15 met | 11.19 met | 11.12 met | 11.21 met |
| C1 with its node (no row) | | 1.102 pF | 0.901 pF | 0.904 pF | 1.101 pF |
| S1's step on C1 (no row) | | 0.70 mV | 0.88 mV | 0.96 mV | 0.70 mV |

## opamp (bench opamp)

| row | limit | ss_1v32_m40 | ff_1v08_85 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| oa_gain | at least 70 dB | 81.2 dB met | 77.2 dB met | 78.2 dB met | 79.6 dB met |
| oa_gbw | at least 15 MHz | 25.8 MHz met | 19.9 MHz met | 25.5 MHz met | 18.5 MHz met |
| oa_offset: systematic, absolute | at most 1 mV | 0.119 mV met | 0.218 mV met | 0.157 mV met | 0.187 mV met |
| oa_idd | at most 60 uA | 44.6 met | 47.1 met | 43.5 met | 47.9 met |
| output range within 1 mV of input error (no row) | | 0.000 to 1.295 V | 0.002 to 1.044 V | 0.000 to 1.047 V | 0.002 to 1.291 V |

## pm (bench pm)

| row | limit | ss_1v32_m40 | ff_1v08_85 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| pm: the worse of S2 closed and open | at least 55 deg | 85.3 deg met | 75.0 deg met | 78.6 deg met | 81.8 deg met |
| S2 closed: margin, crossing (no row) | | 85.3 deg, 19.5 MHz | 75.0 deg, 15.5 MHz | 78.6 deg, 19.5 MHz | 81.8 deg, 14.5 MHz |
| S2 open: margin, crossing (no row) | | 97.7 deg, 28.4 MHz | 81.0 deg, 20.7 MHz | 85.3 deg, 26.6 MHz | 92.4 deg, 19.7 MHz |

## Thin margins

No row is missed. The figures nearest their limits:
- vco_slope 2.437 /V at ff_1v08_85 (limit 2.5): the slope is about 1/(Ra·I_ring), and at the low supply
  the ring runs at f0 on less current (vco_idd 15.7 uA, against 19.1 uA at the fast corner's 1.32 V).
- vco_fmax 1.379 at ss_bcs (limit 1.3, changed bench only): I_B is small there (above).
- pg_reset 24.4 ns at ff_wcs (limit 20 ns), taken at a fixed 5 MHz, which is 2.75 times that crossing's
  lock frequency of 1.82 MHz.

## Loop and model at the supply crossings

**What ran.** `make crossings XBENCHES= XJOBS=4` on commit 6568941 (2026-12-25, started 10:10 UTC, wall
time 495 s): the loop and model benches at the two supply crossings only (XBENCHES empty, so no block bench
ran again), on the extracted core of that commit, every loop record on the SoC domain's supply. The near-lock
start of bench model (bench/near_lock.sp) is now keyed on the corner's process, so slow at 1.32 V starts
from the slow corner's lock; before, it started from the fast corner's and failed its settled window (the
plan's design review, own runs after DR-30).

| crossing | bench | figures |
|---|---|---|
| ss_1v32_m40 | loop | freq 1.8184 MHz, lock_error 0.0096%, lock_us 6.69, window drift 0.014%, idd 76.4 uA, iref pin 0.396 V (0.924 V under vdd) |
| ss_1v32_m40 | model | error_pct 0.100% (row model met) |
| ff_1v08_85 | loop | freq 2.1919 MHz, lock_error 1.364%, lock_us 7.09, window drift 0.0099%, idd 81.7 uA, iref pin 0.326 V (0.754 V under vdd) |
| ff_1v08_85 | model | error_pct 0.076% (row model met) |

Both loop runs exited 1 only because `--corner` makes signoff judge row freq (2.00 MHz within 3%, which the
specification sets at the typical corner alone) at slow and fast, where the MIM corner puts the lock at 1.82
and 2.22 MHz by design; every other row that signoff judged there (lock_error, lock_time, idd, iref_pin,
model) was met. The block benches were not run again at the crossings: the table above them is of commit
01137e7, and fvc has changed since (its crossing runs are not recorded for this converter).

## Not run here

The mc, drift and ripple benches were not run at the crossings; the loop and model benches ran at the two
supply crossings only (above). The specification asks only for each block's shortest bench.
