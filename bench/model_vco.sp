* model vco bench: ring frequency at six control voltages and at two supplies, for the real-number model
* Run by bench/model.py after $SIGNOFF_HEADER and $SIGNOFF_NETLIST (vco and div2 by name). The vco with its
* real load, as in bench/vco.sp: div2, whose clk drives a kit buffer and 50 fF and whose ck drives an
* inverter and 27 fF (the pulse generator's input and wire); 5 fF of wire on ck4. Supply as the SoC's shared
* domain (bench/fixture.sp): the lead (0.5 ohm, 1 nH), 1 nF with 0.1 ohm, 1 ohm of grid to the pin; ramped over
* 0.5 us with ib (1.6 uA from vdd into the pin, 100 Meg and 1 pF beside it), so the ring and the flip-flop
* start from the ramp. vctl through 10 kohm.
* One transient: vctl steps through 0.25, 0.40, 0.50, 0.60, 0.75 V and vdd - 0.2 V (the floor, the slowest
* the ring runs), then back to 0.50 V, next to the lock (0.43 to 0.54 V at the three corners, bench vco),
* where the supply steps to 1.02 vdd and to 0.98 vdd. Each window is 2 us of settling (bench/model.py's
* SETTLE: the vco's input filter has a time constant of about 0.3 us at slow, and the largest step, from the
* floor back to 0.50 V, is 0.6 V) and 4.5 of the longest ring periods that the three corners give at its point
* (estimated from bench vco's curves: slow 140 ns at 0.25 V, 160 ns at 0.40 V, 240 ns at 0.50 V; fast 460 ns at
* 0.60 V, 660 ns at 0.75 V; the floor 710 ns; 250 ns at 0.50 V and 0.98 vdd), so it holds three whole periods
* or more; the first window starts at 1.2 us, after the ramp and the ring's start.
* bench/model.py reads the points (v1..v5, vdd - vfloor) and the window ends (w1..w7) from the .param lines
* below, and the mean ring period in each window from model_vco.txt.
* Step limit 0.5 ns: with 2 ns this deck stopped once at typical, 27.3 us in, with "timestep too small" at the
* lead (doc/notes.md, "Bench vco: 'timestep too small' once on the SoC domain's supply").
.param v1=0.25 v2=0.40 v3=0.50 v4=0.60 v5=0.75 vfloor=0.2
.param w1=2.0u w2=4.8u w3=8.0u w4=12.2u w5=17.3u w6=22.6u w7=25.8u

Vsup vsup 0 PWL(0 0 0.5u {vdd} {w6} {vdd} {w6+10n} {1.02*vdd} {w7} {1.02*vdd} {w7+10n} {0.98*vdd})
Rsup vsup vdd1 0.5
Lsup vdd1 vdom 1n
Rdec vdom vdec 0.1
Cdec vdec 0 1n
Rgrid vdom vdd 1
Iib vdd ib PWL(0 0 0.5u 1.6u)
Rib ib 0 100Meg
Cib ib 0 1p
Vctl_src vctl_s 0 PWL(0 {v1} {w1} {v1} {w1+2n} {v2} {w2} {v2} {w2+2n} {v3} {w3} {v3} {w3+2n} {v4}
+ {w4} {v4} {w4+2n} {v5} {w5} {v5} {w5+2n} {vdd-vfloor} {w6} {vdd-vfloor} {w6+2n} {v3})
Rctl vctl_s vctl 10k
xdut vdd 0 vctl ib ck4 vco
xdiv vdd 0 ck4 ck ckb clk div2
XCwck4 ck4 0 cparasitic c=5f
Xlclk nlclk clk vdd 0 sg13g2_buf_1
XCclk clk 0 cparasitic c=50f
Xlck nlck ck vdd 0 sg13g2_inv_1
XCck ck 0 cparasitic c=27f

.control
save v(ck4)
tran 0.5n 29.1u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata model_vco.txt v(ck4)
.endc
.end
