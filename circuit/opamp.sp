* opamp: PMOS-input folded-cascode op-amp with wide-swing cascode mirrors, a PMOS common-source second stage
* and Miller compensation through a nulling resistor. inp is the non-inverting input. 1.6 uA is sourced into ib.
* Bias units: NMOS 2u/2u and PMOS 4u/1u, 1.6 uA each; every copy is whole units.
* The second stage is a PMOS, so the first stage's output o1 rests near the mirror's diode node g7 (within
* 0.1 V at every corner): the systematic offset (g7 - o1)/A1 stays under 0.2 mV, and o1 leaves the NMOS
* cascode XN6 and the PMOS cascode XP10 each more than 0.2 V of Vds from 1.08 V (ss, -40 C) to 1.32 V (ff, 85 C).
.subckt opamp vdd vss inp inn out ib
* --- bias ---
XMB ib ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ ib diode, 0.4 uA/sq: the pin sits near vss, 0.24 V (ff, 85 C) to 0.38 V (ss, -40 C)
XMBP vcp ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit copy of ib: pulls the PMOS cascode bias line through XRP
XPB vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ PMOS unit diode: vbp for the tail
XPBN vcn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ PMOS unit copy: feeds the NMOS cascode bias branch
XMC xn xn vss vss sg13_lv_nmos w=1.6u l=1u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  $ 1 uA/sq like the NMOS cascodes, so vcn sits one cascode Vgs above XRN's drop
XRP vbp vcp vss rppd w=0.5u l=240u  $ about 125 kohm: 1.6 uA x R = 0.2 V, the PMOS mirror's Vsd
XRN vcn xn vss rppd w=0.5u l=320u  $ about 166 kohm: 1.6 uA x R = 0.27 V, the folding sinks' Vds, above their 0.17 V Vdsat at ff
* --- first stage ---
XP0_1 tail vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ tail: 5 PMOS units = 8 uA; gm1 = 2 pi GBW Cc
XP0_2 tail vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ unit 2 of 5
XP0_3 tail vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ unit 3 of 5
XP0_4 tail vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ unit 4 of 5
XP0_5 tail vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ unit 5 of 5
XP1_1 f1 inn tail tail sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ input pair 4 x 5u/1u a side, 4 uA in weak inversion: low Vsg keeps the tail's Vsd at 0.2 V at ss, 1.08 V, -40 C; bulk on its source
XP1_2 f1 inn tail tail sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ unit 2 of 4
XP1_3 f1 inn tail tail sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ unit 3 of 4
XP1_4 f1 inn tail tail sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ unit 4 of 4
XP2_1 f2 inp tail tail sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ input pair, matched to XP1
XP2_2 f2 inp tail tail sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ unit 2 of 4
XP2_3 f2 inp tail tail sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ unit 3 of 4
XP2_4 f2 inp tail tail sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ unit 4 of 4
XN3_1 f1 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ folding sink: 5 NMOS units = 8 uA, L = 2u for output resistance
XN3_2 f1 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 2 of 5
XN3_3 f1 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 3 of 5
XN3_4 f1 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 4 of 5
XN3_5 f1 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 5 of 5
XN4_1 f2 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ folding sink, matched to XN3
XN4_2 f2 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 2 of 5
XN4_3 f2 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 3 of 5
XN4_4 f2 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 4 of 5
XN4_5 f2 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 5 of 5
XN5 g7 vcn f1 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ NMOS cascode, 4 uA at 1 uA/sq; L = 1u for gm*ro
XN6 o1 vcn f2 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ NMOS cascode, matched to XN5
XP7_1 c7 g7 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ PMOS mirror: 2 PMOS units at 4 uA
XP7_2 c7 g7 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ unit 2 of 2
XP8_1 c8 g7 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ PMOS mirror output, matched to XP7
XP8_2 c8 g7 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ unit 2 of 2
XP9_1 g7 vcp c7 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ PMOS cascode of the wide-swing mirror; mid L for gm*ro
XP9_2 g7 vcp c7 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ unit 2 of 2
XP10_1 o1 vcp c8 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ PMOS cascode, matched to XP9
XP10_2 o1 vcp c8 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ unit 2 of 2
* --- second stage ---
XP11 out o1 vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ common source, 24 uA: gm2 about 0.28 mS for a second pole above 2.5 x the crossing with 1 pF of load; short L keeps o1's load small (2.4 um2 of gate) and its Vsg about 0.08 V above the mirror's
XN12_1 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ second-stage sink: 15 NMOS units = 24 uA
XN12_2 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 2 of 15
XN12_3 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 3 of 15
XN12_4 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 4 of 15
XN12_5 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 5 of 15
XN12_6 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 6 of 15
XN12_7 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 7 of 15
XN12_8 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 8 of 15
XN12_9 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 9 of 15
XN12_10 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 10 of 15
XN12_11 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 11 of 15
XN12_12 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 12 of 15
XN12_13 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 13 of 15
XN12_14 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 14 of 15
XN12_15 out ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit 15 of 15
XRZ o1 rz vss rppd w=0.5u l=20u  $ nulling resistor, about 10 kohm = 3 / gm2: a left-half-plane zero near 40 MHz that lifts the phase at the crossing
XCC rz out cap_cmim w=19.5u l=19.5u  $ Miller Cc 0.57 pF: GBW = gm1/(2 pi Cc) about 21 MHz loaded; bottom plate on the low-impedance out
.ends opamp
