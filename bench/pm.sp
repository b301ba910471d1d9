rhotick pm bench: op-amp phase margin in its integrator, transfer switch S2 closed and open, Tian loop break at inn
* Two copies of the op-amp with the integrator's C2 (circuit/integrator.sp, integ_c2), each on its own supply
* (0.5 ohm, 1 nH), its own 1.6 uA bias pin (100 Meg, 1 pF) and its own vref (0.4 V through 10 kohm):
*  _c: S2 closed (gate at vdd): C1 = 1 pF hangs on sum through S2's on-resistance; feedback C2/(C2 + C1 + Cin).
*  _o: S2 open (gate at vss): sum carries only S2's sum-side device, off, and the op-amp's input; feedback near 1.
* S2 is the converter's T-switch: S2a 1u/0.25u from C1 to the middle, S2b 2u/0.25u from the middle to sum, S2m
* 0.3u/0.13u holding the middle at vref while S2 is open, and the 0.8u/0.25u dummy on C1's side on the opposite
* phase, as in circuit/fvc.sp. vctl carries the ring's input, an NMOS gate of about 20 fF, and 10 fF of wire.
* Bench-only DC paths: 10 Mohm across C2 (the summing node has no DC path in use) and 10 Mohm from C1's top
* plate to vss (in use S3 or S1 sets it). They act below 20 kHz, three decades under the crossing; they are no
* larger because at 85 C a few nA of junction leakage on sum would move vctl by volts through 1 Gohm.
* Loop break (Tian): Vt between the op-amp's inn (a side) and sum (b side), It into sum. Run 1 injects a voltage,
* run 2 a current; with Tv = -v(b)/v(a) from run 1 and Ti = i_b/i_a from run 2, the loop gain is
* T = (Tv Ti - 1)/(Tv + Ti + 2). Its phase is unwrapped (cph) from 0.1 Hz, so a margin can not pass by wrapping.
* Prints pm_closed_deg, pm_open_deg and pm_deg, the worse of the two; with no unity-gain crossing it prints an
* error and no figure.
.include circuit/integrator.sp

* --- S2 closed ---
Vdd_c vs_c 0 {vdd}
Rs_c vs_c vl_c 0.5
Ls_c vl_c vdd_c 1n
Iib_c vdd_c ib_c 1.6u
Rib_c ib_c 0 100Meg
Cib_c ib_c 0 1p
Vref_c vr_c 0 0.4
Rref_c vr_c vref_c 10k
xoa_c vdd_c 0 vref_c inn_c vctl_c ib_c opamp
Vt_c inn_c sum_c dc 0 ac 1
It_c 0 sum_c dc 0 ac 0
xc2_c sum_c vctl_c 0 integ_c2
Rdc_c sum_c vctl_c 10Meg
XC1a_c c1_c 0 cap_cmim w=18.2u l=18.2u
XC1b_c c1_c 0 cap_cmim w=18.2u l=18.2u
Rc1_c c1_c 0 10Meg
XS2a_c c1_c vdd_c s2m_c 0 sg13_lv_nmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2b_c s2m_c vdd_c sum_c 0 sg13_lv_nmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS2m_c s2m_c 0 vref_c 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS2d_c c1_c 0 c1_c 0 sg13_lv_nmos w=0.8u l=0.25u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XG_c 0 vctl_c 0 0 sg13_lv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCw_c vctl_c 0 cparasitic c=10f

* --- S2 open ---
Vdd_o vs_o 0 {vdd}
Rs_o vs_o vl_o 0.5
Ls_o vl_o vdd_o 1n
Iib_o vdd_o ib_o 1.6u
Rib_o ib_o 0 100Meg
Cib_o ib_o 0 1p
Vref_o vr_o 0 0.4
Rref_o vr_o vref_o 10k
xoa_o vdd_o 0 vref_o inn_o vctl_o ib_o opamp
Vt_o inn_o sum_o dc 0 ac 1
It_o 0 sum_o dc 0 ac 0
xc2_o sum_o vctl_o 0 integ_c2
Rdc_o sum_o vctl_o 10Meg
XC1a_o c1_o 0 cap_cmim w=18.2u l=18.2u
XC1b_o c1_o 0 cap_cmim w=18.2u l=18.2u
Rc1_o c1_o 0 10Meg
XS2a_o c1_o 0 s2m_o 0 sg13_lv_nmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2b_o s2m_o 0 sum_o 0 sg13_lv_nmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS2m_o s2m_o vdd_o vref_o 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS2d_o c1_o vdd_o c1_o 0 sg13_lv_nmos w=0.8u l=0.25u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XG_o 0 vctl_o 0 0 sg13_lv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCw_o vctl_o 0 cparasitic c=10f

.control
save v(inn_c) v(sum_c) i(Vt_c) v(inn_o) v(sum_o) i(Vt_o) v(vctl_c) v(vctl_o)
* operating point: where vctl rests in each copy
op
let vctl_closed_v = v(vctl_c)
let vctl_open_v = v(vctl_o)
echo "vctl_closed_v = $&vctl_closed_v"
echo "vctl_open_v = $&vctl_open_v"
* run 1: voltage injection
ac dec 40 0.1 1G
let tv_c = -v(sum_c) / v(inn_c)
let tv_o = -v(sum_o) / v(inn_o)
* run 2: current injection into sum
alter Vt_c acmag = 0
alter Vt_o acmag = 0
alter It_c acmag = 1
alter It_o acmag = 1
ac dec 40 0.1 1G
* i(Vt) flows from inn through Vt into sum: i_a = -i(Vt) enters the op-amp's side, i_b = 1 + i(Vt) the rest
let ti_c = (1 + i(Vt_c)) / (-i(Vt_c))
let ti_o = (1 + i(Vt_o)) / (-i(Vt_o))
let t_c = (ac1.tv_c * ti_c - 1) / (ac1.tv_c + ti_c + 2)
let t_o = (ac1.tv_o * ti_o - 1) / (ac1.tv_o + ti_o + 2)
let tdb_c = db(t_c)
let tdb_o = db(t_o)
let tph_c = 180 / pi * cph(t_c)
let tph_o = 180 / pi * cph(t_o)
* the loop gains, for the datasheet's plot (scripts/plot_datasheet.py)
set wr_singlescale
set wr_vecnames
wrdata loopgain.txt tdb_c tph_c tdb_o tph_o
let t0_c = tdb_c[0]
let t0_o = tdb_o[0]
echo "t0_closed_db = $&t0_c"
echo "t0_open_db = $&t0_o"

* S2 closed: unity-gain crossing and phase there; every meas is tested before use
let ok = 1
let fu_c = -1
meas ac fu_c when tdb_c=0 fall=1
let ph0_c = tph_c[0]
if abs(ph0_c) > 45
  echo "error: the loop with S2 closed is not negative feedback at low frequency"
  let ok = 0
end
if fu_c > 0
  let phu_c = -1e6
  meas ac phu_c find tph_c at=fu_c
  if phu_c > -1e5
    let pm_closed_deg = 180 + phu_c
    * no second crossing: above three times fu the loop gain must stay under 0 dB
    let hf_c = real(frequency) gt 3 * fu_c
    let tdbhf_c = vecmax(real(tdb_c) * hf_c - 400 * (1 - hf_c))
    echo "t_above_3fu_closed_db = $&tdbhf_c"
    if tdbhf_c > 0
      echo "error: the loop gain with S2 closed rises above 0 dB again above its first crossing"
      let ok = 0
    end
    let fu_closed_mhz = fu_c / 1e6
    echo "pm_closed_deg = $&pm_closed_deg"
    echo "fu_closed_mhz = $&fu_closed_mhz"
  else
    echo "error: no phase at the unity-gain crossing (S2 closed)"
    let ok = 0
  end
else
  echo "error: no unity-gain crossing (S2 closed)"
  let ok = 0
end

* S2 open
let fu_o = -1
meas ac fu_o when tdb_o=0 fall=1
let ph0_o = tph_o[0]
if abs(ph0_o) > 45
  echo "error: the loop with S2 open is not negative feedback at low frequency"
  let ok = 0
end
if fu_o > 0
  let phu_o = -1e6
  meas ac phu_o find tph_o at=fu_o
  if phu_o > -1e5
    let pm_open_deg = 180 + phu_o
    * no second crossing: above three times fu the loop gain must stay under 0 dB
    let hf_o = real(frequency) gt 3 * fu_o
    let tdbhf_o = vecmax(real(tdb_o) * hf_o - 400 * (1 - hf_o))
    echo "t_above_3fu_open_db = $&tdbhf_o"
    if tdbhf_o > 0
      echo "error: the loop gain with S2 open rises above 0 dB again above its first crossing"
      let ok = 0
    end
    let fu_open_mhz = fu_o / 1e6
    echo "pm_open_deg = $&pm_open_deg"
    echo "fu_open_mhz = $&fu_open_mhz"
  else
    echo "error: no phase at the unity-gain crossing (S2 open)"
    let ok = 0
  end
else
  echo "error: no unity-gain crossing (S2 open)"
  let ok = 0
end

if ok > 0
  let pm_deg = pm_closed_deg
  if pm_open_deg < pm_closed_deg
    let pm_deg = pm_open_deg
  end
  echo "pm_deg = $&pm_deg"
else
  echo "error: no phase margin: a state above has no unity-gain crossing or no negative feedback"
end
.endc
.end
