* model vco bench: ring frequency at six control voltages and at two supplies, for the real-number model
* Run by bench/model.py after $SIGNOFF_HEADER and $SIGNOFF_NETLIST (vco and div2 by name). The vco with its
* real load, as in bench/vco.sp: div2, whose clk drives a kit buffer and 50 fF and whose ck drives an
* inverter and 27 fF (the pulse generator's input and wire); 5 fF of wire on ck4. Supply through 0.5 ohm and
* 1 nH, ramped over 0.5 us with ib (1.6 uA from vdd into the pin, 100 Meg and 1 pF beside it), so the ring and
* the flip-flop start from the ramp. vctl through 10 kohm.
* One transient: vctl steps through 0.25, 0.45, 0.55, 0.65, 0.75 V and vdd - 0.2 V (the floor, the slowest
* the ring runs), then back to 0.65 V, where the supply steps to 1.02 vdd and to 0.98 vdd. Each window is
* 150 ns of settling and 4.5 of the longest ring periods that the three corners give at its point (slow:
* 175 ns at 0.25 V to 384 ns at 0.75 V, 307 ns at 0.65 V and 0.98 vdd; the floor: 705 ns at fast), so it holds
* three whole periods or more; the first window starts at 1.2 us, after the ramp and the ring's start.
* bench/model.py reads the points (v1..v5, vdd - vfloor) and the window ends (w1..w7) from the .param lines
* below, and the mean ring period in each window from model_vco.txt.
.param v1=0.25 v2=0.45 v3=0.55 v4=0.65 v5=0.75 vfloor=0.2
.param w1=2.0u w2=3.15u w3=4.45u w4=5.95u w5=7.85u w6=11.2u w7=12.7u

Vsup vsup 0 PWL(0 0 0.5u {vdd} {w6} {vdd} {w6+10n} {1.02*vdd} {w7} {1.02*vdd} {w7+10n} {0.98*vdd})
Rsup vsup vdd1 0.5
Lsup vdd1 vdd 1n
Iib vdd ib PWL(0 0 0.5u 1.6u)
Rib ib 0 100Meg
Cib ib 0 1p
Vctl_src vctl_s 0 PWL(0 {v1} {w1} {v1} {w1+2n} {v2} {w2} {v2} {w2+2n} {v3} {w3} {v3} {w3+2n} {v4}
+ {w4} {v4} {w4+2n} {v5} {w5} {v5} {w5+2n} {vdd-vfloor} {w6} {vdd-vfloor} {w6+2n} {v4})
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
tran 0.5n 14.3u 0 2n
set wr_singlescale
set wr_vecnames
wrdata model_vco.txt v(ck4)
.endc
.end
