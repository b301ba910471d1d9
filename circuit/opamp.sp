* opamp: PMOS-input folded-cascode op-amp whose mirror sits on the NMOS side, an NMOS common-source second
* stage and Miller compensation through a nulling resistor. inp is the non-inverting input. 1.6 uA is sourced
* into ib.
* Supply rejection (the plan's design review, DR-18): every node that the output stage answers to is referred
* to vss. The folding sinks XN3/XN4 are the mirror (a cascoded NMOS mirror), so the first stage's output o1
* follows vss; the second stage is an NMOS from vss with its Miller capacitor to o1, so at the supply ripple's
* frequency, inside and above the loop's band, out is held to vss. Every PMOS is a current source from vdd with
* its gate on a line referred to vdd (vbp, vcp), so its current does not follow vdd; what the PMOS sources of
* the two branches share in common the NMOS mirror subtracts.
* Bias units: NMOS 2u/2u and PMOS 4u/1u, 1.6 uA each; every PMOS copy is whole units, written as one device
* whose fingers (ng) make up the units.
* Matched pairs (XP1/XP2, XN3/XN4, XP7/XP8) have eight fingers a side, drawn as finger pairs that share
* their drain strip, in the order D A B B A A B B A D (the plan's design review, DR-25), so both sides have
* four inner drain strips of one size and the outer strips and end dummies are on the common source.
.subckt opamp vdd vss inp inn out ib
* --- bias ---
XMB ib ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ ib diode, 0.4 uA/um2: the pin sits near vss, 0.24 V (ff, 85 C) to 0.38 V (ss, -40 C)
XMBP vcp ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit copy of ib: pulls the PMOS cascode bias line through XRP
XPB vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ PMOS unit diode: vbp, referred to vdd, for the tail and every PMOS source
XRP vbp vcp vss rppd w=0.5u l=240u  $ about 125 kohm: 1.6 uA x R = 0.2 V, the PMOS sources' Vsd; vcp follows vdd with vbp
* --- first stage ---
XP0 tail vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=5 ad=6.8p as=6.8p pd=43.4u ps=43.4u  $ tail: 5 PMOS units = 8 uA; gm1 sets GBW with Cc
XP1 f1 inn tail tail sg13_lv_pmos w=20u l=1u ng=8 ad=6.8p as=6.8p pd=45.44u ps=45.44u  $ input pair, 8 x 2.5u/1u a side, 4 uA in weak inversion: low Vsg keeps the tail's Vsd above 0.2 V at ss, 1.08 V, -40 C; bulk on its source
XP2 f2 inp tail tail sg13_lv_pmos w=20u l=1u ng=8 ad=6.8p as=6.8p pd=45.44u ps=45.44u  $ input pair, matched to XP1
XN3 f1 f1 vss vss sg13_lv_nmos w=16u l=2u ng=8 ad=5.44p as=5.44p pd=37.44u ps=37.44u  $ mirror diode and folding sink, 8.8 uA: W/L = 8 in weak inversion keeps f1 low (0.24 V ff to 0.37 V ss), so o1 has room above f2; 2u for its output resistance; 32 um2 of gate a side puts the mirror's pole above 100 MHz
XN4 f2 f1 vss vss sg13_lv_nmos w=16u l=2u ng=8 ad=5.44p as=5.44p pd=37.44u ps=37.44u  $ mirror output and folding sink, matched to XN3
XN5 gn gn f1 vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ cascode diode of the mirror, 4.8 uA: sets gn, the cascode gate, one Vgs above f1, so f2 sits at f1 and XN3/XN4 see one Vds
XN6 o1 gn f2 vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ NMOS cascode, matched to XN5; 2u for gm*ro, the first stage's gain is set on this side
XP7 c7 vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=8 ad=4.08p as=4.08p pd=29.44u ps=29.44u  $ PMOS source: 3 units = 4.8 uA into the left branch
XP8 c8 vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=8 ad=4.08p as=4.08p pd=29.44u ps=29.44u  $ PMOS source into o1, matched to XP7
XP9 gn vcp c7 vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u  $ PMOS cascode; mid L for gm*ro; its Vsd (0.16 V at ss, -40 C) is what is left between vdd and gn
XP10 o1 vcp c8 vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u  $ PMOS cascode, matched to XP9
* --- second stage ---
XN11 out o1 vss vss sg13_lv_nmos w=1.5u l=0.5u ng=2 ad=0.51p as=0.51p pd=4.36u ps=4.36u  $ common source from vss, 24 uA: W/L = 3 and 0.5u (higher Vth than a long device) hold o1 at 0.49 V (ff) to 0.59 V (ss), 0.22 V above f2 for XN6; gm2 about 0.2 mS
XP12 out vbp vdd vdd sg13_lv_pmos w=60u l=1u ng=15 ad=20.4p as=20.4p pd=130.2u ps=130.2u  $ second-stage load: 15 PMOS units = 24 uA, gate on vbp so its current does not follow vdd; out reaches vdd - 0.03 V
XRZ o1 rz vss rppd w=0.5u l=40u  $ nulling resistor, about 21 kohm, four times 1/gm2: a left-half-plane zero near 20 MHz that lifts the phase at the crossing
XCC rz out cap_cmim w=19.5u l=19.5u  $ Miller Cc 0.57 pF: GBW = gm1/(2 pi Cc) about 20 MHz loaded; bottom plate on the low-impedance out
.ends opamp
