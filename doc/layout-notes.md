# Layout notes: the drawn core

The core (`circuit/core.sp`: fvc, and the integrator with its op-amp and C2) is drawn by `layout/core.py`
from the kit's PCells and judged by `signoff run signoff/core.toml`: the kit's DRC deck, Magic extraction
against the schematic, and row `balance` (bench `bench/core.sp`) on the extracted netlist at the three
corners. Each entry below is a failure met while drawing it: symptom, cause, fix.

## The converter's floorplan
Band 1 (between the MIM band and the channel) holds the converter, left to right:
- the buffer of vref for the T-switch's middle (vrb): its NMOS mirror MNBa/MNBb in a substrate ring, the
  tail MP6 and the input pair MPBa/MPBb (one diffusion, A B B A about pt6) in an NWell ring above, and its
  hold cap CB (cap_cmim, bottom plate on vss) over both rings; vrb reaches S2m by its own channel track;
- the switches under the cap array's exits, unchanged but for S2m's source (vrb, on the column where vref was);
- the PMOS group: the mirror devices in two rows in mirrored order, each device a finger pair on its own
  diffusion in both rows, MP0 at the centre, MP1 and MP5 (16u/8u) beside it on opposite sides in the two rows,
  MPB and MP2..MP4 (8u/4u) outside them, so every device's centroid is the group's centre; the cascodes and the
  start-up pull-up MPSU (drain on x, its own channel track) below, at the places they had, so that cn's
  route to the switches is unchanged;
- the NMOS group: MN0 and MN1 (8u/32u, one 4u finger each in each of two rows) as a cross-coupled quad
  about their shared source, iref | A | vss | B | nd over nd | B | vss | A | iref, each with one finger at the
  row's end and one beside MNr; MNr (8u/32u, one finger a row) beside the quad at the same L and
  orientation; a third row with the cascode MN1c and the start-up pair MSI, MSU (x on its own track, MSU's
  drain on vdd) on the left and MN2 (8u/32u, MN0's twin) as two fingers about its drain right over the quad,
  so that its centroid has the quad's x; the group's columns stand at fixed lanes over row 3 (the channel's
  and Cg1's g1 take them there).
The MIM band holds, right of the array, CF1, CF0 and Cg1 (bottom plate on vss, tied to the NMOS group's
ring; its top plate down the NMOS group's g1 column).
Band 2 holds, right of the rppd bank and just under the channel, the power-up bypass of the gate-line filters:
the transmission gates MB0n/MB1n and the timer's second and first inverters' NMOS halves in a substrate ring,
MB0p/MB1p, the timer's source MPT (gate on pyf), MTp2 and MTp1 in an NWell ring above it, the transmission
gates nearest the group's columns; the timer cap CT (cap_cmim, bottom plate on vss) over both rings, its top
plate down the ct column. ct, tb and en stay in the group; py and pc go up to their channel tracks (which
already passed there); pcf and pyf join the ends of RF1 and RF0 on Metal2 over the bank, so no channel track
grew but vss's. In the group, the filtered lines' tracks are two levels off the unfiltered ones' (the row's
rail and an empty level between), and vdd's column stands between pc's and pcf's. MPT's gate is on pyf's level
next to the PMOS row, and MPT stands right after MB1p, so that pyf's track ends before the inverters and
crosses no strip of en or tb. en leaves MTn2 above the NMOS row and MTp2 below the PMOS row, so that its
column spans only the gap between the rings and crosses no track of pyf or pcf; under the PMOS row MPT's
source (vdd) takes the level next to the row, between MPT's gate and the en, tb and ct tracks that pass under
it. Each ring's height follows the widest diffusion in its row; with the transmission gates at 1u/1u and MTn2,
MTp2 at 0.3u/2u the group is 24.0 x 19.0 um (it was 20.4 x 17.0 um), and still fits under the channel.
Every size of the converter is one constant in `layout/core.py` (MN_W, MN_L, ..., MBY_W, MBY_L, CF0W, CF1W,
CG1W, CBW, CTW), and the groups, rings, columns and caps follow them. Redrawn so, the core is 282.8 x 212.5 um
(it was 224.1 um wide); the bypass fits in band 2 without growing it, and MN2 at 8u/32u fits in row 3 without
growing the NMOS group.

## Test cell: Metal1 and Metal2 minimum area
- Symptom: on a first test cell of the row scheme, DRC M1.d (0.09 um2) on every gate contact pad and M2.d
  (0.144 um2) on tracks with one via.
- Cause: a 0.21 x 0.29 um Metal1 pad over a gate contact and Via1, and 0.3 um long Metal2 stubs.
- Fix: gate pads 0.21 x 0.45 um, tracks and via pads at least 0.5 um long.

## The script ended without a GDS and without a message
- Symptom: `klayout -zz -r layout/core.py` returned 0, printed nothing and wrote no file.
- Cause: the script's own short check stopped it with SystemExit, which KLayout ends on quietly.
- Fix: the check raises RuntimeError, which KLayout prints with its line.

## Columns of band 1 and band 2 on one lane
- Symptom: the short check found four Metal3 columns of different nets on the same x in the channel
  (sum/vctl, f1/sum, rz/phc, vss/rz), and the op-amp NMOS group's columns ran up through the input pair,
  the op-amp PMOS group and the Miller capacitor stacked above it.
- Cause: band 2's groups were stacked two high, and column positions were chosen group by group.
- Fix: band 2's groups side by side (op-amp NMOS, input pair, op-amp PMOS, Miller capacitor, rppd bank), each
  column on a lane of its own; the input pair's and the fvc PMOS group's supply columns moved.

## DRC M4.c1 at a channel via
- Symptom: Metal4 endcap enclosure of Via3 at (147, 61.3).
- Cause: the op-amp's bias was named ib inside its group and ib_oa in the channel, so the via landed where no
  track was drawn.
- Fix: one name, ib_oa.

## DRC M3.b at the filter capacitors' vdd tie
- Symptom: Metal3 space or notch at (211.85, 97.6).
- Cause: via pads 0.29 um wide on 0.3 um columns leave 5 nm steps, and the column from CF0's bottom plate
  ended 0.6 um short of its via stack.
- Fix: 0.3 um pads; the column ends on the stack.

## LVS: the dummy units counted as capacitors
- Symptom: 23 cap_cmim in the layout against 5 in the schematic, port vss with 18 bottom plates more.
- Cause: each dummy's TopMetal1 tab was drawn on the inner side of its TopVia1, so its top plate was open
  and the dummy was no shorted device.
- Fix: the tab covers the via; all 18 dummies have both plates on vss and drop out.

## LVS: sum, pyf and pcf in pieces
- Symptom: unmatched nets sum (C2's top plates apart from S2 and the input pair), pyf and pcf (the filter
  capacitors apart from the mirror gates), and CF1's bottom plate apart from vdd.
- Cause: the array's sum column stopped 8 um above the switch group's column; the filter capacitors' columns
  stopped above the PMOS group's; the Metal5 strap between CF0 and CF1 lay outside CF1.
- Fix: the columns overlap the ones they meet; the strap lies where both plates are.

## Balance 2.1 % low with C1 sized for the schematic
- Symptom: the first extracted core balanced at 1.9576 MHz at typical (2.12 %), and C1's node measured
  1.0296 pF on the ramp instead of 1.00 pF.
- Cause: C1's units (2 x 491.3 fF) were sized for the schematic's 17.4 fF of node parasitics; the drawn node
  carries 47 fF, 23.6 fF of it extracted wiring on c1 and most of the rest on the charge branch's node cn,
  which tracks c1 while S1 is on and ran about 100 um from the fvc PMOS group to the switches.
- Fix: the fvc PMOS group moved beside the switches (cn's wiring 23.6 to 17.2 fF, node 1.0231 pF), then
  C1's units resized to 17.83 um (2 x 479.7 fF) for a node of 40.5 fF: 23.7 fF of extracted wiring on c1,
  the rest junctions, overlaps and cn. The ramp on the extracted netlist reads 1.000 pF at typical and the
  balance 2.0148 MHz (0.74 %).

## Balance extrapolated at slow and fast
- Symptom: with the bench clocked at 480 and 520 ns at every corner, both steps had one sign at slow (balance
  near 550 ns) and at fast (near 450 ns), so the balance came from extrapolation, not interpolation.
- Cause: the balance period scales with the corner's MIM factor, the periods did not.
- Fix: the bench's periods are 480 and 520 ns times cmim_scale; the steps now change sign at every corner
  (typical +2.56 / -3.71 mV, slow +3.12 / -2.83 mV, fast +2.65 / -3.56 mV a cycle).

## Op-amp columns on band 1's lanes (the redrawn op-amp)
- Symptom: the script's short check found three Metal3 columns of different nets on one x in the channel:
  f2 / vctl (x 47.6), o1 / sum (x 48.8) and gn / vdd (x 130.0).
- Cause: the op-amp's groups grew (eight fingers a side and end dummies for the three matched pairs), so
  their columns moved onto lanes that band 1's columns already take down to the channel (the cap array's
  vctl and sum exits, the fvc PMOS group's vdd).
- Fix: the NMOS group's columns from x 50.0, the input pair at x 59, the PMOS group at x 94 with its
  columns from x 131.0, the Miller capacitor at x 138.5; no lane of band 1 is used by band 2.

## Balance 3.3 % low with the T-switch on C1's node
- Symptom: with the T-switch and its dummy drawn and C1's units still 18.045 um, bench core at typical read
  1.9332 MHz (3.34 %), and C1's node 1.0282 pF (design run, 2026-12-24, extracted).
- Cause: the dummy's gate (about 3 fF while it is on, through the whole charge) and the new junctions raised
  the node's parasitics to 45.6 fF; the units had been left at a size that read 1.0231 pF with the old switch.
- Fix: units 17.785 um (2 x 477.2 fF): 1.0002 pF and 0.63 % at typical, 0.84 % at slow, 1.22 % at fast.

## The vss line beside C1's exit carried little of C1's wiring
- Symptom: the extracted core put 14.84 fF between c1 and vss, most of c1's 23.6 fF of wiring, and a vss
  Metal4 line from A's bottom plates and the dummy ring ran 0.9 um beside c1's Metal4 exit for 47 um, with a
  Metal3 column beside c1's down to the switches.
- Fix: A's bottom plates go up the same gap to the dummy ring's top row, and the ring drops to the channel's
  vss track between columns 0 and 1, far from c1: c1 to vss 13.2 fF (1.6 fF less).
- Left open: where the other 13 fF lie; the extraction gives c1 to vss as one capacitor. They stay in C1's
  sizing and do not follow the corners' MIM factor.

## Short: the NMOS group's vss column on the rppd bank's lane
- Symptom: with the converter redrawn for MN0, MN1 and MNr at 8u/32u, the script's short check stopped at
  Metal3 vss (x 184.0, y 47.8 to 71.5) against pcf (x 184.05, y 43.0 to 61.8).
- Cause: the wider PMOS group moved the NMOS group to x 179, and its vss column (5 um into the group) fell on
  the lane that takes RF1's pcf end up from band 2 to the channel.
- Fix: the column 3 um into the group, clear of band 2's lanes.

## DRC pSD.b between the PMOS mirror's diffusions
- Symptom: 13 of pSD space 0.31 um in the PMOS group, at the gaps between the mirror devices (first DRC of
  the redrawn converter; LVS matched).
- Cause: each mirror device is now a finger pair on its own diffusion, 0.6 um from the next; the PCells draw
  pSD 0.18 um around their Activ, which leaves 0.24 um between two pSD.
- Fix: the diffusions 0.8 um apart (and the buffer's tail and input pair likewise); 0.44 um of pSD space.

## DRC TM1.b with a larger CB
- Symptom: trying the drawing with the converter's caps a few % larger (CB 15.5 um, Cg1 39 um, CF0 37.5 um,
  CF1 26.5 um, a copy of the project with the schematic changed to match), DRC found TopMetal1 space 1.64 um
  broken at (13.7, 96.4).
- Cause: CB's top edge stood 0.9 um under the cap array's bottom row of dummy tabs, so any growth of CB
  brought its top plate within 1.64 um of a dummy's TopMetal1 tab.
- Fix: CB starts 4 um above the buffer's base (over both rings), room to about 19 um sides; with that, the
  trial sizes passed DRC and LVS.

## The bypass's first placement coupled the filters across their resistors
- Symptom: with the bypass drawn at the bottom of band 2 and all its nets taken up to the channel, the
  extraction put 12.6 fF more between py and pyf (30.7 to 43.3 fF), 7.8 fF more between pc and pcf (1.5 to
  9.2 fF) and 12.4 fF more between pq and pcf (5.7 to 18.1 fF); DRC, LVS and the balance row passed. A
  capacitance across RF0 or RF1 passes a step on the unfiltered line past the filter in its ratio to CF0 or
  CF1: pcf's coupling to pc and pq went from 0.7 to 2.7 % of CF1.
- Cause: the group's columns ran 40 to 55 um up to the channel side by side at 0.6 um, py beside pyf, pcf
  beside pq; in the rows, py's and pyf's tracks were on adjacent levels; and pcf's and pq's channel tracks
  grew by 27 and 43 um beside pc's and each other's.
- Fix: the group moved up under the channel; lanes py, pc, vdd, pcf, pyf, vss (vdd's column between pc's and
  pcf's), levels pyf, pcf, rail, en, py, pc in both rows; pcf, pyf and pq to the resistors' ends over the bank
  on Metal2 instead of the channel. Added by the bypass now: py to pyf 0.44 fF, pc to pcf 1.0 fF, pq to pcf
  0.68 fF. An arrangement with en on the level next to pcf put 1.7 fF of en on pcf: about 2 fC on CF1 at the
  release edge (1.7 fF x 1.2 V), some ten times MB1p's own channel charge (estimated, not simulated); with the
  rail between, en to pcf is 0.10 fF, en to pyf 0.21 fF, tb to pyf 0.19 fF, ct to either under 0.07 fF.

## Short: the bypass's pc track on the NWell ring's top side
- Symptom: with MB0n/MB0p/MB1n/MB1p at 1u/1u and MTn2/MTp2 at 0.3u/2u (circuit/fvc.sp, and MBY_W, MBY_L,
  MTS_W, MTS_L set to match), the script's short check stopped at Metal2 pc (x 210.3 to 218.83, y 41.5 to
  41.8) against vdd (x 211.0 to 211.3, y 41.5 to 42.0).
- Cause: a row's levels follow its diffusion width (1 um now, 0.3 um before), but the bypass's rings had fixed
  heights (7.6 and 8.4 um) drawn for 0.3 um diffusions. The PMOS row's top level, pc's, rose 0.7 um onto the
  NWell ring's top side, where the vdd column's via stack lands; in the NMOS row ct's gate pad would have come
  within 0.13 um of the ring's Metal1 (found by arithmetic; the short check stopped first).
- Fix: each ring's height follows the widest diffusion in its row, so every level keeps its clearance to the
  ring; pcf's and pyf's tracks over the bank stay at least 1 um over the NWell ring.

## The longer transmission gates coupled the filtered lines to tb and en
- Symptom: with only the rings fixed, DRC, LVS and the balance row passed, but the extracted coupling of pyf
  and pcf to the switching nets grew from 0.78 to 0.89 fF: pcf to tb 0.054 to 0.107 fF, pcf to en 0.066 to
  0.095 fF, pyf to en 0.253 to 0.276 fF.
- Cause: mostly the gates' length. Extracted copies of the layout (Magic, as signoff extracts) put pcf to tb at
  0.054 fF with the old sizes, 0.093 fF with L = 1u at W = 0.3u and 0.107 fF at 1u/1u: a strip of pcf or pyf
  lies 0.11 um from a gate of tb or en a micron wide. Besides, en's column ran from under the NMOS row to over
  the PMOS row and crossed pyf's and pcf's tracks in both rows, and MPT's 4 um gate (pyf) lay over the en,
  tb and ct tracks under the PMOS row.
- Fix: en leaves MTn2 above the NMOS row and MTp2 below the PMOS row, so its column stays between the rings
  (0.81 fF in all, on a copy); MPT's source goes to the level next to the PMOS row, a vdd track between MPT's
  gate and the tracks under it (0.53 fF). Across the resistors, py to pyf and pc to pcf did not grow.

The bypass at 1u/1u and 0.3u/2u (`signoff run signoff/core.toml`, 2026-12-25, circuit/fvc.sp with XMB0n,
XMB0p, XMB1n, XMB1p at 1u/1u and XMTn2, XMTp2 at 0.3u/2u): SIGNOFF PASS; DRC no violation; LVS 82 devices and
12 ports match; row balance 0.668% at typical, 0.190% at slow, 1.443% at fast (at most 3%; 0.668, 0.191 and
1.444% before), the balance frequency 1.98664, 1.81473 and 2.19016 MHz; C1's node 1.0016 pF at typical, as
before; the fault c1_strap_missing caught by LVS. Extracted coupling of the filtered lines, before and after:
pyf to tb 0.285 to 0.167 fF, to en 0.253 to 0.072 fF, to ct 0.065 to 0.079 fF; pcf to tb 0.054 to 0.100 fF,
to en 0.066 to 0.043 fF, to ct 0.059 to 0.067 fF (0.78 to 0.53 fF from the switching nets in all); py to pyf
31.17 to 31.07 fF, pc to pyf 4.33 to 4.39 fF, pc to pcf 2.48 to 2.39 fF, py to pcf 1.30 fF, pq to pyf and
pcf unchanged (6.89 and 5.67 fF). The core stays 282.8 x 212.5 um. Both fault patches apply unchanged (no
hunk moved), and with mirror_wide applied the layout still builds (300.7 um wide). `make extract` wrote
build/extracted/core_reduced.spice (163 MOS fingers as 62 devices). The loop benches (signoff/rhotick.toml)
were not run on this extraction.

MN2 at 8u/32u and MPT's gate on pyf (`signoff run signoff/core.toml`, 2026-12-25, circuit/fvc.sp with XMN2 at
MN0's size and XMPT's gate on pyf): SIGNOFF PASS; DRC no violation; LVS 82 devices and 12 ports match; row
balance 0.668% at typical, 0.191% at slow, 1.444% at fast (at most 3%; 0.601, 0.162 and 1.348% before), the
balance frequency 1.98664, 1.81471 and 2.19014 MHz (1.98800, 1.81520 and 2.19230 before, the previous layout
and schematic simulated the same way). C1's wiring is unchanged (23.57 fF on c1, 15.97 fF on cn); the shift
comes with the charge current (C1's node as the bench reads it went from 1.0009 to 1.0016 pF at typical), and
on the schematic the circuit change alone moved the balance frequency by -0.26% at typical, -0.18% at slow and
-0.30% at fast. The layout's own part was not split out. The core stays 282.8 x 212.5 um.
Extracted coupling of the filtered lines, before and after: pyf to tb 0.19 to 0.29 fF, to en 0.21 to 0.25 fF,
to ct 0.04 to 0.07 fF (0.16 fF more from the switching nets in all), to py 31.16 to 31.17 fF, to pc 4.31 to
4.33 fF, to pq 7.33 to 6.89 fF; pcf to en 0.10 to 0.07 fF, to pc 2.48 to 2.48 fF, to pq 6.34 to 5.67 fF (pq
no longer goes to the bypass). The rest of the change is on quiet nets: pyf gained 1.0 fF to vdd and 0.39 fF
to vss, pcf 0.45 fF to vss; iref 24 fF more wiring to vss (MN2's longer gate poly), beside several pF of its
devices' gates. Both fault patches apply, their layout hunks two lines down; with mirror_wide applied the layout
still builds (300.7 um wide). `make extract` wrote build/extracted/core_reduced.spice (163 MOS fingers as 62
devices). The loop benches (signoff/rhotick.toml) were not run on this extraction.

The bypass's sign-off (`signoff run signoff/core.toml`, 2026-12-25, circuit/fvc.sp with the power-up bypass
MPT, CT, MTn1/MTp1, MTn2/MTp2, MB0n/MB0p, MB1n/MB1p): SIGNOFF PASS; DRC no violation; LVS 82 devices and 12
ports match; row balance 0.601% at typical, 0.162% at slow, 1.348% at fast (at most 3%; 0.603, 0.164 and
1.334% before); C1's node 1.0009 pF at typical, 23.6 fF of it extracted wiring on c1, as before; the fault
c1_strap_missing caught by LVS; both fault patches (c1_strap_missing, mirror_wide) apply, their layout hunks'
line numbers moved 6 lines down, and with mirror_wide applied the layout still builds (300.7 um wide).
`make extract` wrote build/extracted/core_reduced.spice (162 MOS fingers as 62 devices). The loop benches
(signoff/rhotick.toml) were not run on this extraction.

The redrawn converter's sign-off (`signoff run signoff/core.toml`, 2026-12-25, circuit/fvc.sp with MN0 as the
pin's diode, the regulated cascode's Cg1 and start-up MSI/MSU, and the vrb buffer): SIGNOFF PASS; DRC no
violation; LVS 72 devices and 12 ports match; row balance 0.603% at typical, 0.164% at slow, 1.334% at fast
(at most 3%); C1's node 1.0009 pF at typical, 23.6 fF of it extracted wiring on c1 (23.7 fF before the redraw);
the fault c1_strap_missing caught by LVS. `make extract` wrote build/extracted/core_reduced.spice (153 MOS
fingers as 53 devices). The loop benches (signoff/rhotick.toml) were not run on this extraction.
