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
| div2 | `circuit/div2.sp` | a toggle flip-flop of kit cells: ck, ckb and the output clk at exactly half the ring's rate and 50% duty |
| pulsegen | `circuit/pulsegen.sp` | phc (ck low, delayed alike on both edges), pht (about 40 ns), phr (until ck falls), with non-overlap gaps; delays from capacitors discharged by an Iref copy |
| fvc | `circuit/fvc.sp` | Iref into an NMOS diode, an internal PMOS diode with a low-passed gate line, the cascoded charge branch steered by S1/S1b into C1, S2 (long channel, with dummy) to the summing node, S3; bias currents for the other blocks |
| opamp | `circuit/opamp.sp` | PMOS-input folded cascode, wide-swing cascode mirrors, common-source second stage, Miller compensation with an rppd nulling resistor |
| integrator | `circuit/integrator.sp` | C2 = 5 pF (ten cap_cmim units) around the op-amp, non-inverting input on vref |
| core | `circuit/core.sp` | fvc and integrator: the block to be drawn |
| rhotick | `circuit/rhotick.sp` | the whole IP: `rhotick vdd vss iref vref clk` |

**Polarity.** A slow clock charges C1 above Vref; the transfer lowers vctl by (C1/C2)(V_C1 - Vref), and the
ring runs faster as vctl falls. **Exact half period.** The ring runs at 4 MHz and div2 halves it, so the
charge window (ck low) is half a period whatever the ring's own duty cycle.

## Results

RESULTS_TABLE

## Commands

The project needs `signoff`, the machine's sign-off command (`signoff help`), ngspice 45 and the IHP
SG13G2 kit under `$PDK_ROOT`; the tests need Python 3 with pytest (`requirements-test.txt`).

    make loop     # the main job: the whole loop on transistors at typical from power-up; prints the locked frequency
    make test     # the tests: the measurement code's unit tests, then `signoff run` on each configuration in signoff/

`make test` ends with the last line of `signoff run signoff/rhotick.toml`: only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that all that failed stands in `signoff/pending`, which is printed before it.
`make bench B=vco C=slow` runs one bench at one corner. CI (`.ci/run`) installs what it uses and runs
`make test`.

## Layout of the project

- `circuit/` one block a file, hand-written SPICE subcircuits with the reasons for their sizes.
- `bench/` plain ngspice decks, one for each row, and `bench/drift.py` (five temperatures).
- `measure/` the clock measurement (periods, frequency, lock time, period deviation), product code, with
  its tests in `tests/` (inputs in `tests/cases/`, written by `tests/cases/make_cases.py`).
- `signoff/` the configuration `rhotick.toml`, the locked limits `rhotick.limits.toml`, and `pending`,
  every row or part not met or not built yet.
- `docs/` the review table (`review.md`), the design notes (`notes.md`), plots and their generators in
  `scripts/`.
