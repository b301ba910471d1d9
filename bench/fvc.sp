fvc bench: mirror error, charge sharing, injection, S2's charge, droop, sum's leakage and current of the converter
* Four copies of fvc, each with its own supply and its own Iref (1.6 uA from its supply, 100 Meg and 1 pF
* beside it to vss). Each supply is the SoC's shared domain, as in the loop benches (the plan's design
* review, DR-15): the source, the package lead (0.5 ohm, 1 nH), the domain's decoupling (1 nF with 0.1 ohm,
* a bench element) and 1 ohm of grid to the pin. The converters' supplies stand at vdd from the operating
* point on, so their bias starts settled; the pulse generators' supply ramps from 0 in 0.2 us (their latches
* start from the ramp) and ck runs from 0.5 us.
*   xf  main: phases from the real pulsegen at 2 MHz. Gives the injection on C1, the step that S2 leaves on
*       C1 (s2_left_mv), C1 with its node's parasitics (c1_node_pf) and the current (idd_ua, Iref
*       included), in the cycle whose ck falls at
*       7.25 us: the bias lines move when the phases start, and settle with a time constant near 2 us at
*       slow (the gate-line filters). In a design run at slow (2026-12-24, this start on bare leads) that
*       cycle read c1_node_pf and idd_ua within 0.1% of the values that they approach and inject_mv within
*       0.001 mV; a ramp of the converter's own supply, as before, left them 0.5% off at 12.25 us.
*   xf  also the vref pin's average current over those two cycles (vref_pin_na): the pin feeds gates only
*       once S2's middle has its own buffer (DR-29).
*   xq  S1 and S3 held off, C1 started at Vref, so that C1 and sum meet at Vref at every pht: S2's net charge
*       into sum a cycle at V_C1 = Vref (s2_net_fc), from the average current of sum's source over two
*       cycles; pht and phtb are xs's (1.333 MHz: the charge is per transfer, whatever the period). The loop
*       locks where V_C1 before the share is Vref plus this charge over C1: 1 fC is 0.25% of frequency.
*   xs  the same at 1.333 MHz, so that V_C1 ends near 0.6 V, well away from sum: charge sharing (the cycle
*       after 6.5 us; within 0.001% of its settled share in the same run).
*   xh  phases held by bench levels in the hold state (S1, S2, S3 off), C1 started at 0.4 V: droop; then
*       phr raised at 2.05 us, the reset state: the current that the converter draws from sum (sum_reset_na).
*   xm  S1 and S2 held on, S3 off, sum stepped 0 to 0.6 V in 0.1 V steps by a bench source, each held
*       1 us and read at its end: mirror error, the charge current out of sum (less S2's gate
*       current) against the current into the iref pin. After a step the error falls with a time constant
*       near 0.3 us: read 0.9 us after a step, it stood at most 0.002 points above its value 1.4 us after
*       (design run at slow, 2026-12-24), and the last step, 0.6 V, where the error is largest, is held
*       1.9 us. (A dc sweep would also solve the pulse generators at 0 V supply, and fails to converge
*       there.)
* Step limit 1 ns (tstep). Bare leads (0.5 ohm and 1 nH, no decoupling) rang at each logic edge, and
* trtol=1 (the configuration's) followed the ringing in steps of 1 to 10 ps: 38000 of 63000 time points of
* a 10 us run; the domain's decoupling damps it.
* The pulse generators and their ck buffers have supplies of their own, so idd_ua is the converter's.
* ck: a 1 ns PULSE through 1 kohm into a kit buffer sg13g2_buf_1. Current outputs: each into an NMOS
* diode like its consumer's (ib_pg into the pulse generator itself). Phase lines carry the 10 fF wire
* loads of the whole IP.
* sum: the integrator holds it at Vref. In this block bench a 5 pF cap_cmim from sum to a 0.4 V bench
* source, with 1 kohm from that source to sum, stands in for the integrator's virtual ground. vref (the
* T-switch's middle, held while S2 is off) is that source in xf and xs, and a 0.4 V source of its own in xh
* and xm, so that the current through xh's sum source is sum's alone.

.include circuit/fvc.sp

* ================= xf: main copy, 2 MHz
Vdd vdds 0 {vdd}
Rdd vdds vddl 0.5
Ldd vddl vdm 1n
Rdc vdm vdc 0.1
Cdc vdc 0 1n
Rgd vdm vdd 1
Iir vdd iref 1.6u
Rir iref 0 100Meg
Cir iref 0 1p
xf vdd 0 iref vrf1 phc phcb pht phtb phr sum ib_vco ib_pg ib_oa fvc
Vrf1 vrf1 0 0.4
XLv ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ consumer's diode
XLo ib_oa ib_oa 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ consumer's diode
Vrs vrs 0 0.4
Rsum vrs sum 1k
XC2 sum vrs cap_cmim w=57.7u l=57.7u
* phases
Vddp vddps 0 pwl(0 0 0.2u {vdd})
Rddp vddps vddpl 0.5
Lddp vddpl vdmp 1n
Rdcp vdmp vdcp 0.1
Cdcp vdcp 0 1n
Rgdp vdmp vddp 1
Vck cks 0 pulse(0 {vdd} 0.5u 1n 1n 249n 500n)
Rck cks cki 1k
Xbuf ck cki vddp 0 sg13g2_buf_1
xpg vddp 0 ck ib_pg phc phcb pht phtb phr phrb pulsegen
XW1 phc 0 cparasitic c=10f
XW2 phcb 0 cparasitic c=10f
XW3 pht 0 cparasitic c=10f
XW4 phtb 0 cparasitic c=10f
XW5 phr 0 cparasitic c=10f
XW6 ib_pg 0 cparasitic c=10f

* ================= xq: S2's net charge at V_C1 = Vref (S1 and S3 held off)
Vddq vdsq 0 {vdd}
Rddq vdsq vdlq 0.5
Lddq vdlq vdmq 1n
Rdcq vdmq vdcq 0.1
Cdcq vdcq 0 1n
Rgdq vdmq vddq 1
Iirq vddq irefq 1.6u
Rirq irefq 0 100Meg
Cirq irefq 0 1p
xq vddq 0 irefq vrfq loq hiq pht2 phtb2 loq sumq ib_vcoq ib_pgq ib_oaq fvc
Vrfq vrfq 0 0.4
Rloq loq 0 1k
Rhiq hiq vddq 1k
XLvq ib_vcoq ib_vcoq 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLoq ib_oaq ib_oaq 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vsq vsq 0 0.4
Rsumq vsq sumq 1k
XC2q sumq vsq cap_cmim w=57.7u l=57.7u
.ic v(xq.c1)=0.4
XLpq ib_pgq ib_pgq 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ================= xs: 1.333 MHz copy for charge sharing
Vdd2 vdds2 0 {vdd}
Rdd2 vdds2 vddl2 0.5
Ldd2 vddl2 vdm2 1n
Rdc2 vdm2 vdc2 0.1
Cdc2 vdc2 0 1n
Rgd2 vdm2 vdd2 1
Iir2 vdd2 iref2 1.6u
Rir2 iref2 0 100Meg
Cir2 iref2 0 1p
xs vdd2 0 iref2 vrs2 phc2 phcb2 pht2 phtb2 phr2 sum2 ib_vco2 ib_pg2 ib_oa2 fvc
XLv2 ib_vco2 ib_vco2 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLo2 ib_oa2 ib_oa2 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vrs2 vrs2 0 0.4
Rsum2 vrs2 sum2 1k
XC22 sum2 vrs2 cap_cmim w=57.7u l=57.7u
Vck2 cks2 0 pulse(0 {vdd} 0.5u 1n 1n 374n 750n)
Rck2 cks2 cki2 1k
Xbuf2 ck2 cki2 vddp 0 sg13g2_buf_1
xpg2 vddp 0 ck2 ib_pg2 phc2 phcb2 pht2 phtb2 phr2 phrb2 pulsegen
XW21 phc2 0 cparasitic c=10f
XW22 phcb2 0 cparasitic c=10f
XW23 pht2 0 cparasitic c=10f
XW24 phtb2 0 cparasitic c=10f
XW25 phr2 0 cparasitic c=10f
XW26 ib_pg2 0 cparasitic c=10f

* ================= xh: hold (droop) and xm: mirror, steady supply
Vdd3 vdds3 0 {vdd}
Rdd3 vdds3 vddl3 0.5
Ldd3 vddl3 vdm3 1n
Rdc3 vdm3 vdc3 0.1
Cdc3 vdc3 0 1n
Rgd3 vdm3 vdd3 1
Iir3 vdd3 iref3 1.6u
Rir3 iref3 0 100Meg
Cir3 iref3 0 1p
xh vdd3 0 iref3 vrf3 lo3 hi3 lo3 hi3 pr3 sum3 ib_vco3 ib_pg3 ib_oa3 fvc
Vrf3 vrf3 0 0.4
Rlo3 lo3 0 1k
Rhi3 hi3 vdd3 1k
Vpr3 pr3s 0 pwl(0 0 2.05u 0 2.06u {vdd})
Rpr3 pr3s pr3 1k
XLv3 ib_vco3 ib_vco3 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLp3 ib_pg3 ib_pg3 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLo3 ib_oa3 ib_oa3 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vrs3 vrs3 0 0.4
Rsum3 vrs3 sum3 1k
XC23 sum3 vrs3 cap_cmim w=57.7u l=57.7u
.ic v(xh.c1)=0.4

Vdd4 vdds4 0 {vdd}
Rdd4 vdds4 vddl4 0.5
Ldd4 vddl4 vdm4 1n
Rdc4 vdm4 vdc4 0.1
Cdc4 vdc4 0 1n
Rgd4 vdm4 vdd4 1
Iir4 vdd4 iref4 1.6u
Rir4 iref4 0 100Meg
Cir4 iref4 0 1p
xm vdd4 0 iref4 vrf4 hi4 lo4 pt4 lo4 lo4 sum4 ib_vco4 ib_pg4 ib_oa4 fvc
Vrf4 vrf4 0 0.4
Rlo4 lo4 0 1k
Rhi4 hi4 vdd4 1k
XLv4 ib_vco4 ib_vco4 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLp4 ib_pg4 ib_pg4 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLo4 ib_oa4 ib_oa4 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vsw sum4 0 pwl(0 0 0.6u 0 0.65u 0.1 1.6u 0.1 1.65u 0.2 2.6u 0.2 2.65u 0.3 3.6u 0.3 3.65u 0.4 4.6u 0.4 4.65u 0.5 5.6u 0.5 5.65u 0.6 7.6u 0.6)
* S2's gate held by its own source: its gate current leaves through sum, and is taken out of the figure; in
* use S2 is on for 40 ns a cycle. The source stands at 1.32 V, the top of the supply range, at every corner:
* at slow, 1.08 V on the gate leaves S2's mid-channel devices without drive at 0.6 V on both sides, and the
* charge branch's current could not reach the ammeter (in use S2's lower side is sum at Vref, 0.68 V under
* its gate at slow). S2 is only this figure's path; the mirror's error is what the figure reads.
Vpt4 pt4 0 1.32

* The converters' power-up timers stand at their settled state from the operating point on (CT at vdd, so the
* filter bypass is off), as in the loop's near-lock starts. CT's node has no DC path but MPT's channel at zero
* current: without this the operating point at slow failed through gmin and source stepping, and its transient
* fallback dropped xh's .ic on C1.
.ic v(xf.ct)={vdd} v(xs.ct)={vdd} v(xq.ct)={vdd} v(xh.ct)={vdd} v(xm.ct)={vdd}
.control
* ---- one transient for every figure
save vrf1#branch vsq#branch v(xq.c1)
save v(vdd) vdd#branch v(iref) v(phc) v(xf.c1) v(pht) v(sum)
save v(vdd2) v(pht2) v(sum2) v(xs.c1) v(xh.c1) vrs3#branch v(iref4) vsw#branch vpt4#branch
tran 1n 7.6u
let vdc = -1
meas tran vdc avg v(vdd) from=6.5u to=7.5u
let vh = vdc*0.5

* main copy, the cycle whose ck falls at 7.25 us: phc rises d later, falls d after ck rises
let tcr = -1
let tcf = -1
meas tran tcr when v(phc)=$&vh rise=1 td=7.2u
meas tran tcf when v(phc)=$&vh fall=1 td=7.2u
let nok = 0
if vdc > 0 & tcr > 0 & tcf > tcr
  let nok = 1
end
if nok = 1
  * C1 and its node: the ramp over the middle of phc, Iref as it enters the pin
  let ta = tcr + 30e-9
  let tb = tcf - 30e-9
  let va = -1
  let vb = -1
  let vi = -1
  meas tran va find v(xf.c1) at=$&ta
  meas tran vb find v(xf.c1) at=$&tb
  meas tran vi avg v(iref) from=$&ta to=$&tb
  * S1 turning off: the step against the ramp extrapolated to phc's 50% fall
  let t1 = tcf - 8e-9
  let t2 = tcf - 3e-9
  let t3 = tcf + 3e-9
  let v1 = -1
  let v2 = -1
  let v3 = -1
  meas tran v1 find v(xf.c1) at=$&t1
  meas tran v2 find v(xf.c1) at=$&t2
  meas tran v3 find v(xf.c1) at=$&t3
  * S3 turning off at ck falling: what C1 holds just before phc starts it
  let t0 = tcr - 2e-9
  let v0 = 1
  meas tran v0 find v(xf.c1) at=$&t0
  if vb > va & va > 0 & vi > 0 & v2 > v1 & v3 > 0 & v0 < 0.5
    let iin = 1.6e-6 - vi/100e6
    let c1_node = iin*(tb - ta)/(vb - va)
    let c1_node_pf = c1_node*1e12
    echo "c1_node_pf = $&c1_node_pf"
    let vext = v2 + (v2 - v1)*3/5
    let inj1 = v3 - vext
    * the net error on the charge that C1 holds when it shares: S3's step plus S1's
    let inject_mv = 1000*abs(inj1 + v0)
    let inject_s1_mv = 1000*inj1
    let inject_s3_mv = 1000*v0
    echo "inject_mv = $&inject_mv"
    echo "inject_s1_mv = $&inject_s1_mv"
    echo "inject_s3_mv = $&inject_s3_mv"
  else
    echo "error: C1 ramp or injection steps not found"
  end
else
  echo "error: phc edges not found"
end

* S2's charge on C1 (the plan's design review, DR-22), in the same cycle: pht rises 7 ns after phc falls and
* is 40 ns long; phr rises 7 ns after it. s2_left_mv is the step of V_C1 across pht's fall, from 2 ns
* before its 50% point (S2 on) to 3 ns after it (S2 off, the dummy on, S3 not yet on), in mV. sum is held,
* so the step is the charge that S2's turn-off leaves on C1 (less the dummy's), over C1's node: at lock the
* loop sets V_C1 before the share to Vref plus that step, and the frequency moves by step/Vref (1 mV is
* 0.25%). Read against V_C1 before pht rises it would also count the share's residual, (1 - share) times
* V_C1 - sum before the share (row fvc_share's business): in this 2 MHz copy V_C1 ends its charge 36 mV
* under sum at slow and 44 mV over it at fast, since C1 follows the corner's MIM factor.
let tpr = -1
let tpf = -1
meas tran tpr when v(pht)=$&vh rise=1 td=$&tcf
meas tran tpf when v(pht)=$&vh fall=1 td=$&tcf
if tpr > tcf & tpf > tpr & tpf < 7.59e-6
  let tq1 = tpf - 2e-9
  let tq2 = tpf + 3e-9
  let q1 = -1
  let q2 = -1
  meas tran q1 find v(xf.c1) at=$&tq1
  meas tran q2 find v(xf.c1) at=$&tq2
  if q1 > 0.2 & q2 > 0.2
    let s2_left_signed_mv = 1000*(q2 - q1)
    let s2_left_mv = abs(s2_left_signed_mv)
    echo "s2_left_mv = $&s2_left_mv"
    echo "s2_left_signed_mv = $&s2_left_signed_mv"
  else
    echo "error: C1 around pht's fall not found"
  end
else
  echo "error: pht edges after phc not found"
end

* the vref pin (xf) over two periods, and S2's net charge into sum at V_C1 = Vref (xq), both the signed figures
* positive where the bench source gives charge to the block, the figures absolute
let ivr = 1
meas tran ivr avg vrf1#branch from=6.5u to=7.5u
let isq = 1
meas tran isq avg vsq#branch from=6u to=7.5u
let cq = -1
meas tran cq find v(xq.c1) at=7.5u
if abs(ivr) < 1e-6 & abs(isq) < 1e-6 & cq > 0.3 & cq < 0.5
  let vref_pin_na = 1e9*abs(ivr)
  let vref_pin_signed_na = -1e9*ivr
  let s2_net_fc = 1e15*abs(isq)*750e-9
  let s2_net_signed_fc = -1e15*isq*750e-9
  echo "vref_pin_na = $&vref_pin_na"
  echo "vref_pin_signed_na = $&vref_pin_signed_na"
  echo "s2_net_fc = $&s2_net_fc"
  echo "s2_net_signed_fc = $&s2_net_signed_fc"
else
  echo "error: vref pin or xq's sum current not found"
end

* current: two periods, Iref included (it comes from this supply)
let ii = 1
meas tran ii avg vdd#branch from=6.5u to=7.5u
if ii < 0
  let idd_ua = -ii*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "error: supply current not found"
end

* sharing (xs): C1's move within pht (to 1.5 ns before its 50% fall, before S2's own injection)
* against the whole move C1 - sum
let t2r = -1
let t2f = -1
meas tran t2r when v(pht2)=$&vh rise=1 td=6.5u
meas tran t2f when v(pht2)=$&vh fall=1 td=6.5u
if t2r > 0 & t2f > t2r
  let tsb = t2r - 1e-9
  let tse = t2f - 1.5e-9
  let cb = -1
  let ce = -1
  let se = -1
  meas tran cb find v(xs.c1) at=$&tsb
  meas tran ce find v(xs.c1) at=$&tse
  meas tran se find v(sum2) at=$&tse
  if cb > 0 & ce > 0 & se > 0 & abs(cb - se) > 0.05
    let share_pct = 100*(cb - ce)/(cb - se)
    echo "share_pct = $&share_pct"
    let vc1_share = cb
    echo "vc1_share_v = $&vc1_share"
  else
    echo "error: too little charge to share"
  end
else
  echo "error: pht edges not found"
end

* mirror error (xm): worst over V_C1 = 0 to 0.6 V, read at the end of each step
let iin = 1.6e-6 - v(iref4)/100e6
let errv = 100*abs((vsw#branch + vpt4#branch)/iin - 1)
let mirror_err = -1
let nm = 0
let em0 = -1
meas tran em0 find errv at=0.55u
if em0 >= 0
  let nm = nm + 1
  if em0 > mirror_err
    let mirror_err = em0
  end
end
let em1 = -1
meas tran em1 find errv at=1.55u
if em1 >= 0
  let nm = nm + 1
  if em1 > mirror_err
    let mirror_err = em1
  end
end
let em2 = -1
meas tran em2 find errv at=2.55u
if em2 >= 0
  let nm = nm + 1
  if em2 > mirror_err
    let mirror_err = em2
  end
end
let em3 = -1
meas tran em3 find errv at=3.55u
if em3 >= 0
  let nm = nm + 1
  if em3 > mirror_err
    let mirror_err = em3
  end
end
let em4 = -1
meas tran em4 find errv at=4.55u
if em4 >= 0
  let nm = nm + 1
  if em4 > mirror_err
    let mirror_err = em4
  end
end
let em5 = -1
meas tran em5 find errv at=5.55u
if em5 >= 0
  let nm = nm + 1
  if em5 > mirror_err
    let mirror_err = em5
  end
end
let em6 = -1
meas tran em6 find errv at=7.55u
if em6 >= 0
  let nm = nm + 1
  if em6 > mirror_err
    let mirror_err = em6
  end
end
if nm = 7 & mirror_err < 100
  echo "mirror_err_pct = $&mirror_err"
else
  echo "error: mirror current not found"
end

* droop (xh): C1 held at 0.4 V with every switch off, over one 500 ns cycle
let h0 = -1
let h1 = -1
meas tran h0 find v(xh.c1) at=1.5u
meas tran h1 find v(xh.c1) at=2.0u
if h0 > 0.2 & h1 > 0
  let droop_pct = 100*abs(h1 - h0)/h0
  echo "droop_pct = $&droop_pct"
else
  echo "error: held C1 not found"
end

* sum's current in the reset state (DR-23): xh's phr rises at 2.05 us (C1 to 0 V through S3, S2 off, sum held
* at 0.4 V); the current that the converter draws from sum, through Vrs3, over 2.2 to 2.5 us, in nA
let ir = 1
meas tran ir avg vrs3#branch from=2.2u to=2.5u
let hr = 1
meas tran hr find v(xh.c1) at=2.2u
if abs(hr) < 0.01
  let sum_reset_na = 1e9*abs(ir)
  echo "sum_reset_na = $&sum_reset_na"
else
  echo "error: xh's C1 not reset"
end
.endc
.end
