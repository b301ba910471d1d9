* model converter bench: pulse generator and core at two clock periods, for the real-number model
* Run by bench/model.py after $SIGNOFF_HEADER and $SIGNOFF_NETLIST (pulsegen and core by name). Two copies,
* each on its own supply (0.5 ohm, 1 nH), its own Iref (1.6 uA from its supply into the iref pin, 100 Meg and
* 1 pF beside it to vss) and its own Vref (0.4 V through 10 kohm):
*   a  clocked at 480 ns x cmim_scale (2.083 MHz at typical): C1 ends its charge under Vref, vctl steps up
*   b  clocked at 520 ns x cmim_scale (1.923 MHz at typical): C1 ends its charge over Vref, vctl steps down
* The periods follow the corner's MIM factor, so they bracket the balance at every corner.
* The clock is real: a 50% square wave with 1 ns edges through 1 kohm into a kit buffer sg13g2_buf_1, whose
* output ck drives the pulse generator as div2 does in the IP; the phases are the pulse generator's own and
* the core's ib_pg biases it, as in the IP. Loads: the wire loads of circuit/rhotick.sp on ck, the phase
* lines and the bias lines; ib_vco into the vco's ib diode (2u/4u); vctl carries the vco's V-to-I gate (4u/1u)
* and 10 fF of wire.
* Start: the operating point with the supply up and ck high (so phr holds C1 empty and the pulse generator's
* latch is set), vctl at 0.6 V and sum at Vref; ck first falls at 20 ns.
* bench/model.py reads model_fvc.txt: V_C1 at the end of each charge phase, vctl's step per cycle and the
* phase edges; from the two periods it gives the converter's gain and offset against the half period and the
* integrator's step ratio and offset (the converter's balance point, measured).
* The core is its extracted netlist (signoff/rhotick.toml), where C1's node is xfvc_c1.
.param t0=20n ta={480n*cmim_scale} tb={520n*cmim_scale}

* ================= copy a: T = ta
Vdda vs_a 0 {vdd}
Rdda vs_a vl_a 0.5
Ldda vl_a vdd_a 1n
Iira vdd_a iref_a 1.6u
Rira iref_a 0 100Meg
Cira iref_a 0 1p
Vrefa vr_a 0 0.4
Rrefa vr_a vref_a 10k
Vck_a cks_a 0 pulse({vdd} 0 {t0} 1n 1n {ta/2-1n} {ta})
Rck_a cks_a cki_a 1k
Xbufa ck_a cki_a vdd_a 0 sg13g2_buf_1
xpa vdd_a 0 ck_a ib_pg_a phc_a phcb_a pht_a phtb_a phr_a phrb_a pulsegen
xca vdd_a 0 iref_a vref_a phc_a phcb_a pht_a phtb_a phr_a vctl_a ib_vco_a ib_pg_a core
XLva ib_vco_a ib_vco_a 0 0 sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ the vco's ib diode
XGa 0 vctl_a 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u           $ the vco's V-to-I gate
XWa1 vctl_a 0 cparasitic c=10f
XWa2 ib_vco_a 0 cparasitic c=10f
XWa3 ib_pg_a 0 cparasitic c=10f
XWa4 ck_a 0 cparasitic c=10f
XWa5 phc_a 0 cparasitic c=10f
XWa6 phcb_a 0 cparasitic c=10f
XWa7 pht_a 0 cparasitic c=10f
XWa8 phtb_a 0 cparasitic c=10f
XWa9 phr_a 0 cparasitic c=10f
XWa10 phrb_a 0 cparasitic c=2f

* ================= copy b: T = tb
Vddb vs_b 0 {vdd}
Rddb vs_b vl_b 0.5
Lddb vl_b vdd_b 1n
Iirb vdd_b iref_b 1.6u
Rirb iref_b 0 100Meg
Cirb iref_b 0 1p
Vrefb vr_b 0 0.4
Rrefb vr_b vref_b 10k
Vck_b cks_b 0 pulse({vdd} 0 {t0} 1n 1n {tb/2-1n} {tb})
Rck_b cks_b cki_b 1k
Xbufb ck_b cki_b vdd_b 0 sg13g2_buf_1
xpb vdd_b 0 ck_b ib_pg_b phc_b phcb_b pht_b phtb_b phr_b phrb_b pulsegen
xcb vdd_b 0 iref_b vref_b phc_b phcb_b pht_b phtb_b phr_b vctl_b ib_vco_b ib_pg_b core
XLvb ib_vco_b ib_vco_b 0 0 sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XGb 0 vctl_b 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XWb1 vctl_b 0 cparasitic c=10f
XWb2 ib_vco_b 0 cparasitic c=10f
XWb3 ib_pg_b 0 cparasitic c=10f
XWb4 ck_b 0 cparasitic c=10f
XWb5 phc_b 0 cparasitic c=10f
XWb6 phcb_b 0 cparasitic c=10f
XWb7 pht_b 0 cparasitic c=10f
XWb8 phtb_b 0 cparasitic c=10f
XWb9 phr_b 0 cparasitic c=10f
XWb10 phrb_b 0 cparasitic c=2f

.ic v(vctl_a)=0.6 v(xca.sum)=0.4 v(xca.xfvc_c1)=0 v(vctl_b)=0.6 v(xcb.sum)=0.4 v(xcb.xfvc_c1)=0

.control
save v(ck_a) v(phc_a) v(pht_a) v(phr_a) v(xca.xfvc_c1) v(vctl_a) v(ck_b) v(phc_b) v(pht_b) v(phr_b) v(xcb.xfvc_c1) v(vctl_b)
* four cycles of copy b at the slow corner's factor (1.1), 20 ns + 4 x 572 ns, and 50 ns more: the first
* cycle carries the start from the operating point, the next three are read
tran 0.5n 2.36u 0 2n
set wr_singlescale
set wr_vecnames
wrdata model_fvc.txt v(ck_a) v(phc_a) v(pht_a) v(phr_a) v(xca.xfvc_c1) v(vctl_a) v(ck_b) v(phc_b) v(pht_b) v(phr_b) v(xcb.xfvc_c1) v(vctl_b)
.endc
.end
