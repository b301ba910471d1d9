# rhotick

rhotick is a 2 MHz frequency-locked RC reference clock for a microcontroller on IHP SG13G2: product IP that
an SoC team places beside its CPU. It runs from the 1.2 V supply that it shares with the CPU's logic
(1.08 to 1.32 V) and holds its frequency from -40 to 85 C by a frequency-locked loop: a switched-capacitor
frequency-to-voltage converter compares the clock's half period with a reference once each cycle, and a
discrete-time integrator steers a current-starved ring. The loop locks where the charge that Iref puts on
C1 in half a period equals C1·Vref:

    f = Iref / (2 · C1 · Vref) = 1.6 uA / (2 · 1 pF · 0.4 V) = 2 MHz

The technique follows "A General Purpose 2MHz 68uW Temperature Compensated Reference Clock Oscillator"
(Charitos, Alimisis, Eleftheriou, Sotiriadis), sections II and III. Its integrator (section III.C) is read
there with a ring that speeds up with its control; here the ring runs faster as its control falls, so the
loop's feedback is negative as drawn (see Polarity below).

## Block diagram

```
 iref (1.6 uA in) ─►┌──────────────────── core ───────────────────────────┐
 vref (0.4 V) ─────►│ fvc: Iref mirrors ─S1─► C1 ─S2─► sum ─┬─ opamp ─┐     │── vctl ─► vco ── ck4 ─► div2 ─┬── clk (2 MHz, 50 %)
                    │                S1b→vss   S3→vss    C2 5p └────────┘     │        (4 MHz ring)          │
                    └─────────── ib_vco, ib_pg (bias currents out) ──────────┘                              │
                          ▲ phc  pht  phr                                                                   │
                          └────────────────────────── pulsegen ◄──────────────────────────── ck ────────────┘
```

| block | file | what it is |
|---|---|---|
| vco | `circuit/vco.sp` | five current-starved stages; an NMOS V-to-I device subtracts I_I(vctl) from I0, a floor current keeps the ring running at every vctl; cap_cmim stage loads track C1's corner |
| div2 | `circuit/div2.sp` | a static transmission-gate toggle flip-flop of the project's own and kit buffers: ck, ckb and the output clk at exactly half the ring's rate and 50% duty |
| pulsegen | `circuit/pulsegen.sp` | phc (ck low, delayed alike on both edges), pht (about 40 ns), phr (until ck falls), with non-overlap gaps; delays from capacitors discharged by an Iref copy |
| fvc | `circuit/fvc.sp` | Iref into an NMOS diode, an internal PMOS diode with a low-passed gate line, the cascoded charge branch steered by S1/S1b into C1, S2 (long channel, with dummy) to the summing node, S3; bias currents for the other blocks |
| opamp | `circuit/opamp.sp` | PMOS-input folded cascode, wide-swing cascode mirrors, common-source second stage, Miller compensation with an rppd nulling resistor |
| integrator | `circuit/integrator.sp` | C2 = 5 pF (ten cap_cmim units) around the op-amp, non-inverting input on vref |
| core | `circuit/core.sp` | fvc and integrator: the drawn block (`layout/core.py`) |
| rhotick | `circuit/rhotick.sp` | the whole IP: `rhotick vdd vss iref vref clk` |

**Polarity.** A slow clock charges C1 above Vref; the transfer lowers vctl by (C1/C2)(V_C1 - Vref), and the
ring runs faster as vctl falls. **Exact half period.** The ring runs at 4 MHz and div2 halves it, so the
charge window (ck low) is half a period whatever the ring's own duty cycle.

## Results

Every figure below is from the schematic netlist (all blocks as transistors, kit devices with junction
areas, estimated `cparasitic` wire loads; the core is not drawn yet), simulated in ngspice 45 by
`signoff sim signoff/rhotick.toml BENCH --corner CORNER` on 2026-12-23. The sign-off run in CI
(`make test`) runs every bench again at every corner and prints its own table; the mismatch (mc), drift
and ripple rows were not run before it, and their figures are those of that run, below.

Corners: typical = tt, 1.2 V, 27 C; slow = ss, 1.08 V, -40 C, wcs passives (C1 x 1.1); fast = ff,
1.32 V, 85 C, bcs passives (C1 x 0.9).

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| freq: locked frequency | 2.00 MHz within 3% (typical) | **2.0191 MHz** | 1.8190 MHz | 2.2490 MHz | loop |
| lock_error: against Iref/(2 C1 Vref) of the corner's C1 | at most 3% | 0.95% | 0.04% | 1.20% | loop |
| lock_time: power-up from vctl at its top rail | at most 60 us | 9.6 us | 11.5 us | 9.3 us | loop |
| idd: supply current locked | at most 150 uA (typical) | 70.6 uA | 64.6 uA | 77.7 uA | loop |
| pm: op-amp in its integrator, S2 open and closed, the worse | at least 55 deg | 79.6 deg | 88.4 deg | 71.3 deg | pm |
| vco_fmax: f(vctl = 0.25 V)/f0 | 1.3 to 2.5 | 1.850 | 1.576 | 1.709 | vco |
| vco_floor: f(vctl = vdd - 0.2 V)/f0 | 0.2 to 0.6 | 0.371 | 0.462 | 0.319 | vco |
| vco_slope: \|dlnf/dvctl\| at lock | 1 to 2.5 /V | 2.15 | 1.89 | 1.96 | vco |
| vco_supply: S = dlnT/dlnvdd at lock | at most 3 | 0.41 | 0.77 | 0.68 | vco |
| vco_idd | at most 25 uA | 14.3 | 11.5 | 19.2 | vco |
| pg_match / pg_match_slow: phc edges alike | 1 ns (slow 2 ns) | 0.012 ns | 0.019 ns | 0.007 ns | pulsegen |
| pg_gap: non-overlap | at least 3 ns | 6.44 ns | 6.72 ns | 6.57 ns | pulsegen |
| pg_reset: reset at 5 MHz | at least 20 ns | 35.3 ns | 32.9 ns | 36.1 ns | pulsegen |
| pg_idd | at most 10 uA | 3.04 | 2.72 | 3.88 | pulsegen |
| fvc_mirror: charge current, V_C1 0 to 0.6 V | at most 0.5% | 0.065% | 0.207% | 0.150% | fvc |
| fvc_share: C1's charge moved within pht | at least 95% | 99.96% | 99.90% | 99.98% | fvc |
| fvc_inject: net step on C1 | at most 1 mV | 0.43 mV | 0.36 mV | 0.77 mV | fvc |
| fvc_droop: C1 over a cycle | at most 0.1% | 0.0006% | 0% | 0.072% | fvc |
| fvc_idd: converter, Iref included | at most 15 uA | 11.2 | 11.1 | 11.3 | fvc |
| oa_gain / oa_gbw | 70 dB / 15 MHz | 78.9 dB / 21.3 MHz | 77.9 dB / 22.8 MHz | 80.1 dB / 21.0 MHz | opamp |
| oa_offset (systematic, absolute) / oa_idd | 1 mV / 60 uA | 0.17 mV / 45.9 uA | 0.16 mV / 43.8 uA | 0.18 mV / 47.6 uA | opamp |
| div2_duty / div2_idd | 50% within 0.1% / 5 uA | 49.990% / 0.54 uA | not run | not run | div2 |

The sign-off run in CI (`.ci/run` on a clean clone of commit cb29adc, 2026-12-23, schematic netlist, the
kit's flip-flop in div2, records from a supply ramp) measured the rows that were not run before it:

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| sigma: frequency sigma/mean, 30 mismatch samples | at most 1.5% | **1.10%** (mean 2.0200 MHz, 1.977 to 2.076) | - | - | mc |
| drift: -40 to 85 C against 27 C | at most 2% (stretch 0.5%) | 0.143% | 0.215% | 0.358% | drift |
| ripple: peak period deviation, 30 mVpp 3.3 MHz | at most 3% (stretch 1%) | 0.81% | stopped: timestep too small at 39.6 us | 0.63% | ripple |

The op-amp and pm figures at slow and fast were taken before the op-amp's repeated unit devices were rewritten as the fingers of one device; at typical both were run again after it and moved by under 0.1 dB, 0.1 MHz and 0.7 degree.

### Sign-off run of commit d788a6a (schematic core, near-lock starts)

`.ci/run` on a clean clone of commit d788a6a, 2026-12-23, with an empty HOME. `signoff/core.toml` ended
SIGNOFF PASS. `signoff/rhotick.toml` ended SIGNOFF FAIL, for two reasons:
- the ripple record (12 to 32 us) was 20 us less a rounding, under the measurement's 20 us, at typical and
  fast;
- the startup record (20 us) ended before the loop settled at typical and slow.

Every other binding row that has a bench was met (28 of 37 items). Both records were lengthened in the next
commits, and CI was not run again on them. It took 49.0 min on 8 cores and 350.3 core-min. The figures that this
run measured, all from the schematic core:

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| freq | 2.00 MHz within 3% | **2.0317 MHz** | - | - | loop |
| lock_error | at most 3% | 1.59% | 0.81% | 1.83% | loop |
| lock_time (from vctl's top rail) | at most 60 us | 9.58 us | 11.49 us | 9.26 us | loop |
| idd | at most 150 uA | 70.5 uA | - | - | loop |
| sigma, 30 samples, 14 us near-lock records | at most 1.5% | **1.16%** (mean 2.0296 MHz, 1.978 to 2.091; window drift median 0.079%, largest 0.23%) | - | - | mc |
| drift, -40 to 85 C | at most 2% (stretch 0.5%) | 0.189% | 0.741% | 0.359% | drift |
| pm | at least 55 deg | 80.1 deg | 89.5 deg | 72.5 deg | pm |
| ripple | at most 3% | record too short | stopped: timestep too small at 16.4 us | record too short | ripple |

### The drawn core

The core (converter and integrator) is drawn by `layout/core.py` from the kit's PCells: 215.1 x 212.5 um,
C1's two units and C2's ten in one common-centroid array inside a ring of 18 dummies, the op-amp's input
pair and the mirrors interdigitated, S2 beside its dummy, guard rings round every group of devices.
`signoff run signoff/core.toml` (design run, 2026-12-23, extracted netlist) ended SIGNOFF PASS: no DRC
error in the kit's deck, LVS match, and row balance (the converter's balance frequency against
Iref/(2 C1 Vref), bench core):

| row | limit | typical | slow | fast |
|---|---|---|---|---|
| balance: f_balance against Iref/(2 C1 Vref) | at most 3% | 0.74% (2.0148 MHz) | 0.19% (1.8147 MHz) | 0.59% (2.2353 MHz) |

The loop benches of `signoff/rhotick.toml` still simulate the schematic core: with the extracted core in the
loop one microsecond took 46 to 64 s of one core (sign-off run of 2026-12-23 with the extracted core, stopped
after its loop runs), past CI's 120-minute limit for the whole configuration (`doc/notes.md`, "Extracted core
in the loop"). That run's loop figures, extracted core: freq 2.0214 MHz, lock_error 1.07 / 0.64 / 0.92%,
lock_us 9.68 / 19.50 / 9.89 us, idd 70.9 / 64.9 / 78.2 uA (typical / slow / fast). C1's units (18.045 um
squares) make 0.994 pF with the schematic node's junctions; the drawn node, with 23.7 fF of extracted
wiring, is 1.02 pF. The balance figures above were taken with 17.83 um units (1.000 pF drawn) before this
resizing; with 18.045 um units the sign-off run in CI (clean clone of commit d788a6a, 2026-12-23) read
balance 1.56 to 2.52% over the three corners (worst at slow), within its 3%, and ended SIGNOFF PASS.

![the drawn core](doc/core_layout.png)

Since the figures above, div2 is the project's own transmission-gate toggle flip-flop (the kit's had no
convergence margin in the loop), and mc, drift and ripple start near lock with the supply up from an
operating point. Design runs of this change (schematic fvc and pm benches, 2026-12-23, with 17.83 um C1
units): pm 80.1 deg and fvc_mirror 0.065% at typical. `doc/crossings.md` has the block benches at the
crossings of the ranges (all rows met; the vco bench at ss transistors with bcs passives stopped, was mended, and met its rows on
a scratch copy).

The loop's power-up at typical (bench loop, schematic core, commit cb29adc; plot made by
`scripts/plot_powerup.py` from that run's waveforms):

![power-up at typical](doc/powerup.png)

Not built yet, and listed in `signoff/pending`: the real-number model, the logic and its flow, the
mirror fault and the logic fault, and the datasheet. CI time is over its aim: see `signoff/pending`
(ci_time) and `doc/notes.md`.

## Commands

The project needs `signoff`, the machine's sign-off command (`signoff help`), ngspice 45 and the IHP
SG13G2 kit under `$PDK_ROOT`; the tests need Python 3 with pytest (`requirements-test.txt`).

    make loop     # the main job: the whole loop on transistors at typical from power-up; prints the locked frequency
    make test     # the tests: the measurement code's unit tests, the drawn core (make layout), then
                  # `signoff run` on each configuration in signoff/ (rhotick.toml, core.toml)
    make layout   # the drawn core into build/layout/core.gds; make layout-png draws doc/core_layout.png
    make crossings  # each block bench at the crossings of the ranges, outside CI (doc/crossings.md)

Each `signoff run` ends with its verdict line: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands in `signoff/pending`, which is printed before it.
`make bench B=vco C=slow` runs one bench at one corner. CI (`.ci/run`) installs what it uses, runs
`make test` and prints its wall and CPU time.

## Layout of the project

- `circuit/` one block a file, hand-written SPICE subcircuits with the reasons for their sizes.
- `bench/` plain ngspice decks, one for each row, and `bench/drift.py` (five temperatures).
- `measure/` the clock measurement (periods, frequency, lock time, period deviation), product code, with
  its tests in `tests/` (inputs in `tests/cases/`, written by `tests/cases/make_cases.py`).
- `signoff/` the configuration `rhotick.toml`, the locked limits `rhotick.limits.toml`, and `pending`,
  every row or part not met or not built yet.
- `layout/` the drawing script of the core (`core.py`, the kit's PCells); GDS and extraction stay in build/.
- `docs/review.md` the review table; `doc/` the design notes (`notes.md`, `layout-notes.md`), the
  crossings (`crossings.md`) and the plots, with their generators in `scripts/`.
