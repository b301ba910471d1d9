pulsegen bench: phase timing at 2 MHz and at 2.5 f0 = 5 MHz, supply current at 2 MHz
* Two copies of the block, each with its own supply (0.5 ohm, 1 nH) and its own ib, so idd_ua is the
* 2 MHz copy's alone (it includes the 1.6 uA of ib, which comes from the same supply).
* Supply: ramped from 0 in 100 ns. ck: 1 ns edges through 1 kohm. Loads: the converter's switch gates
* and 10 fF of wire each: 20 fF on phc, phcb, phr and phrb; 20 fF on pht (S2's T-switch, 1u/0.25u and
* 2u/0.25u, 0.75 um2 of gate at about 12.5 fF/um2 with overlaps) and 15 fF on phtb (S2m 0.3u/0.13u and S2's
* dummy 0.8u/0.25u).
* Times are taken at vdd/2 for delays and widths; a gap is taken where both signals are below
* 0.2 vdd (the earlier one falling, the later one rising), so it is the time with both switches off.

* --- 2 MHz copy
Vdd vdds 0 pwl(0 0 100n {vdd})
Rdd vdds vddl 0.5
Ldd vddl vdd 1n
Iib vdd ib 1.6u
Rib vdd ib 100Meg
Cib vdd ib 1p
Vck cks 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
Rck cks ck 1k
X1 vdd 0 ck ib phc phcb pht phtb phr phrb pulsegen
C1 phc 0 20f
C2 phcb 0 20f
C3 pht 0 20f
C4 phtb 0 15f
C5 phr 0 20f
C6 phrb 0 20f

* --- 5 MHz copy
Vdd5 vdds5 0 pwl(0 0 100n {vdd})
Rdd5 vdds5 vddl5 0.5
Ldd5 vddl5 vdd5 1n
Iib5 vdd5 ib5 1.6u
Rib5 vdd5 ib5 100Meg
Cib5 vdd5 ib5 1p
Vck5 cks5 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
Rck5 cks5 ck5 1k
X5 vdd5 0 ck5 ib5 phc5 phcb5 pht5 phtb5 phr5 phrb5 pulsegen
C51 phc5 0 20f
C52 phcb5 0 20f
C53 pht5 0 20f
C54 phtb5 0 15f
C55 phr5 0 20f
C56 phrb5 0 20f

.control
save ck phc pht phr ck5 phc5 pht5 phr5 vdd#branch vdd ib
tran 0.05n 2.2u
* thresholds from the settled supply, as scalars (a meas val= takes a number, not a waveform)
let vdc = -1
meas tran vdc avg v(vdd) from=1.0u to=2.0u
let vh = vdc*0.5
let vl = vdc*0.2
* measure windows start at 1.0 us (2 MHz: ck falls at 1.25 us, rises at 1.5 us)
let tdf = -1
let tdr = -1
let tcf = -1
let ttr = -1
let ttf = -1
let trr = -1
let trf = -1
let tcr = -1
let tw = -1
let ii = -1
meas tran tdf trig v(ck) val=$&vh fall=1 td=1.0u targ v(phc) val=$&vh rise=1 td=1.0u
meas tran tdr trig v(ck) val=$&vh rise=1 td=1.3u targ v(phc) val=$&vh fall=1 td=1.3u
meas tran tcf when v(phc)=vl fall=1 td=1.3u
meas tran ttr when v(pht)=vl rise=1 td=1.3u
meas tran ttf when v(pht)=vl fall=1 td=1.3u
meas tran trr when v(phr)=vl rise=1 td=1.3u
meas tran trf when v(phr)=vl fall=1 td=1.3u
meas tran tcr when v(phc)=vl rise=1 td=1.6u
meas tran tw trig v(pht) val=$&vh rise=1 td=1.3u targ v(pht) val=$&vh fall=1 td=1.3u
meas tran ii avg vdd#branch from=1.0u to=2.0u
* 5 MHz: ck falls at 1.1 us, rises at 1.2 us, falls at 1.3 us
let t5cf = -1
let t5tr = -1
let t5tf = -1
let t5rr = -1
let t5rf = -1
let t5cr = -1
let t5rw = -1
meas tran t5cf when v(phc5)=vl fall=1 td=1.2u
meas tran t5tr when v(pht5)=vl rise=1 td=1.2u
meas tran t5tf when v(pht5)=vl fall=1 td=1.2u
meas tran t5rr when v(phr5)=vl rise=1 td=1.2u
meas tran t5rf when v(phr5)=vl fall=1 td=1.2u
meas tran t5cr when v(phc5)=vl rise=1 td=1.3u
meas tran t5rw trig v(phr5) val=$&vh rise=1 td=1.2u targ v(phr5) val=$&vh fall=1 td=1.2u

* each figure is printed only if its measures succeeded and the order of events is right
if tdf > 0
  let d_fall_ns = tdf*1e9
  echo "d_fall_ns = $&d_fall_ns"
end
if tdr > 0
  let d_rise_ns = tdr*1e9
  echo "d_rise_ns = $&d_rise_ns"
end
if tdf > 0 & tdr > 0
  let d_match_ns = abs(tdr - tdf)*1e9
  echo "d_match_ns = $&d_match_ns"
end
let gmin = 1
let nok = 0
if tcf > 0 & ttr > tcf
  let gap1_ns = (ttr - tcf)*1e9
  echo "gap1_ns = $&gap1_ns"
  let gx = ttr - tcf
  if gx < gmin
    let gmin = gx
  end
  let nok = nok + 1
end
if tw > 0
  let pht_ns = tw*1e9
  echo "pht_ns = $&pht_ns"
end
if ttf > 0 & trr > ttf
  let gap2_ns = (trr - ttf)*1e9
  echo "gap2_ns = $&gap2_ns"
  let gx = trr - ttf
  if gx < gmin
    let gmin = gx
  end
  let nok = nok + 1
end
if trf > 0 & tcr > trf
  let gap3_ns = (tcr - trf)*1e9
  echo "gap3_ns = $&gap3_ns"
  let gx = tcr - trf
  if gx < gmin
    let gmin = gx
  end
  let nok = nok + 1
end
if t5cf > 0 & t5tr > t5cf
  let gap1_5mhz_ns = (t5tr - t5cf)*1e9
  echo "gap1_5mhz_ns = $&gap1_5mhz_ns"
  let gx = t5tr - t5cf
  if gx < gmin
    let gmin = gx
  end
  let nok = nok + 1
end
if t5tf > 0 & t5rr > t5tf
  let gap2_5mhz_ns = (t5rr - t5tf)*1e9
  echo "gap2_5mhz_ns = $&gap2_5mhz_ns"
  let gx = t5rr - t5tf
  if gx < gmin
    let gmin = gx
  end
  let nok = nok + 1
end
if t5rf > 0 & t5cr > t5rf
  let gap3_5mhz_ns = (t5cr - t5rf)*1e9
  echo "gap3_5mhz_ns = $&gap3_5mhz_ns"
  let gx = t5cr - t5rf
  if gx < gmin
    let gmin = gx
  end
  let nok = nok + 1
end
if nok = 6
  let gap_min_ns = gmin*1e9
  echo "gap_min_ns = $&gap_min_ns"
end
if t5rw > 0
  let reset_5mhz_ns = t5rw*1e9
  echo "reset_5mhz_ns = $&reset_5mhz_ns"
end
if ii < 0
  let idd_ua = -ii*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
