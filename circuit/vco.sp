* vco: five-stage current-starved ring, 4 MHz at lock, running faster as vctl falls (Kvco < 0).
* Ports: vdd vss vctl (integrator output) ib (1.6 uA sourced into the pin by the converter) ck4 (ring
* clock to div2).
*
* Input filter. vctl reaches the V-to-I gate vg through rppd and a cap_cmim to vss, a pole near 0.6 MHz:
* the op-amp's output follows vdd at the supply ripple's 3.3 MHz, and the ring, with its steep slope, turns
* vctl's mean over a period into period (the plan's design review, DR-18). The pole passes the
* integrator's once-a-cycle step within the cycle (tau 265 ns against 500 ns), and the gate draws no DC.
*
* Bias. ib enters an NMOS diode. Two matched degenerated NMOS followers turn voltages into currents:
* A (gate vg) sinks I_A = (vg - Vgs_A)/Ra from a PMOS diode (pv); B (gate vx = ib x Rx, a fixed
* internal voltage) sinks I_B = (vx - Vgs_B)/Rb from node y. At y a copy of ib (I0', 1.44 uA) and I_B
* are sunk and the PMOS copy of I_A is sourced: the PMOS diode pr at y carries I0' + I_B - I_A, and
* none once I_A exceeds I0' + I_B. That remainder and a floor current (ib / 4, independent of vctl,
* DR-1) add in the NMOS diode nst; pst is its PMOS twin. nst and pst gate the starving devices of
* every stage, so the ring current is I0' + I_B - I_A + I_floor: vctl up, ring slower.
* Slope (the architecture, Loop gain per cycle; DR-14): the loop removes g = 0.08 /V x |dlnf/dvctl| of its
* error a cycle, so the ring's slope at lock sets how fast every record settles. |dlnf/dvctl| is
* (1/(Ra + 1/gm_A)) over the ring current at lock; Ra of 450 squares (about 117 kohm) gives about 4.6 /V at
* typical and 4.1 /V at fast, where the ring's lock current is largest (g 0.33 to 0.39).
* Range: at vctl = 0.25 V A is nearly off, so the ring's maximum is I0' + I_B + I_floor, 1.8 to 2.2 times
* its lock current; with the slope above that puts the lock 0.2 to 0.3 V above 0.25 V (0.52 V typical,
* 0.54 V slow, 0.44 V fast in a DC study of the ring current, 2026-12-24, schematic), inside the op-amp's
* output range, and the maximum under 2.5 f0 (DR-2) and over 1.6 f0 (DR-21).
* Why B: the threshold of A moves the curve along vctl by about 0.19 V between the slow and fast
* corners; B's threshold moves I_B by the same voltage over Rb, so the lock point moves by 0.1 V over the
* three corners where A alone would move it twice as far, and the ring's maximum rises at the fast corner,
* where the ring needs more current for 4 MHz.
* The stage delay is C times the swing to the next stage's threshold over the starved current, so
* the period follows C (cap_cmim, tracking C1's corner) and barely follows vdd (DR-9).
.subckt vco vdd vss vctl ib ck4

* --- reference, floor and vx --------------------------------------------------------------------
* ib diode: long channel (l=4u) for matching with its copies; W/L = 1/2 puts the pin near 0.3 V
* (above 0.15 V at fast, below vdd - 0.4 V at slow).
XMib ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* I0': a 0.9 copy of ib (1.44 uA), sunk from the subtraction node y; with I_B it sets the ring's
* maximum and, against I_A, the lock point.
XMn0 y ib vss vss sg13_lv_nmos w=1.8u l=4u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
* 1:1 copy of ib into the PMOS diode p0, the reference of the floor and of vx.
XMnf p0 ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* p0: PMOS diode of four 2u/2u fingers; the floor copy is one such finger (ib / 4 = 0.4 uA), so the
* ratio is set by finger count, not by a narrow device.
XMp0 p0 p0 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* Floor: one finger of p0 into nst.
XMpf nst p0 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* vx: a 1:1 copy of ib (the same four fingers as p0) into Rx.
XMpx vx p0 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* Rx: rppd, 980 squares, about 255 kohm: vx near 0.45 V (0.43 V fast, 0.46 V slow).
XRx vx vss vss rppd w=0.5u l=490u
* vx filter: 5u x 5u cap_cmim (about 38 fF) to vss, a pole near 16 MHz against the copy's edges.
XCvx vx vss cap_cmim w=5u l=5u

* --- V-to-I (A), threshold replica (B) and subtraction ----------------------------------------------
* Input filter: rppd, 510 squares (about 133 kohm), and a 36.5u x 36.5u cap_cmim (about 2 pF, bottom
* plate on vss), a pole near 0.6 MHz.
XRf vctl vg vss rppd w=0.5u l=255u
XCf vg vss cap_cmim w=36.5u l=36.5u
* A: wide (W/L = 4) so its Vgs stays near threshold and 1/gm small beside Ra; I_A = (vg - Vgs_A)/Ra.
XMv pv vg rs vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Ra: rppd, 450 squares, about 117 kohm: |dlnf/dvctl| near 4.6 /V at lock at typical (above).
XRdeg rs vss vss rppd w=0.5u l=225u
* B: the geometry of A, so its Vgs tracks A's; gate at vx, drain on y.
XMB y vx rb vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Rb: rppd, 600 squares, about 156 kohm; with I0' it sets the ring's maximum (I_B about 1.2 uA at
* typical), and its threshold term lifts I_B at the fast corner, whose ring needs more current.
XRb rb vss vss rppd w=0.5u l=300u
* pv: PMOS diode taking I_A (up to about 6 uA at vdd - 0.2 V); wide (W/L = 8) for a small Vsg, so pv
* stays high enough for rs.
XMpv pv pv vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 1:1 copy of I_A into y.
XMpy y pv vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* pr: PMOS diode at y carrying the remainder I0' + I_B - I_A; it turns off when I_A exceeds I0' + I_B.
XMpr y y vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 1:1 copy of the remainder into nst.
XMpr2 nst y vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* --- starving gate lines -------------------------------------------------------------------------
* nst: NMOS diode carrying remainder + floor; same geometry as the NMOS starving devices (1:1).
XMnst nst nst vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Copy of nst into the PMOS diode pst.
XMnp pst nst vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pst: PMOS diode, same geometry as the PMOS starving devices (1:1).
XMpst pst pst vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Decoupling of the gate lines against the kick of ten starving drains: 5u x 5u cap_cmim
* (about 38 fF), bottom plate on the rail each line is referred to.
XCpst pst vdd cap_cmim w=5u l=5u
XCnst nst vss cap_cmim w=5u l=5u
* Wire loads: each gate line runs along the five stages, about 40 um.
XCwpst pst vss cparasitic c=4f
XCwnst nst vss cparasitic c=4f

* --- ring ----------------------------------------------------------------------------------------
* Each stage: PMOS starving device (copy of pst), PMOS and NMOS switches, NMOS starving device
* (copy of nst). Switches are short channel, 0.5u/1u: their gates are a small part of the load.
* Starving devices copy the diodes 1:1 and stay saturated with about 0.1 V across them.
* Why each load is split between the rails: a falling node turns the next stage's PMOS switch on near
* vdd - |Vthp|, a rising one its NMOS switch near Vthn. With the whole load to vss a supply step moved the
* PMOS switching point and not the falling node, so a ripple edge that met a falling input moved that edge by
* the step over the node's slew (30 mV over about 22 mV/ns at slow, about 1.4 ns), and one that met a rising
* input moved nothing: the ring turned the 3.3 MHz ripple into period at its beat with the ring. With half the
* load on each rail a step moves every node by half of it, against either switching point alike, so no edge
* depends on which stage is switching. Ring alone under the ripple at slow (2026-12-24, schematic): largest
* period move 0.39% before, 0.15% after; bench vco's figures, the static S among them, did not move
* (doc/notes.md, "Ripple at slow: the switching points of the ring and the pulse generator").
* Load of each stage: two cap_cmim of 3.875u x 3.875u, one to vss and one (bottom plate) to vdd, together
* the 46 fF of the single 5.5u x 5.5u of before (most of the node's capacitance, so the period tracks the MIM
* corner as C1 does), 2 fF of wire, and one gate pair of the input size of
* sg13g2_buf_1 (n 0.55u, p 0.84u): on stage 5 the output inverter, on stages 1 to 4 a dummy pair
* with drains and sources on their rails, the same gate load without edges or crowbar current.
* stage 1: o5 -> o1
XMps1 sp1 pst vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpw1 o1 o5 sp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnw1 o1 o5 sn1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMns1 sn1 nst vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XC1 o1 vss cap_cmim w=3.875u l=3.875u
XC1d o1 vdd cap_cmim w=3.875u l=3.875u
XLn1 vss o1 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XLp1 vdd o1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XCw1 o1 vss cparasitic c=2f
* stage 2: o1 -> o2
XMps2 sp2 pst vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpw2 o2 o1 sp2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnw2 o2 o1 sn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMns2 sn2 nst vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XC2 o2 vss cap_cmim w=3.875u l=3.875u
XC2d o2 vdd cap_cmim w=3.875u l=3.875u
XLn2 vss o2 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XLp2 vdd o2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XCw2 o2 vss cparasitic c=2f
* stage 3: o2 -> o3
XMps3 sp3 pst vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpw3 o3 o2 sp3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnw3 o3 o2 sn3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMns3 sn3 nst vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XC3 o3 vss cap_cmim w=3.875u l=3.875u
XC3d o3 vdd cap_cmim w=3.875u l=3.875u
XLn3 vss o3 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XLp3 vdd o3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XCw3 o3 vss cparasitic c=2f
* stage 4: o3 -> o4
XMps4 sp4 pst vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpw4 o4 o3 sp4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnw4 o4 o3 sn4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMns4 sn4 nst vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XC4 o4 vss cap_cmim w=3.875u l=3.875u
XC4d o4 vdd cap_cmim w=3.875u l=3.875u
XLn4 vss o4 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XLp4 vdd o4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XCw4 o4 vss cparasitic c=2f
* stage 5: o4 -> o5; its buffer drives ck4
XMps5 sp5 pst vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpw5 o5 o4 sp5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnw5 o5 o4 sn5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMns5 sn5 nst vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XC5 o5 vss cap_cmim w=3.875u l=3.875u
XC5d o5 vdd cap_cmim w=3.875u l=3.875u
* Output: an inverter of the dummies' geometry (so stage 5 sees the same load) restores the slow
* ring edge before the kit buffer, which drives ck4 and div2's flip-flop with sharp edges.
XI5n ckr o5 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XI5p ckr o5 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XB5 ck4 ckr vdd vss sg13g2_buf_1
XCw5 o5 vss cparasitic c=2f
.ends vco
