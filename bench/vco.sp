vco bench: ring frequency against vctl, lock point, slope at lock, supply sensitivity, current
* The vco with its real load: div2, whose clk drives a kit buffer and 50 fF. The supply is the SoC's
* shared domain, as bench/fixture.sp feeds the whole IP: the source through the package lead (0.5 ohm,
* 1 nH) to the domain's decoupling (1 nF with 0.1 ohm), then 1 ohm of grid to the pin; ramped over
* 0.5 us (the ring and the flip-flop start from the ramp, no operating point).
* Time step at most 2 ns: with 10 ns steps the flip-flop's edges stopped the run (timestep too small).
* ib: 1.6 uA from vdd into the pin, ramped with the supply as the converter's mirror is, 100 Meg and
* 1 pF beside it. vctl through 10 kohm.
* Each point is a short transient; the ring frequency is 5 periods of ck4 after 1.2 us of settling (a
* transient run has no device noise, so 5 periods read what 10 did within 0.01%).
* f0 = 4 MHz / cmim_scale, the ring's lock frequency at the corner's MIM cap.
* Figures: fmax_ratio = f(0.25 V)/f0, floor_ratio = f(vdd - 0.2 V)/f0, vctl_lock_v (f = f0, by
* interpolation of ln f between the two points around f0), slope_per_v = |dlnf/dvctl| at lock (runs at
* vctl_lock -/+ 25 mV), s_supply = |dlnT/dlnvdd| at lock (runs at 0.98 and 1.02 vdd), idd_ua = mean
* supply current at lock over the 5 periods: vco, its 1.6 uA ib and div2 with its buffers.
Vsup vsup 0 PWL(0 0 0.5u {vdd})
Rsup vsup vdd1 0.5
Lsup vdd1 vdom 1n
Rdec vdom vdec 0.1
Cdec vdec 0 1n
Rgrid vdom vdd 1
Iib vdd ib PWL(0 0 0.5u 1.6u)
Rib ib 0 100Meg
Cib ib 0 1p
Vctl_src vctl_s 0 dc 0.5
Rctl vctl_s vctl 10k
xdut vdd 0 vctl ib ck4 vco
xdiv vdd 0 ck4 ck ckb clk div2
* ck4 wire from the vco buffer to the flip-flop, as in the IP
XCwck4 ck4 0 cparasitic c=5f
Xlclk nlclk clk vdd 0 sg13g2_buf_1
XCclk clk 0 cparasitic c=50f
* ck: the pulse generator's input and wire, as in the IP (about 30 fF)
Xlck nlck ck vdd 0 sg13g2_inv_1
XCck ck 0 cparasitic c=27f
* Probes of the corner's parameters (not connected to the circuit).
Vpvdd pvdd 0 {vdd}
Rpvdd pvdd 0 1Meg
Vpcms pcms 0 {cmim_scale}
Rpcms pcms 0 1Meg
.control
save v(ck4) i(Vsup) v(pvdd) v(pcms)
* sweep points: 0.25 to 0.85 V in 0.15 V steps, then vdd - 0.2 V (set after the first run)
let npt = 6
let vc = vector(6)
let fr = vector(6)
let k = 0
while k < 5
  let vc[k] = 0.25 + 0.15*k
  let k = k + 1
end
* Every vector used across runs is made here, before the first tran, in the constant plot: a vector
* first made after a tran lives in that run's plot and is gone once the next tran starts.
let half = 0.6
let vlock = -1
let f0 = 4e6
let dv = 0.025
let fsl = vector(2)
let tsu = vector(2)
let j = 0
let slope_ok = 0
let s_ok = 0
let vv = 0
let vs = 0
let hs = 0
let tstop = 0
let t1 = -1
let t11 = -1
let iavg = 0
let idd_ok = 0
let idd_ua = -1
let va = 0
let vb = 0
let fa = 0
let fb = 0
let fmax_ratio = -1
let floor_ratio = -1
let slope_per_v = -1
let s_supply = -1
let nerr = 0
let tper = 250e-9
let vnom = -1
let cms = -1
* order of the runs: 0.25 V first (it reads vdd and cmim_scale), then vdd - 0.2 V (the floor, the slowest
* the ring runs), then 0.4 to 0.85 V, each run long enough for 6 periods at 1.1 times the floor's period
let ord = vector(6)
let ord[1] = 5
let ord[2] = 1
let ord[3] = 2
let ord[4] = 3
let ord[5] = 4
let i = 0
while i < npt
  let k = ord[i]
  let vv = vc[k]
  alter vctl_src dc = $&vv
* the first run: 6 periods of 1.6 times 250 ns; at vdd - 0.2 V 6 periods at 0.15 f0 (under the row's
* 0.2 f0, so a low floor still reads as a figure); between them 6 periods at 1.1 times the floor's
  let tstop = 1.5e-6 + 6*1.6*tper
  if k eq 5
    let tstop = 1.5e-6 + 6*cms/(0.15*4e6)
  end
  if i > 1
    let tstop = 1.5e-6 + 6*1.1/fr[5]
  end
  tran 1n $&tstop 0 2n
  if k eq 0
    meas tran vnom avg v(pvdd) from=0 to=tstop
    meas tran cms avg v(pcms) from=0 to=tstop
    let vc[5] = vnom - 0.2
  end
  let half = vnom/2
  let t1 = -1
  let t11 = -1
  meas tran t1 when v(ck4)=$&half rise=1 td=1.2u
  meas tran t11 when v(ck4)=$&half rise=6 td=1.2u
  if t1 > 0
    if t11 > t1
      let tper = (t11 - t1)/5
      let fr[k] = 1/tper
    else
      let nerr = nerr + 1
    end
  else
    let nerr = nerr + 1
  end
  if nerr > 0
    echo "error: ring stopped or too slow at vctl = $&vv"
    quit
  end
  let i = i + 1
end
print vc fr
if nerr > 0
  echo "error: ring stopped or too slow at one or more vctl points"
  quit
end
if cms <= 0
  echo "error: no cmim_scale"
  quit
end
let f0 = 4e6/cms
let fmax_ratio = fr[0]/f0
let floor_ratio = fr[5]/f0
echo "fmax_ratio = $&fmax_ratio"
echo "floor_ratio = $&floor_ratio"
* lock: the first pair of points with f above f0 then at or below it
let vlock = -1
let k = 0
while k < 5
  let fa = fr[k]
  let fb = fr[k+1]
  if vlock < 0
    if fa > f0
      if fb <= f0
        let va = vc[k]
        let vb = vc[k+1]
        let vlock = va + (vb - va)*ln(fa/f0)/ln(fa/fb)
      end
    end
  end
  let k = k + 1
end
if vlock < 0
  echo "error: f0 not crossed between 0.25 V and vdd - 0.2 V"
  quit
end
echo "vctl_lock_v = $&vlock"
* at lock: current and the frequency check, then -/+ 25 mV for the slope
let tstop = 1.5e-6 + 6*1.3*(1/f0)
alter vctl_src dc = $&vlock
* 1 ns steps in this run: at the slow corner a 2 ns run at one lock value stopped in the supply ramp
* (timestep too small at the supply lead, 0.38 us into the ramp); the 1 ns run there went through
tran 0.5n $&tstop 0 1n
let t1 = -1
let t11 = -1
meas tran t1 when v(ck4)=$&half rise=1 td=1.2u
meas tran t11 when v(ck4)=$&half rise=6 td=1.2u
let idd_ok = 0
if t1 > 0
  if t11 > t1
    let iavg = 0
    meas tran iavg avg i(Vsup) from=t1 to=t11
    let idd_ua = -1e6*iavg
    let idd_ok = 1
  end
end
if idd_ok eq 1
  echo "idd_ua = $&idd_ua"
else
  echo "error: no idd, ring stopped at lock"
end
let fsl = vector(2)
let dv = 0.025
let j = 0
let slope_ok = 0
while j < 2
  let vv = vlock + (2*j - 1)*dv
  alter vctl_src dc = $&vv
  tran 1n $&tstop 0 2n
  let t1 = -1
  let t11 = -1
  meas tran t1 when v(ck4)=$&half rise=1 td=1.2u
  meas tran t11 when v(ck4)=$&half rise=6 td=1.2u
  if t1 > 0
    if t11 > t1
      let fsl[j] = 5/(t11 - t1)
      let slope_ok = slope_ok + 1
    end
  end
  let j = j + 1
end
if slope_ok eq 2
  let slope_per_v = abs(ln(fsl[1]/fsl[0]))/(2*dv)
  echo "slope_per_v = $&slope_per_v"
else
  echo "error: no slope, ring stopped near lock"
end
* supply sensitivity: the same vctl at 0.98 and 1.02 vdd
let tsu = vector(2)
let j = 0
let s_ok = 0
while j < 2
  let vs = vnom*(1 + 0.02*(2*j - 1))
  alterparam vdd = $&vs
  reset
  alter vctl_src dc = $&vlock
  tran 1n $&tstop 0 2n
  let hs = vs/2
  let t1 = -1
  let t11 = -1
  meas tran t1 when v(ck4)=$&hs rise=1 td=1.2u
  meas tran t11 when v(ck4)=$&hs rise=6 td=1.2u
  if t1 > 0
    if t11 > t1
      let tsu[j] = (t11 - t1)/5
      let s_ok = s_ok + 1
    end
  end
  let j = j + 1
end
if s_ok eq 2
  let s_supply = abs(ln(tsu[1]/tsu[0]))/ln(1.02/0.98)
  echo "s_supply = $&s_supply"
else
  echo "error: no supply sensitivity, ring stopped at 0.98 or 1.02 vdd"
end
.endc
.end
