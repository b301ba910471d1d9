* opamp: PMOS-input folded-cascode op-amp with wide-swing cascode mirrors, a PMOS common-source second stage
* and Miller compensation through a nulling resistor. inp is the non-inverting input. 1.6 uA is sourced into ib.
* Bias units: NMOS 2u/2u and PMOS 4u/1u, 1.6 uA each; every copy is whole units, written as one device
* whose fingers (ng) are the units.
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
XP0 tail vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=5 ad=6.8p as=6.8p pd=43.4u ps=43.4u  $ tail: 5 PMOS units = 8 uA; gm1 = 2 pi GBW Cc
XP1 f1 inn tail tail sg13_lv_pmos w=20u l=1u ng=4 ad=6.8p as=6.8p pd=42.72u ps=42.72u  $ input pair 4 x 5u/1u a side, 4 uA in weak inversion: low Vsg keeps the tail's Vsd at 0.2 V at ss, 1.08 V, -40 C; bulk on its source
XP2 f2 inp tail tail sg13_lv_pmos w=20u l=1u ng=4 ad=6.8p as=6.8p pd=42.72u ps=42.72u  $ input pair, matched to XP1
XN3 f1 ib vss vss sg13_lv_nmos w=10u l=2u ng=5 ad=3.4p as=3.4p pd=23.4u ps=23.4u  $ folding sink: 5 NMOS units = 8 uA, L = 2u for output resistance
XN4 f2 ib vss vss sg13_lv_nmos w=10u l=2u ng=5 ad=3.4p as=3.4p pd=23.4u ps=23.4u  $ folding sink, matched to XN3
XN5 g7 vcn f1 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ NMOS cascode, 4 uA at 1 uA/sq; L = 1u for gm*ro
XN6 o1 vcn f2 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ NMOS cascode, matched to XN5
XP7 c7 g7 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u  $ PMOS mirror: 2 PMOS units at 4 uA
XP8 c8 g7 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u  $ PMOS mirror output, matched to XP7
XP9 g7 vcp c7 vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u  $ PMOS cascode of the wide-swing mirror; mid L for gm*ro
XP10 o1 vcp c8 vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u  $ PMOS cascode, matched to XP9
* --- second stage ---
XP11 out o1 vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ common source, 24 uA: gm2 about 0.28 mS for a second pole above 2.5 x the crossing with 1 pF of load; short L keeps o1's load small (2.4 um2 of gate) and its Vsg about 0.08 V above the mirror's
XN12 out ib vss vss sg13_lv_nmos w=30u l=2u ng=15 ad=10.2p as=10.2p pd=70.2u ps=70.2u  $ second-stage sink: 15 NMOS units = 24 uA
XRZ o1 rz vss rppd w=0.5u l=20u  $ nulling resistor, about 10 kohm = 3 / gm2: a left-half-plane zero near 40 MHz that lifts the phase at the crossing
XCC rz out cap_cmim w=19.5u l=19.5u  $ Miller Cc 0.57 pF: GBW = gm1/(2 pi Cc) about 21 MHz loaded; bottom plate on the low-impedance out
.ends opamp
