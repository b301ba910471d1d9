rhotick mismatch split: DC sensitivities of the charge current and of the op-amp's offset to each device's Vt and current factor
* The locked frequency is f = I_charge / (2 C1 (Vref + Vos)): a relative error of the converter's charge current
* moves f one for one, and the integrator's input offset Vos by -Vos/Vref. This deck reads, at the operating
* point, how much each device's threshold and current factor move those two, so that a sigma of frequency can be
* split by device group (scripts/mismatch_split.py multiplies them by the kit's local sigmas).
*   xf  the converter (circuit/fvc.sp, the cell itself) in its charge phase: phc high, phcb low (S1 on, S1b
*       off), phr low (S3 off), Iref 1.6 uA from the supply into the iref pin with 100 Meg and 1 pF beside it
*       (as bench/fvc.sp feeds it), vref at 0.4 V, each current output into an NMOS diode like its consumer's.
*       C1 is held at 0.2 V, mid ramp, through S2: pht is held high by a source of its own and sum is held at
*       0.2 V by the bench, as the cell has no other DC path to C1. In use sum stands at Vref and S2 is off
*       while C1 charges; S2's state moves only S2's leakage, pA against 1.6 uA. I_charge is the current
*       into sum's source less the current of pht's source, the gate current of S2 (as in bench fvc's copy xm).
*   xo  the op-amp (cell opamp) as a follower of 0.4 V with its output held at 0.537 V, the locked vctl at
*       typical (bench/near_lock.sp's table at 27 C): a 0.137 V source from out to inn, so that
*       Vos = v(inn) - v(inp) is the offset of the op-amp in the loop, where sum settles at Vref + Vos. Its
*       bias pin takes 1.6 uA from the supply (100 Meg, 1 pF), as ib_oa gives it.
* Perturbation: the PSP model's own instance parameters, the two that the kit's mismatch section samples
* (sg13g2_moslv_mod_mismatch.lib): delvto, a threshold shift (positive raises |Vt| for both types), and factuo,
* the mobility factor, which scales the current factor. Each is moved by +-1 mV and by 1 +- 0.01 about its value
* on every device of xf and xo in turn, one operating point each, the others left at theirs: central
* differences, so the curvature cancels. The operating point before each device's moves is solved afresh and
* gives the reference.
* Figures, for each device d (ngspice's lower-case instance name, e.g. xmn0):
*   dlni_dvt_d   d ln(I_charge)/d delvto, 1/V          (converter devices)
*   dlni_dlnb_d  d ln(I_charge)/d ln(factuo)            (converter devices)
*   dvos_dvt_d   dVos/d delvto, V/V                     (op-amp devices)
*   dvos_dlnb_d  dVos/d ln(factuo), V                   (op-amp devices)
*   w_um_d, l_um_d, area_um2_d (w l m, the area that the kit's sigmas divide by), id_ua_d (|ids| at the
*   operating point), with oa_ before d for the op-amp's devices;
*   and the operating point: i_charge_ua, iref_in_ua, nd_off_mv (nd against MN0's Vgs), vos_mv (systematic,
*   at this output level), vref_v.
* Device lists: every MOS device of circuit/fvc.sp and circuit/opamp.sp, by type; scripts/mismatch_split.py
* fails if a device of either file is missing here, so a device added to a cell must be added to a list. The
* current outputs MP2 to MP4 and their cascodes feed the other blocks only: their mismatch moves a consumer's
* bias, not the charge current. The power-up bypass (MPT, the timer's inverters, MB0, MB1) is off here, CT at
* vdd, as in operation.
* Tolerances tightened for the differences: reltol 1e-6, so that a 1 mV move of a mirror device (2% of its
* current) reads to a part in 1e4. At 1e-7 the operating points needed gmin and source stepping, took seconds
* each, and one failed.

.include circuit/fvc.sp

Vdd vdd 0 {vdd}

* ================= xf: the converter in its charge phase, C1 held at 0.2 V through S2
Iir vdd iref 1.6u
Rir iref 0 100Meg
Cir iref 0 1p
xf vdd 0 iref vrf hi lo pt lo lo sum ib_vco ib_pg ib_oa fvc
Vrf vrf 0 0.4
Rlo lo 0 1k
Rhi hi vdd 1k
Vpt pt 0 {vdd}
Vsum sum 0 0.2
XLv ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ consumer's diode
XLp ib_pg ib_pg 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ consumer's diode
XLo ib_oa ib_oa 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ consumer's diode

* ================= xo: the op-amp as a follower of 0.4 V, its output at the locked vctl
Iibo vdd ibo 1.6u
Ribo ibo 0 100Meg
Cibo ibo 0 1p
Vinpo inpo 0 0.4
xo vdd 0 inpo inno outo ibo opamp
Vshift outo inno 0.137

.control
option reltol=1e-6 abstol=1e-14 vntol=1e-9
set fvc_nmos = ( xmn0 xmn1 xmn1c xmnr xmn2 xmsi xmsu xmtn1 xmtn2 xmb0n xmb1n xms1n xms1b xms2a xms2b xms2m xms2d xms3 xmnba xmnbb )
set fvc_pmos = ( xmp0 xmp0c xmpb xmpsu xmpt xmtp1 xmtp2 xmb0p xmb1p xmp5 xmp5c xmp1 xmp1c xms1p xmp6 xmpba xmpbb xmp2 xmp2c xmp3 xmp3c xmp4 xmp4c )
set oa_nmos = ( xmb xmbp xn3 xn4 xn5 xn6 xn11 )
set oa_pmos = ( xpb xp0 xp1 xp2 xp7 xp8 xp9 xp10 xp12 )
* pieces of names: instance paths, @-references into them and vectors of an earlier plot
set at = "@"
set bw = "[w]"
set bl = "[l]"
set bm = "[mult]"
set bi = "[ids]"
set bd = "[delvto]"
set bf = "[factuo]"
set qs = ".vsum#branch"
set qt = ".vpt#branch"
set qo = ".inno"
set qi = ".inpo"

* ---- the operating point
op
let ich = vsum#branch + vpt#branch
let i_charge_ua = 1e6*ich
let iref_in_ua = 1e6*(1.6e-6 - v(iref)/100e6)
let nd_off_mv = 1000*(v(xf.nd) - v(iref))
let vos_mv = 1000*(v(inno) - v(inpo))
let vref_v = v(vrf)
let nok = 0
if i_charge_ua > 1.3 & i_charge_ua < 1.9 & abs(vos_mv) < 20 & abs(v(outo) - 0.537) < 0.03
  let nok = 1
  echo "i_charge_ua = $&i_charge_ua"
  echo "iref_in_ua = $&iref_in_ua"
  echo "nd_off_mv = $&nd_off_mv"
  echo "vos_mv = $&vos_mv"
  echo "vref_v = $&vref_v"
else
  echo "error: operating point off: charge current $&i_charge_ua uA, op-amp offset $&vos_mv mV"
end

if nok = 1
  * Vectors live in the plot of the analysis that made them, so every figure is echoed, or kept as a
  * variable, before the next op; a vector of an earlier op is reached through its plot's name ($curplot).
  * ---- the converter's devices: d ln(I_charge) / d delvto and / d ln(factuo)
  set pre = n.xf.
  foreach t nmos pmos
    strcmp isn $t "nmos"
    if $isn = 0
      set devs = ( $fvc_nmos )
    else
      set devs = ( $fvc_pmos )
    end
    set sfx = .nsg13_lv_$t
    foreach d $devs
      set fp = $pre$d$sfx
      set r1 = $at$fp$bw
      set r2 = $at$fp$bl
      set r3 = $at$fp$bm
      set r4 = $at$fp$bi
      set r5 = $at$fp$bd
      set r6 = $at$fp$bf
      op
      let w_um = 1e6*$r1
      let l_um = 1e6*$r2
      let area_um2 = w_um*l_um*$r3
      let id_ua = 1e6*abs($r4)
      echo "w_um_$d = $&w_um"
      echo "l_um_$d = $&l_um"
      echo "area_um2_$d = $&area_um2"
      echo "id_ua_$d = $&id_ua"
      let x0 = $r5
      let f0 = $r6
      let xp = x0 + 1m
      let xm = x0 - 1m
      let fu = f0*1.01
      let fd = f0*0.99
      set x0s = "$&x0"
      set xps = "$&xp"
      set xms = "$&xm"
      set f0s = "$&f0"
      set fus = "$&fu"
      set fds = "$&fd"
      set pz = $curplot
      set i0a = $pz$qs
      set i0b = $pz$qt
      alter $fp delvto = $xps
      op
      set pp = $curplot
      set ipa = $pp$qs
      set ipb = $pp$qt
      alter $fp delvto = $xms
      op
      let s_vt = (($ipa + $ipb) - (vsum#branch + vpt#branch))/2e-3/($i0a + $i0b)
      echo "dlni_dvt_$d = $&s_vt"
      alter $fp delvto = $x0s
      alter $fp factuo = $fus
      op
      set pp = $curplot
      set ipa = $pp$qs
      set ipb = $pp$qt
      alter $fp factuo = $fds
      op
      let s_b = (($ipa + $ipb) - (vsum#branch + vpt#branch))/(ln(1.01) - ln(0.99))/($i0a + $i0b)
      echo "dlni_dlnb_$d = $&s_b"
      alter $fp factuo = $f0s
    end
  end

  * ---- the op-amp's devices: dVos / d delvto and / d ln(factuo)
  set pre = n.xo.
  foreach t nmos pmos
    strcmp isn $t "nmos"
    if $isn = 0
      set devs = ( $oa_nmos )
    else
      set devs = ( $oa_pmos )
    end
    set sfx = .nsg13_lv_$t
    foreach d $devs
      set fp = $pre$d$sfx
      set r1 = $at$fp$bw
      set r2 = $at$fp$bl
      set r3 = $at$fp$bm
      set r4 = $at$fp$bi
      set r5 = $at$fp$bd
      set r6 = $at$fp$bf
      op
      let w_um = 1e6*$r1
      let l_um = 1e6*$r2
      let area_um2 = w_um*l_um*$r3
      let id_ua = 1e6*abs($r4)
      echo "w_um_oa_$d = $&w_um"
      echo "l_um_oa_$d = $&l_um"
      echo "area_um2_oa_$d = $&area_um2"
      echo "id_ua_oa_$d = $&id_ua"
      let x0 = $r5
      let f0 = $r6
      let xp = x0 + 1m
      let xm = x0 - 1m
      let fu = f0*1.01
      let fd = f0*0.99
      set x0s = "$&x0"
      set xps = "$&xp"
      set xms = "$&xm"
      set f0s = "$&f0"
      set fus = "$&fu"
      set fds = "$&fd"
      alter $fp delvto = $xps
      op
      set pp = $curplot
      set vpa = $pp$qo
      set vpb = $pp$qi
      alter $fp delvto = $xms
      op
      let s_vt = (($vpa - $vpb) - (v(inno) - v(inpo)))/2e-3
      echo "dvos_dvt_$d = $&s_vt"
      alter $fp delvto = $x0s
      alter $fp factuo = $fus
      op
      set pp = $curplot
      set vpa = $pp$qo
      set vpb = $pp$qi
      alter $fp factuo = $fds
      op
      let s_b = (($vpa - $vpb) - (v(inno) - v(inpo)))/(ln(1.01) - ln(0.99))
      echo "dvos_dlnb_$d = $&s_b"
      alter $fp factuo = $f0s
    end
  end
end
.endc
.end
