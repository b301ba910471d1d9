# Design notes: failures met on the way

Each entry is a design failure met while building rhotick, with its cause and its fix. Figures name the
bench and corner that showed them (`signoff sim signoff/rhotick.toml BENCH --corner CORNER`, schematic).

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
