core bench: the converter's balance frequency, from the integrator's step per cycle at two clock periods
* Two copies of core, each on its own supply (0.5 ohm, 1 nH), its own Iref (1.6 uA from its supply into the
* iref pin, 100 Meg and 1 pF beside it to vss) and its own Vref (0.4 V through 10 kohm):
*   xa  clocked at 480 ns x cmim_scale (2.083 MHz at typical): C1 charges under Vref; vctl steps up each cycle.
*   xb  clocked at 520 ns x cmim_scale (1.923 MHz at typical): C1 charges over Vref; vctl steps down.
* The periods follow the corner's MIM factor so that they bracket the balance at every corner.
* Phases are bench sources with 1 ns edges through 500 ohm, timed as circuit/pulsegen.sp makes them, ck
* falling at t0 + k T: phr (reset) high until ck falls; phc from 10 ns after ck falls for exactly T/2 (ck low
* delayed alike on both edges); pht for 40 ns from 7 ns after phc ends; phr again from 7 ns after pht until ck
* falls. phcb and phtb are their complements.
* Loads: ib_vco and ib_pg each into an NMOS diode like the consumer's; vctl carries the ring's input (an NMOS
* gate of about 10 fF) and 10 fF of wire. C2 starts with vctl at 0.6 V and sum at Vref.
* vctl is read 2 ns before ck falls (the transfer long settled) at cycles 3 and 9; the step per cycle at each
* period gives, by linear interpolation, the period where the step is zero: the balance. It is held against
* the ideal Iref/(2 C1 Vref) with C1 = 1 pF x cmim_scale, the corner's MIM factor.
* C1's node as drawn: the ramp on xa's C1 over the middle of phc (cycle 5) against the current into the iref
* pin (1.6 uA less what its 100 Meg takes) gives the node's whole capacitance, units, wiring and junctions.
* Prints step_a_mv, step_b_mv, f_balance_mhz, balance_err_pct and c1_node_pf; a failed read prints an error.
.include circuit/core.sp

.param t0=20n ta={480n*cmim_scale} tb={520n*cmim_scale}

* ================= xa: T = ta
Vdda vsa 0 {vdd}
Rdda vsa vla 0.5
Ldda vla vdda 1n
Iira vdda irefa 1.6u
Rira irefa 0 100Meg
Cira irefa 0 1p
Vrefa vra 0 0.4
Rrefa vra vrefa 10k
Vca phca_s 0 pulse(0 {vdd} {t0+10n} 1n 1n {ta/2-1n} {ta})
Vcba phcba_s 0 pulse({vdd} 0 {t0+10n} 1n 1n {ta/2-1n} {ta})
Vta phta_s 0 pulse(0 {vdd} {t0+ta/2+17n} 1n 1n 39n {ta})
Vtba phtba_s 0 pulse({vdd} 0 {t0+ta/2+17n} 1n 1n 39n {ta})
Vra phra_s 0 pulse({vdd} 0 {t0-0.5n} 1n 1n {ta/2+63n} {ta})
Rca phca_s phca 500
Rcba phcba_s phcba 500
Rta phta_s phta 500
Rtba phtba_s phtba 500
Rra phra_s phra 500
xa vdda 0 irefa vrefa phca phcba phta phtba phra vctla ib_vcoa ib_pga core
XLva ib_vcoa ib_vcoa 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ vco's diode
XLpa ib_pga ib_pga 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ pulsegen's diode
XGa 0 vctla 0 0 sg13_lv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ ring's input
XCwa vctla 0 cparasitic c=10f

* ================= xb: T = tb
Vddb vsb 0 {vdd}
Rddb vsb vlb 0.5
Lddb vlb vddb 1n
Iirb vddb irefb 1.6u
Rirb irefb 0 100Meg
Cirb irefb 0 1p
Vrefb vrb 0 0.4
Rrefb vrb vrefb 10k
Vcb phcb_s 0 pulse(0 {vdd} {t0+10n} 1n 1n {tb/2-1n} {tb})
Vcbb phcbb_s 0 pulse({vdd} 0 {t0+10n} 1n 1n {tb/2-1n} {tb})
Vtb phtb_s 0 pulse(0 {vdd} {t0+tb/2+17n} 1n 1n 39n {tb})
Vtbb phtbb_s 0 pulse({vdd} 0 {t0+tb/2+17n} 1n 1n 39n {tb})
Vrb phrb_s 0 pulse({vdd} 0 {t0-0.5n} 1n 1n {tb/2+63n} {tb})
Rcb phcb_s phcb 500
Rcbb phcbb_s phcbb 500
Rtb phtb_s phtb 500
Rtbb phtbb_s phtbb 500
Rrb phrb_s phrb 500
xb vddb 0 irefb vrefb phcb phcbb phtb phtbb phrb vctlb ib_vcob ib_pgb core
XLvb ib_vcob ib_vcob 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLpb ib_pgb ib_pgb 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XGb 0 vctlb 0 0 sg13_lv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCwb vctlb 0 cparasitic c=10f

.ic v(vctla)=0.6 v(xa.sum)=0.4 v(vctlb)=0.6 v(xb.sum)=0.4

* probe of the corner's MIM factor (not connected to the circuit)
Vpcms pcms 0 {cmim_scale}
Rpcms pcms 0 1Meg

.control
save v(vctla) v(vctlb) v(pcms) v(xa.xfvc.c1) v(irefa)
* long enough for cycle 9 of xb at the slow corner's factor, 1.1
tran 1n 5.2u
let cms = -1
meas tran cms find v(pcms) at=1e-6
let ta = 480e-9*cms
let tb = 520e-9*cms
let t3a = 20e-9 + 3*ta - 2e-9
let t9a = 20e-9 + 9*ta - 2e-9
let t3b = 20e-9 + 3*tb - 2e-9
let t9b = 20e-9 + 9*tb - 2e-9
let a3 = -1
let a9 = -1
let b3 = -1
let b9 = -1
meas tran a3 find v(vctla) at=$&t3a
meas tran a9 find v(vctla) at=$&t9a
meas tran b3 find v(vctlb) at=$&t3b
meas tran b9 find v(vctlb) at=$&t9b
if a3 > 0 & a9 > 0 & b3 > 0 & b9 > 0 & cms > 0
  let sa = (a9 - a3)/6
  let sb = (b9 - b3)/6
  let step_a_mv = 1000*sa
  let step_b_mv = 1000*sb
  echo "step_a_mv = $&step_a_mv"
  echo "step_b_mv = $&step_b_mv"
  if sa > sb
    let tbal = ta + sa*(tb - ta)/(sa - sb)
    let f_balance_mhz = 1e-6/tbal
    let f_ideal_mhz = 1e-6*1.6e-6/(2*1e-12*cms*0.4)
    let balance_err_pct = 100*abs(f_balance_mhz/f_ideal_mhz - 1)
    echo "f_balance_mhz = $&f_balance_mhz"
    echo "balance_err_pct = $&balance_err_pct"
  else
    echo "error: the step does not fall with the period; no balance"
  end
else
  echo "error: vctl or cmim_scale not found"
end
* C1's node: phc is high from t0 + 5 ta + 10.5 ns for ta/2; read 40 ns in from either end
let tr1 = 20e-9 + 5*ta + 50e-9
let tr2 = 20e-9 + 5*ta + ta/2 - 30e-9
let c1a = -1
let c1b = -1
let vir = -1
meas tran c1a find v(xa.xfvc.c1) at=$&tr1
meas tran c1b find v(xa.xfvc.c1) at=$&tr2
meas tran vir avg v(irefa) from=$&tr1 to=$&tr2
if c1b > c1a & c1a > 0 & vir > 0
  let c1_node_pf = 1e12*(1.6e-6 - vir/100e6)*(tr2 - tr1)/(c1b - c1a)
  echo "c1_node_pf = $&c1_node_pf"
else
  echo "error: C1's ramp not found"
end
.endc
.end
