* div2: divide-by-2 of the 4 MHz ring clock into ck (2 MHz, 50 %), its complement ckb, and the IP's
* output clk. A toggle flip-flop of kit cells: both edges of ck come from the same Q, one clock edge
* apart, through the same buffer, so the duty cycle is set by the ring's period alone and by the
* difference of one flip-flop's clock-to-Q rise and fall delays (picoseconds against 250 ns).
* Ports: vdd vss ck4 (ring clock in) ck (to the pulse generator, about 30 fF) ckb (complement of ck)
* clk (the IP's output to the SoC).
.subckt div2 vdd vss ck4 ck ckb clk
* RESET_B held high by a kit tie cell: no gate input sits on a bare supply rail.
Xtie rstb vdd vss sg13g2_tiehi
* Toggle: Q_N fed back to D. No reset: the phase of ck after power-up is of no concern to the loop.
Xff q qn ck4 qn rstb vdd vss sg13g2_dfrbp_1
* ck: one buffer from Q, the smallest kit buffer drives 30 fF with edges well under 1 ns.
Xbck ck q vdd vss sg13g2_buf_1
* ckb: one inverter from the same Q, so ck and ckb change together within one gate delay.
Xick ckb q vdd vss sg13g2_inv_1
* clk: the IP's output drives SoC wiring (about 50 fF and a buffer input): a 2x buffer keeps its
* edges near 100 ps.
Xbclk clk q vdd vss sg13g2_buf_2
* Estimated wire loads inside the cell: Q to its three loads, and the Q_N to D feedback.
XCwq q vss cparasitic c=3f
XCwqn qn vss cparasitic c=2f
.ends div2
