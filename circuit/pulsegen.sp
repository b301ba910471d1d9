* pulsegen: the converter's three phases from the 2 MHz clock ck.
*
*   phc = ck low, delayed by d (about 10 ns) on both edges. The two edges come from two identical
*         delay cells that each delay a RISING input (ckb for ck falling, ckd for ck rising), so both
*         edges pass the same devices in the same direction; a NAND latch joins them.
*   pht = from gap1 after phc ends, for about 40 ns, cut off when ck falls.
*   phr = from gap2 after pht ends until ck falls; the next phc begins d later.
*
* Every delay is a capacitor discharged by a copy of ib (1.6 uA) from vdd down to the threshold of a
* small inverter, t = C (vdd - Vinv) / ib, so a delay scales with the cap_cmim corner and ib alone.
* A falling input precharges its cell in well under 1 ns, so the whole chain resets as soon as ck falls.
* No cell draws static current: the starving NMOS only conducts while its node discharges.
*
* Ports: ck (clock in), ib (1.6 uA sourced into this pin), phc/phcb (S1, S1b), pht/phtb (S2, S2's
* dummy), phr/phrb (S3).

* ---------------------------------------------------------------------------------------------
* pg_dly: rising-edge delay, fast reset. in rises: x falls at ib/C, out rises when x crosses the
* threshold of the first inverter. in falls: x is precharged, out falls within a few gate delays.
* cw sets the cap_cmim side (square), so the delay.
.subckt pg_dly in out outb nb vdd vss cw=4u
XMP0 x in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ precharge: 30 fF in < 0.3 ns
XMN0 x in m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ switch on top keeps m's step small
XMN1 m nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ 1:1 copy of the ib diode
XC0 x vss cap_cmim w={cw} l={cw}                                                          $ timing capacitor, tracks C1's corner
XCw x vss cparasitic c=2f                                                                 $ wire
* threshold inverter: narrow, long devices limit the crowbar current while x ramps through it
XMP1 xb x vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ crowbar < 5 uA
XMN2 xb x vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ crowbar < 5 uA
XI0 outb xb vdd vss sg13g2_inv_1                                                          $ sharpens the edge
XI1 out outb vdd vss sg13g2_inv_1
.ends pg_dly

* ---------------------------------------------------------------------------------------------
.subckt pulsegen vdd vss ck ib phc phcb pht phtb phr phrb
* bias: ib into an NMOS diode; every delay cell's starving NMOS copies its gate line
XMB ib ib vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         $ 0.36 V at 1.6 uA (0.30 to 0.43 V over corners)
XCB ib vss cap_cmim w=5u l=5u                                                             $ 37 fF: holds nb against the copies' gate kicks

* clock: ckb rises when ck falls, ckd rises when ck rises; one inverter apart (tens of ps)
XI0 ckb ck vdd vss sg13g2_inv_1
XI1 ckd ckb vdd vss sg13g2_inv_1

* phc: two identical d cells (about 10 ns) and a NAND latch
XDF ckb df sn ib vdd vss pg_dly cw=3.3u                   $ ck falling + d (11 ns): sets phc
XDR ckd dr rn ib vdd vss pg_dly cw=3.3u                   $ ck rising + d (11 ns): resets phc
XL0 q sn qb vdd vss sg13g2_nand2_1
XL1 qb rn q vdd vss sg13g2_nand2_1
XO0 phcb q vdd vss sg13g2_inv_1                           $ drives S1b
XO1 phc qb vdo vss sg13g2_inv_1                           $ drives S1, from the filtered rail vdo (below)
* vdo: phc's high level, S1's NMOS gate through the charge phase. At slow S1's NMOS half carries much of the
* charge current near the phase's end, so its drop, and with it the charge branch's node, followed the supply
* ripple on phc's level (the pulse generator's output drivers on a quiet supply in the loop at slow took its
* term from 0.51 to 0.20 mV; doc/notes.md, "Ripple at slow: the switching points of the ring and the pulse
* generator"). rppd and cap_cmim, tau 0.5 us: the 3.3 MHz ripple reaches phc at about a tenth. The driver
* draws only phc's charge, about 20 fF x vdd a cycle (40 nA at 2 MHz): by estimate vdo sits about 4 mV
* under vdd.
XRo vdd vdo vss rppd w=0.5u l=192u                                                        $ 384 squares, about 100 kohm
XCo vdo vss cap_cmim w=57.7u l=57.7u                                                      $ about 5 pF

* pht: gap1 after phc ends, then about 40 ns, cut off by ck
XG1 dr b b_n ib vdd vss pg_dly cw=2.3u                    $ gap1, about 7 ns
XDT b c c_n ib vdd vss pg_dly cw=7.6u                    $ pht width, about 40 ns
XA0 phtb b c_n ckd vdd vss sg13g2_nand3_1
XO2 pht phtb vdd vss sg13g2_inv_1                         $ drives S2; phtb drives its dummy

* phr: gap2 after pht ends, until ck falls
XG2 c e e_n ib vdd vss pg_dly cw=2.3u                    $ gap2, about 7 ns
XA1 phrb e ckd vdd vss sg13g2_nand2_1
XO3 phr phrb vdd vss sg13g2_inv_1                         $ drives S3

* estimated wire loads on the outputs
XW0 phc vss cparasitic c=5f
XW1 phcb vss cparasitic c=5f
XW2 pht vss cparasitic c=5f
XW3 phtb vss cparasitic c=5f
XW4 phr vss cparasitic c=5f
XW5 phrb vss cparasitic c=5f
.ends pulsegen
