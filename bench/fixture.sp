* Bench fixture of the loop, mc, ripple and drift benches: the IP between its real sources and loads.
* The deck that includes this sets .param tramp (supply ramp), up (0: the supply, Iref and Vref ramp from
* zero, a power-up; 1: they stand at their full values from the operating point on, the near-lock start of
* bench/near_lock.sp), ripple_pp (square ripple, peak to peak) and tripple (when the ripple starts).
* Supply: a ramp with a real edge through the package lead, 0.5 ohm and 1 nH, to the IP's pin vdd. The
* ripple source adds a square wave of ripple_pp at 3.3 MHz with 2 ns edges around the nominal supply from
* tripple on (a step of -ripple_pp/2 and a pulse train of ripple_pp, so the supply is exactly vdd before
* tripple). The plan's SoC domain (the lead, 1 nF with 0.1 ohm, 1 ohm of grid to the pin; DR-15 of the design
* review) took 44% fewer time points, but its loop runs stopped with "timestep too small" in 7 of about 60
* runs at a 2 ns step limit and 1 of 4 at 0.5 ns (the sign-off run of commit df2abb4 and design runs,
* 2026-12-24), where the bare lead ran every loop run of that day through; so the bench keeps the bare lead
* (doc/notes.md, "The SoC domain's supply taken back"; pending row soc_domain_supply).
Vsup vsup 0 PWL(0 {up*vdd} {tramp} {vdd})
Vrstep vr1 vsup PULSE(0 {-ripple_pp/2} {tripple} 2n 2n 1 2)
Vrsq vr2 vr1 PULSE(0 {ripple_pp} {tripple} 2n 2n {0.5/3.3e6 - 2n} {1/3.3e6})
Rsup vr2 vs1 0.5
Lsup vs1 vdd 1n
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
