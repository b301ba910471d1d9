* fvc: the switched-capacitor frequency-to-voltage converter. Once a clock cycle the charge branch puts
* Iref x T/2 on C1 (phc), C1 shares onto the integrator's summing node (pht), and C1 is emptied (phr).
*
*   iref  1.6 uA sourced into the pin: a stacked NMOS cascode diode, so the pin is referred to vss (DR-3).
*   A cascoded NMOS copy pulls 1.6 uA out of the internal PMOS reference, a mirror device whose cascode's
*   gate pc comes from a second branch. Both gate lines are low-passed to vdd (rppd in series, cap_cmim
*   to vdd, tau about 1 us and 0.25 us), and the filtered lines drive every PMOS copy, so a supply edge
*   moves no copy (DR-3).
*   Charge branch: a 1:1 cascoded PMOS copy, steered by S1 (phc high; a transmission gate, phcb on its
*   PMOS) into C1 and by S1b (phcb high) to vss; never switched off, so its cascode stays in saturation
*   and C1 starts each cycle alike.
*   C1: two equal cap_cmim, bottom plate (MINUS) on vss; sized so that they and the node's parasitics
*   (switch junctions and overlaps, the charge branch's output node, wiring) make 1.00 pF at typical.
*   S2: C1 to sum, a T-switch of two mid-channel NMOS (DR-5) on pht, its middle held at vref by a small
*   NMOS on phtb while S2 is off, so that in the reset state (C1 at 0 V) the device on the sum side has no
*   voltage across it and sum does not leak into C1 (DR-23). A dummy on C1's side, on phtb, takes back
*   the channel charge that S2 leaves on C1 as it turns off (DR-22). Design runs of bench fvc (2026-12-24,
*   schematic): S2 leaves +0.14 to +0.35 mV on C1 over the corners and 1.08 to 1.32 V (the 2u/1u S2 before:
*   -5.9 mV, the plan's design review, DR-22); sum's current in the reset state 0.0005 nA at fast (before:
*   14.8 nA, the same review, DR-23).
*   S3: C1 to vss on phr.
*   ib_vco, ib_pg, ib_oa: cascoded PMOS copies sourcing 1.6 uA into each consumer's NMOS diode.
*   The shared supply (row supply_sensitivity): the NMOS copy's cascode is regulated (MNr, fed by the PMOS
*   copy MP5/MP5c, started by MPSU), as its drain py follows vdd; S1's NMOS half is 0.6u, the widest that the hold's leakage
*   allows (row fvc_droop at fast), as the part of S1's drop that changes with vdd leaves its charge on cn.
*
* Every PMOS copy matches the reference device by device (mirror 8u/4u, cascode 4u/2u), and each mirror
* device sees the reference's drain voltage through its cascode, so the copies are 1:1.

.subckt fvc vdd vss iref vref phc phcb pht phtb phr sum ib_vco ib_pg ib_oa

* --- NMOS input: Iref into a stacked cascode diode near vss (MN0 under MN0c), cascoded copies.
* The kit's long NMOS change current by 4 to 12% from Vds = 0.3 to 0.6 V, so every NMOS copy that must be
* exact is cascoded by a device like MN0c with its gate on the pin: its mirror device then sits at
* Vds = Vgs(MN0), as MN0 does, within the cascode's gain (about 50).
XMN0c iref iref nb vss sg13_lv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ cascode diode: long for gain; the pin sits 0.71 to 0.86 V
XMN0 nb nb vss vss sg13_lv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u       $ input mirror device: weak inversion, long for matching
XMN1 nd nb vss vss sg13_lv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u       $ 1:1 copy into the PMOS reference
XMN1c py g1 nd vss sg13_lv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u       $ as MN0c; its gate from MNr, not the pin
* MN1c's drain py sits one Vsg below vdd and follows the supply 1:1. With its gate on the pin, MN1c (gain
* about 55) passed 4.2 mV of the 1.08 to 1.32 V range to nd, and MN1 (about 23%/V with Vds) moved the charge
* current by +0.10% (DC runs, typical, 2026-12-24, schematic). MNr holds nd at its own Vgs, a regulated cascode:
* nd moves 0.3 mV over the range at typical, 0.8 mV at slow (where MP5c is near the edge of saturation).
XMNr g1 nd vss vss sg13_lv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u       $ regulating amplifier, as MN0: nd 6 mV under nb (MNr's Vds is MN1c's gate, about 0.4 V above MN0's), the copy 0.1% low
XMN2 pc nb vss vss sg13_lv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u       $ copy for the cascode bias; a few % off moves pc by mV only

* --- PMOS reference: mirror device MP0 (gate and cascode drain on py) under cascode MP0c (gate pc).
* The NMOS copy draws from py, vdd - Vsg above vss: headroom for MN1c at slow. The cascode bias pc is
* vdd - Vsg - IR from a second branch (MPB, RB, MN2), so every PMOS mirror device sits at Vsd near IR.
XMP0 pa py vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u      $ mirror device of every copy: wide for a low Vsg
XMP0c py pcf pa vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u       $ cascode, as in every copy
XMPB pq pq vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u      $ as MP0: pq one Vsg below vdd
XRB pq pc vss rppd w=0.5u l=240u                                                           $ 125 kohm: IR = 0.2 V, the mirrors' Vsd
* gate-line filters to vdd
XRF0 py pyf vss rppd w=0.5u l=960u                                                         $ 500 kohm
XCF0 pyf vdd cap_cmim w=36.5u l=36.5u                                                      $ 2 pF: tau 1 us on the mirror gates
XRF1 pc pcf vss rppd w=0.5u l=480u                                                         $ 250 kohm
XCF1 pcf vdd cap_cmim w=25.8u l=25.8u                                                      $ 1 pF: tau 0.25 us on the cascode gates

* --- MNr's load: a 1:1 PMOS copy into g1 (near the pin's voltage), cascoded so that MNr's current, and nd with
* it, does not follow the supply; 1.6 uA more from the supply (idd 12.8 uA at fast)
XMP5 pb5 pyf vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as MP0: MNr's load, 1:1
XMP5c g1 pcf pb5 vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ cascode, as MP0c
* Start-up: MNr's load MP5 copies the current that MN1c itself passes to py, so the loop MN1c, MP0, MP5, MNr also
* holds with no current at all; a power-up from 0 V stayed there (bench loop at typical and slow, the sign-off run
* of commit 4569af6: no clock in 24 us). MPSU sources a small current into g1 from MPB's branch (pq), which Iref
* sets through MN2 alone, so g1 rises and MN1c turns on whatever the loop's state. Always on: by estimate it adds
* a few % to MNr's current (a fixed share), and its own move with the supply (MN2 is not cascoded) a small part of
* that; measured, it moved the lock by about +0.1% and bench supply from 0.0876% to 0.0923% (design runs,
* 2026-12-24, extracted core).
XMPSU g1 pq vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ start-up, about MPB's current x 0.3/8

* --- charge branch, steered
XMP1 pb1 pyf vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 1:1 with MP0
XMP1c cn pcf pb1 vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ 1:1 with MP0c
* S1 is a transmission gate: at slow, 1.08 V an NMOS alone stops conducting above V_C1 = 0.4 V and a
* PMOS alone below 0.35 V. Both are short channel: the kit's short channels have the higher Vth, and an
* off S1 leaks from C1 to cn (held at vss by S1b) for the whole hold.
XMS1n cn phc c1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ S1, NMOS half: the one that conducts near V_C1 = 0.4 V; 0.6u halves its drop at the ramp's top at 1.08 V (27 to 12.5 mV, typical, extracted), the charge that the drop leaves on cn; leaks 0.5 nA at fast, 85 C (droop 0.089% at fast, against 0.1%)
XMS1p cn phcb c1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    $ S1, PMOS half: drop under 0.16 V over 0 to 0.6 V at slow
XMS1b cn phcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ S1b: cn near vss between charges

* --- C1: two equal units, bottom plate on vss
XC1a c1 vss cap_cmim w=17.785u l=17.785u  $ half of C1: 2 x 477.2 fF (kit model) and the drawn node's junctions, overlaps, the dummy's gate and its extracted wiring make 1.000 pF at typical (design run of bench core, 2026-12-24, extracted); the schematic leaves the wiring out
XC1b c1 vss cap_cmim w=17.785u l=17.785u  $ half of C1, the array's other centre unit

* --- S2 to sum: a T-switch (S2a, S2b; S2m holds the middle at vref), a dummy on C1's side; S3 reset
XMS2a c1 pht s2m vss sg13_lv_nmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ S2, C1's side: mid channel, as the kit's 0.13u devices turn on too late at slow (DR-5); narrow, for a small channel charge on C1
XMS2b s2m pht sum vss sg13_lv_nmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ S2, sum's side: twice S2a's width; the pair shares 98.9% of C1's charge within pht at slow
XMS2m s2m phtb vref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the middle at vref while S2 is off: S2b stands at 0 V, and S2a's leakage comes from vref
XMS2d c1 phtb c1 vss sg13_lv_nmos w=0.8u l=0.25u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u   $ dummy: turns on as S2 turns off and takes back the channel charge that S2 leaves on C1
XMS3 c1 phr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ S3: 3.4 kohm at slow (tau 3.4 ns; phr is 185 ns at lock); narrow: leaks 0.26 nA at fast

* --- current outputs, each 1:1 with the reference
XMP2 pb2 pyf vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as MP0: ib_vco, 1:1
XMP2c ib_vco pcf pb2 vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, as MP0c
XMP3 pb3 pyf vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as MP0: ib_pg, 1:1
XMP3c ib_pg pcf pb3 vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, as MP0c
XMP4 pb4 pyf vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as MP0: ib_oa, 1:1
XMP4c ib_oa pcf pb4 vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, as MP0c
.ends fvc
