rhotick jitter bench: an estimate of the clock's period jitter from .noise of the ring's starving currents
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate
* from small-signal noise at the ring's operating point near lock, not a simulated jitter.
*
* Model. Each ring transition lasts C dV / I, I being the starved current, so the ring's fractional
* frequency noise is the fractional noise of that current: y = dI / I. The starved current of a stage is
* a copy of the gate line nst (NMOS side) or pst (PMOS side); its noise is the line's noise times gm plus
* the starving device's own channel noise. Two replica starving devices, the stage's geometry with their
* gates on the vco's own lines and their drains held at vdd/2 (saturated, as in a transition), give that
* total drain-current noise S_n and S_p (A^2/Hz) through 1 Mohm current-to-voltage probes. The estimate
* takes S_y = (S_n / I_n^2 + S_p / I_p^2) / 2, which treats every device's own noise as common to all ten
* transitions: an upper estimate for the own part (ten independent devices would average it down).
* One clk period T0 = 2 ring periods averages y over T0, so sigma_T = T0 sqrt(integral of S_y(f)
* sinc^2(pi f T0) df). The loop removes frequency error below its bandwidth, so the integral runs from
* 50 kHz to 1 GHz. Not included: the switches'
* noise (in triode, in series with the starved current), div2 and the buffers' noise, the converter's.
* The lower bound stays at 50 kHz, below the loop's band for g = 0.39 to 0.47 (about g / (2 pi T0), 120 to
* 150 kHz), so the estimate counts some noise that the loop removes: an upper estimate.
* Prints i_starve_ua, sy_white (S_y at 1 MHz, 1/Hz), jitter_ps (sigma_T of one clk period) and
* jitter_ppm (sigma_T / T0 in ppm).
*
* vctl is held at 0.5151 / 0.5436 / 0.4435 V (typical at 27 C / slow at -40 C / fast at 85 C, told apart by the
* supply), the loop's locked values with the redrawn core (T-switch S2, C1 at 1.00 pF, vss-referred op-amp) and
* the ring of slope 4.3 to 4.7 /V (bench lockv, 2026-12-24; bench/near_lock.sp). Iref 1.6 uA into ib with
* 100 Meg beside it.
.param vctl_lock = {vdd < 1.14 ? 0.5436 : (vdd > 1.26 ? 0.4435 : 0.5151)}
Vsup vdd 0 {vdd} ac 1
* The ring's operating point is its metastable one, every stage at its trip point (the point of a
* transition); the nodeset starts the solver there.
.nodeset v(xdut.o1)={vdd/2} v(xdut.o2)={vdd/2} v(xdut.o3)={vdd/2} v(xdut.o4)={vdd/2} v(xdut.o5)={vdd/2}
Iib vdd ib 1.6u
Rib ib 0 100Meg
Vctl_src vctl 0 {vctl_lock}
xdut vdd 0 vctl ib ck4 vco
* Replica starving devices: the geometry of XMns1 and XMps1 in circuit/vco.sp, gates on the vco's lines.
XMrn dn xdut.nst 0 0 sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vdn vhalf dn 0
XMrp dp xdut.pst vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vdp dp vhalf 0
Vhalf vhalf 0 {vdd/2}
* Current-to-voltage probes, noiseless: 1 V per uA.
Hn hn 0 Vdn 1e6
Hp hp 0 Vdp 1e6
* Probe of the corner's MIM scale (T0 follows C1), not connected to the circuit.
Vpcms pcms 0 {cmim_scale}
Rpcms pcms 0 1Meg
* ngspice's noise analysis does not run with KLU ("Noise simulation is not (yet) supported with 'option KLU'"),
* which the configuration's [spice] options set for the loop decks; this deck has no extracted core and a small
* matrix, so it takes ngspice's own sparse solver back (this line follows the configuration's options).
.option sparse
.control
* Vectors used across analyses are made first, in the constant plot, so later analyses keep them.
let in = 0
let ip = 0
let t0 = 0
let i_starve_ua = 0
let yn = 0
let yp = 0
let ywn = 0
let ywp = 0
let jitter_ps = -1
let jitter_ppm = -1
let sy_white = -1
op
let in = abs(i(vdn))
let ip = abs(i(vdp))
let t0 = 500e-9 * v(pcms)
let i_starve_ua = 1e6 * (in + ip) / 2
noise v(hn) Vsup dec 40 1e3 1e9
* each noise analysis leaves its spectrum plot and then its integrated plot; go back to the spectrum
setplot noise1
* onoise_spectrum is in V/sqrt(Hz) of hn, that is 1e6 times the drain current noise in A/sqrt(Hz)
let f = real(frequency)
let w = (f ge 5e4) * (sin(pi * f * t0) / (pi * f * t0))^2
let syn = (onoise_spectrum / 1e6)^2 / in^2
let yint = integ(syn * w)
let yn = yint[length(yint) - 1]
* 1 MHz is point 120 of the sweep (40 a decade from 1 kHz)
let ywn = syn[120]
noise v(hp) Vsup dec 40 1e3 1e9
setplot noise3
let f = real(frequency)
let w = (f ge 5e4) * (sin(pi * f * t0) / (pi * f * t0))^2
let syp = (onoise_spectrum / 1e6)^2 / ip^2
let yint = integ(syp * w)
let yp = yint[length(yint) - 1]
let ywp = syp[120]
if yn > 0
  if yp > 0
    let jitter_ps = 1e12 * t0 * sqrt((yn + yp) / 2)
    let jitter_ppm = 1e6 * sqrt((yn + yp) / 2)
    let sy_white = (ywn + ywp) / 2
    print i_starve_ua sy_white jitter_ps jitter_ppm
  else
    echo "Error: the PMOS replica's noise integral is not positive"
  end
else
  echo "Error: the NMOS replica's noise integral is not positive"
end
.endc
.end
