* Bench fixture of the loop, mc, ripple and drift benches: the IP between its real sources and loads.
* The deck that includes this sets .param tramp (supply ramp), up (0: the supply, Iref and Vref ramp from
* zero, a power-up; 1: they stand at their full values from the operating point on, the near-lock start of
* bench/near_lock.sp), ripple_pp (square ripple, peak to peak) and tripple (when the ripple starts).
* Supply: the SoC's shared domain (DR-15): a ramp with a real edge, the package lead (0.5 ohm, 1 nH), the
* domain's decoupling (1 nF with 0.1 ohm: the CPU logic's own capacitance) and 1 ohm of grid to the IP's pin
* vdd. The ripple source adds a square wave of ripple_pp at 3.3 MHz with 2 ns edges around the nominal supply
* from tripple on (a step of -ripple_pp/2 and a pulse train of ripple_pp, so the supply is exactly vdd before
* tripple).
* Step control: the kit's OSDI models limit no Newton step, and a step that holds a latch's whole flip can
* diverge to NaN ('timestep too small'). A 1 fC charge floor (chgtol) lets the truncation error see a small
* latch's charge, so such a step is cut; the decks limit the step to 0.25 ns, as a step over an edge that had
* not yet begun diverged once at 0.5 ns. This line follows the configuration's option line and so overrides
* its trtol (doc/notes.md, "Timestep too small on the SoC domain's supply: where the NaN comes from").
.option trtol=7 chgtol=1e-15
Vsup vsup 0 PWL(0 {up*vdd} {tramp} {vdd})
Vrstep vr1 vsup PULSE(0 {-ripple_pp/2} {tripple} 2n 2n 1 2)
Vrsq vr2 vr1 PULSE(0 {ripple_pp} {tripple} 2n 2n {0.5/3.3e6 - 2n} {1/3.3e6})
Rsup vr2 vs1 0.5
Lsup vs1 vdm 1n
Rdc vdm vdc 0.1
Cdc vdc 0 1n
Rgrid vdm vdd 1
* Iref: 1.6 uA sourced into the pin, ramped with the supply, with 100 Meg and 1 pF beside it.
Iiref 0 iref PWL(0 {up*1.6u} {tramp} 1.6u)
Riref iref 0 100Meg
Ciref iref 0 1p
* Vref: 0.4 V through 10 k.
Vvref vrf 0 PWL(0 {up*0.4} {tramp} 0.4)
Rvref vrf vref 10k
xdut vdd 0 iref vref clk rhotick
* The clock's load: a kit buffer and 50 fF.
xload ld clk vdd 0 sg13g2_buf_1
Cload clk 0 50f
