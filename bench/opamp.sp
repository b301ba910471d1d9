rhotick opamp bench: open-loop gain and GBW with the integrator's load, systematic offset, output swing, current
* Three copies of the op-amp, each on its own supply (0.5 ohm, 1 nH) and its own 1.6 uA bias pin (100 Meg, 1 pF):
*  x1: open loop. The DC loop is closed through 1 Gohm and 1 F (bench-only), so inn follows out at DC only and
*      the AC gain v(out)/(v(inp)-v(inn)) is the open-loop gain. Output load as in use with the transfer switch
*      closed: C2 (ten 0.5 pF cap_cmim units) to a node that carries C1 (two 0.49 pF units) to vss, plus the
*      ring's input (an NMOS gate of about 20 fF) and 10 fF of wire.
*  x2: unity-gain follower at 0.4 V: systematic offset.
*  x3: inverting gain of -1 through 10 Meg resistors around 0.4 V: output range over which the input error
*      stays within 1 mV of its value at mid-supply (1 mV of error is 0.25 % of frequency in the loop).
*      The sweep takes the output from above vdd to below 0 at every corner's supply, so both limits are crossed.
* The phase margin in the integrator, with both states of the transfer switch, is the pm bench's.

* --- x1: open loop ---
Vdd1 vs1 0 {vdd}
Rs1 vs1 vl1 0.5
Ls1 vl1 vdd1 1n
Iib1 vdd1 ib1 1.6u
Rib1 ib1 0 100Meg
Cib1 ib1 0 1p
Vin1 ref1 0 dc 0.4 ac 1
Rref1 ref1 inp1 10k
x1 vdd1 0 inp1 inn1 out1 ib1 opamp
Rdc1 out1 inn1 1G
Cdc1 inn1 0 1
* load: C2 to a node with C1 on it (transfer switch closed), ring input gate and wire
XC2a out1 sx1 cap_cmim w=18.2u l=18.2u
XC2b out1 sx1 cap_cmim w=18.2u l=18.2u
XC2c out1 sx1 cap_cmim w=18.2u l=18.2u
XC2d out1 sx1 cap_cmim w=18.2u l=18.2u
XC2e out1 sx1 cap_cmim w=18.2u l=18.2u
XC2f out1 sx1 cap_cmim w=18.2u l=18.2u
XC2g out1 sx1 cap_cmim w=18.2u l=18.2u
XC2h out1 sx1 cap_cmim w=18.2u l=18.2u
XC2i out1 sx1 cap_cmim w=18.2u l=18.2u
XC2j out1 sx1 cap_cmim w=18.2u l=18.2u
XC1a sx1 0 cap_cmim w=17.9u l=17.9u
XC1b sx1 0 cap_cmim w=17.9u l=17.9u
Rsx1 sx1 0 1G
XG1 0 out1 0 0 sg13_lv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCw1 out1 0 cparasitic c=10f

* --- x2: follower at 0.4 V ---
Vdd2 vs2 0 {vdd}
Rs2 vs2 vl2 0.5
Ls2 vl2 vdd2 1n
Iib2 vdd2 ib2 1.6u
Rib2 ib2 0 100Meg
Cib2 ib2 0 1p
Vin2 ref2 0 0.4
Rref2 ref2 inp2 10k
x2 vdd2 0 inp2 out2 out2 ib2 opamp

* --- x3: inverting gain of -1 about 0.4 V, out = 0.8 V - vin ---
Vdd3 vs3 0 {vdd}
Rs3 vs3 vl3 0.5
Ls3 vl3 vdd3 1n
Iib3 vdd3 ib3 1.6u
Rib3 ib3 0 100Meg
Cib3 ib3 0 1p
Vin3 ref3 0 0.4
Rref3 ref3 inp3 10k
Vsw vin3 0 0.2
Rin3 vin3 inn3 10Meg
Rf3 inn3 out3 10Meg
x3 vdd3 0 inp3 inn3 out3 ib3 opamp
Vmid mid 0 {vdd/2}

.control
save all
op
let idd_ua = -1e6 * i(Vdd1)
let off = 1000 * (v(out2) - v(inp2))
let offset_mv = abs(off)
let vib = v(ib1)
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&off"
echo "ib_pin_v = $&vib"

ac dec 40 1 1G
let a = v(out1) / (v(inp1) - v(inn1))
let adb = db(a)
let a0_db = adb[0]
echo "a0_db = $&a0_db"
let fu = -1
meas ac fu when adb=0 fall=1
if fu > 0
  let gbw_mhz = fu / 1e6
  echo "gbw_mhz = $&gbw_mhz"
else
  echo "error: no unity-gain crossing in the open-loop gain"
end

* out3 = 0.8 V - vin: from 1.5 V (above 1.32 V) down to -0.1 V
dc Vsw -0.7 0.9 0.002
let err = 1000 * (v(inn3) - v(inp3))
let vm = v(mid)[0]
let emid = -1e6
meas dc emid find err when v(out3)=$&vm
if emid > -1e5
  let derr = abs(err - emid)
  let hi = -1
  let lo = -1
  meas dc hi find v(out3) when derr=1 fall=1
  meas dc lo find v(out3) when derr=1 rise=last
  if hi > 0
    echo "swing_hi_v = $&hi"
  else
    echo "error: no upper output limit found"
  end
  if lo > 0
    echo "swing_lo_v = $&lo"
  else
    echo "error: no lower output limit found"
  end
else
  echo "error: the output never crossed mid-supply"
end
.endc
.end
