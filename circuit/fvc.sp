* fvc: the switched-capacitor frequency-to-voltage converter. Once a clock cycle the charge branch puts
* Iref x T/2 on C1 (phc), C1 shares onto the integrator's summing node (pht), and C1 is emptied (phr).
*
*   iref  1.6 uA sourced into the pin, into the NMOS diode MN0: the pin sits at one Vgs near vss, so the
*   bench's (or an SoC's) pin capacitance sees no supply ripple (DR-3) and an SoC's cascoded source keeps
*   its compliance at slow (DR-30).
*   A regulated-cascode NMOS copy (MN1 under MN1c, MNr holding MN1's drain at MN0's Vgs) pulls 1.6 uA out of
*   the internal PMOS reference MP0/MP0c. Both PMOS gate lines are low-passed to vdd (rppd in series,
*   cap_cmim to vdd), and the filtered lines drive every PMOS copy, so a supply edge moves no copy (DR-3).
*   Charge branch: a 1:1 cascoded PMOS copy, steered by S1 (phc high; a transmission gate) into C1 and by
*   S1b (phcb high) to vss; never switched off, so its cascode stays in saturation.
*   C1: two equal cap_cmim, bottom plate on vss, sized so that they and the node's parasitics make 1.00 pF.
*   S2: C1 to sum, a T-switch of two mid-channel NMOS (DR-5) whose middle is held at a buffered copy of vref
*   while S2 is off (DR-23), with a dummy on C1's side (DR-22). The buffer takes the channel charge that S2
*   leaves in the middle each cycle, which would otherwise flow out of the vref pin (DR-29).
*   S3: C1 to vss on phr.
*   ib_vco, ib_pg, ib_oa: cascoded PMOS copies sourcing 1.6 uA into each consumer's NMOS diode.
*
* Matching (DR-27): the charge path's mirror devices MN0, MN1, MNr and MP0, MP1, MP5 have four times the gate
* area of the first cut at the same W/L (NMOS 8u/32u, 256 um2; PMOS 16u/8u, 128 um2), so no node moved. MNr
* must be MN0's twin (a 4u/16u MNr put nd 24 mV above MN0's Vgs, +0.6% of charge current), and its larger
* gate on nd made the regulated cascode ring near 1 MHz until Cg1 set its dominant pole. Copies for the other
* blocks keep MP0's W/L at 8u/4u: their mismatch moves a consumer's bias only.

.subckt fvc vdd vss iref vref phc phcb pht phtb phr sum ib_vco ib_pg ib_oa

* --- NMOS input: Iref into the diode MN0; a regulated-cascode copy into the PMOS reference.
XMN0 iref iref vss vss sg13_lv_nmos w=8u l=32u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ input diode: long for matching, weak inversion; the pin at 0.3 to 0.5 V
XMN1 nd iref vss vss sg13_lv_nmos w=8u l=32u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u     $ 1:1 copy; its drain nd held at MN0's Vds by MNr
XMN1c py g1 nd vss sg13_lv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u         $ cascode, its gate from MNr: py follows vdd 1:1, and nd must not
XMNr g1 nd vss vss sg13_lv_nmos w=8u l=32u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u       $ regulating amplifier, as MN0 at MN0's current: nd sits at MN0's Vgs
XCg1 g1 vss cap_cmim w=36.5u l=36.5u                                                        $ 2 pF: the regulated cascode's dominant pole, well under nd's (MNr's large gate), so it does not ring
XMN2 pc iref vss vss sg13_lv_nmos w=8u l=32u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u     $ copy for the cascode bias, MN0's twin: a 4u/16u copy carried 1.29 uA, RB dropped 0.16 V and left the PMOS mirrors out of saturation

* --- PMOS reference: mirror device MP0 under cascode MP0c (gate pc). The cascode bias pc is vdd - Vsg - IR
* from a second branch (MPB, RB, MN2), so every PMOS mirror device sits at Vsd near IR.
XMP0 pa py vdd vdd sg13_lv_pmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u      $ mirror device of every copy: wide for a low Vsg
XMP0c py pcf pa vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        $ cascode, as in every copy
XMPB pq pq vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u       $ MP0's W/L: pq one Vsg below vdd
XRB pq pc vss rppd w=0.5u l=240u                                                            $ 125 kohm: IR = 0.2 V, the mirrors' Vsd
* gate-line filters to vdd
XRF0 py pyf vss rppd w=0.5u l=960u                                                          $ 500 kohm
XCF0 pyf vdd cap_cmim w=36.5u l=36.5u                                                       $ 2 pF, with the mirror gates' own capacitance to vdd beside it
XRF1 pc pcf vss rppd w=0.5u l=480u                                                          $ 250 kohm
XCF1 pcf vdd cap_cmim w=25.8u l=25.8u                                                       $ 1 pF: tau 0.25 us on the cascode gates

* --- MNr's load: a 1:1 cascoded PMOS copy into g1, so that MNr's current, and nd with it, does not follow vdd
XMP5 pb5 pyf vdd vdd sg13_lv_pmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u     $ as MP0: MNr's load, 1:1
XMP5c g1 pcf pb5 vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        $ cascode, as MP0c
* Start-up: the loop MN1c, MP0, MP5, MNr also holds with no current at all. While nd is low (MN1c off), MSI
* is off, MPSU pulls x up and MSU lifts g1 until MN1c conducts; once nd stands near its Vgs, MSI holds x low
* and MSU is off with its gate under its source, so g1 carries no start-up current in operation.
XMPSU x pq vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ pull-up on x, about MPB's current x 0.3/8 (60 nA), from the branch that Iref sets alone
XMSI x nd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ senses nd: at its 0.3 to 0.45 V it sinks microamps, far more than MPSU gives
XMSU vdd x g1 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ lifts g1 and Cg1 within a microsecond at power-up

* --- charge branch, steered
XMP1 pb1 pyf vdd vdd sg13_lv_pmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u     $ 1:1 with MP0
XMP1c cn pcf pb1 vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        $ 1:1 with MP0c
* S1 is a transmission gate: at slow, 1.08 V an NMOS alone stops conducting above V_C1 = 0.4 V and a PMOS
* alone below 0.35 V. Both halves are short channel, since an off long-channel S1 leaks C1 into cn.
XMS1n cn phc c1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ NMOS half: the widest that the hold's leakage allows at fast (row fvc_droop); its drop's supply term lands on C1
XMS1p cn phcb c1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ PMOS half: drop under 0.16 V over 0 to 0.6 V at slow
XMS1b cn phcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ S1b: cn near vss between charges

* --- C1: two equal units, bottom plate on vss
XC1a c1 vss cap_cmim w=17.785u l=17.785u  $ half of C1: 2 x 477.2 fF and the drawn node's junctions, overlaps and wiring make 1.000 pF at typical
XC1b c1 vss cap_cmim w=17.785u l=17.785u  $ half of C1, the array's other centre unit

* --- S2 to sum: a T-switch (S2a, S2b; S2m holds the middle at vrb), a dummy on C1's side; S3 reset
XMS2a c1 pht s2m vss sg13_lv_nmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ S2, C1's side: mid channel, as 0.13u turns on too late at slow (DR-5); narrow, for little charge on C1
XMS2b s2m pht sum vss sg13_lv_nmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ S2, sum's side: the pair shares 98.9% of C1's charge within pht at slow
XMS2m s2m phtb vrb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the middle while S2 is off: S2b stands at 0 V, and S2a's leakage into the reset C1 comes from the buffer
XMS2d c1 phtb c1 vss sg13_lv_nmos w=0.95u l=0.3u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u       $ dummy: releases its channel onto C1 just before each share, as much as S2 leaves on C1 and in the middle together, and with the same growth with vdd (row supply_sensitivity)
XMS3 c1 phr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ S3: 3.4 kohm at slow (tau 3.4 ns in a 185 ns phr); narrow: leaks 0.26 nA at fast

* --- vrb: a unity-gain buffer of vref for the T-switch's middle (DR-29). S2 leaves about 1.5 fC a cycle in the
* middle, and S2a leaks into the reset C1 from it (4 nA at fast); the buffer's hold cap takes the spike and its
* output the DC, so the vref pin carries gate current only. Its offset (a few mV) costs nothing: S2b stays
* off with its gate 0.4 V under both of its ends. PMOS input, as vref is 0.4 V.
XMP6 pt6 pyf vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        $ tail: half MP0's W/L, about 0.8 uA; its accuracy does not matter
XMPBa dba vref pt6 vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u       $ input on vref (the non-inverting side)
XMPBb vrb vrb pt6 vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u        $ input on the output: unity gain
XMNBa dba dba vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ mirror diode: long, so the output side's higher Vds costs under a mV of offset
XMNBb vrb dba vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ mirror output
XCB vrb vss cap_cmim w=14u l=14u                                                             $ 0.3 pF hold: 1.5 fC is a 5 mV kick, back within 100 ns

* --- current outputs, each 1:1 with the reference
XMP2 pb2 pyf vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u     $ MP0's W/L: ib_vco, 1:1
XMP2c ib_vco pcf pb2 vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ cascode, as MP0c
XMP3 pb3 pyf vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u     $ MP0's W/L: ib_pg, 1:1
XMP3c ib_pg pcf pb3 vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ cascode, as MP0c
XMP4 pb4 pyf vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u     $ MP0's W/L: ib_oa, 1:1
XMP4c ib_oa pcf pb4 vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ cascode, as MP0c
* --- Power-up bypass of the gate-line filters: after power-up the filtered lines settle with RF0's time
* constant (about 2 us), and the clock followed them for 10 us. While the timer capacitor CT charges from a
* copy of MP0 (so the timer starts once the reference runs, late at slow where the regulated cascode starts
* slowly), tb is high and en low, and the transmission gates MB0 and MB1 short RF0 and RF1, so the lines settle
* with the bias. CT crosses the first inverter's threshold a few microseconds later; then both gates stay off
* (PMOS gate at vdd, NMOS gate at vss) and the filters work as before. From an operating point with the supply
* up, CT stands at vdd and the bypass is off.
XMPT ct pyf vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ timer current, a copy of MP0's (about 60 nA): it flows once the reference itself runs
XCT ct vss cap_cmim w=15u l=15u                                                            $ 0.35 pF: 0.6 V in about 3.5 us at 60 nA
XMTn1 tb ct vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ first inverter: long, so its crowbar current while CT ramps stays under a few uA
XMTp1 tb ct vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ first inverter, PMOS half
XMTn2 en tb vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ second inverter: long, so en moves in tens of ns and the gates' channel charge leaves mostly through py's diode
XMTp2 en tb vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ second inverter, PMOS half
XMB0n py tb pyf vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ bypass of RF0, NMOS half: long channel for its low Vth, as py sits 0.54 V under the gate at slow; 0.3u/0.13u halves barely conducted there
XMB0p py en pyf vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ bypass of RF0, PMOS half: its channel charge opposes the NMOS half's at release
XMB1n pc tb pcf vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ bypass of RF1, NMOS half: pc sits 0.3 to 0.5 V, where a PMOS alone would not conduct
XMB1p pc en pcf vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ bypass of RF1, PMOS half
.ends fvc
