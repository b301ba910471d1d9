* rhotick ripple bench: peak period deviation under a 30 mVpp, 3.3 MHz square supply ripple with 2 ns edges
* From near lock with the supply up (bench/near_lock.sp): quiet until 6 us, then ripple for 12.5 us (the
* measurement needs at least 12 us of it: 24 clock periods hold 40 ripple periods, so every phase of the
* ripple against the clock occurs). The start's first period is 0.4% short at slow and
* the loop overshoots once (the vco's input filter is a second pole), so the quiet part is 6 us, about 11
* periods at slow (doc/notes.md, "Ripple bench's quiet record at slow"). The mean of the last 4 quiet periods (up to 6 us) is T_quiet,
* read only from a settled window (its halves' mean frequencies within 0.05%). The measurement code (measure/)
* prints f_quiet_mhz, dev_pct = max |T_i/T_quiet - 1| over the rippled periods, and the terms of that
* deviation (the plan's design review, DR-18) from the vectors written beside the clock:
*   vctl_pp_mv     vctl's peak to peak (the op-amp's output) from 6.5 us to the end
*   vctl_mean_mv   the largest move of vctl's mean over one clock period against its mean over T_quiet's window
*   vg_pp_mv, vg_mean_mv  the same at the vco's V-to-I gate, behind its input filter (row ripple_vctl)
*   c1_dev_mv      the largest move of V_C1 at the end of a charge phase (phc's fall) against its quiet mean
*   conv_err_pct   the converter's own error per cycle: max |V_C1/V_C1,quiet - Tlow/Tlow,quiet|, Tlow the
*                  charge window that V_C1 integrates (phc high)
*   pin_ripple_mv  the ripple at the IP's supply pin, plateau to plateau (the middle half of each plateau of
*                  the square, from 7 us on), so the record shows that the lead passes it in full
* The deck prints pin_ripple_pk_mv, the pin's peak to peak from 7 to 18 us, which the edges' overshoot
* raises above the plateau step. The core is its extracted netlist, where C1's node is xfvc_c1.
* The source's square is 30.1 mVpp, so that the pin's plateau step is at least the specification's 30 mV
* once the IP's own current through the domain's lead and grid is taken off.
.param tramp=1u ripple_pp=30.1m tripple=6u
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/near_lock.sp
.control
save v(clk) v(vdd) v(xdut.vctl) v(xdut.xvco.vg) v(xdut.xcore.xfvc_c1) v(xdut.phc)
tran 0.25n 18.5u 0 0.25n
meas tran vpin_max max v(vdd) from=7u to=18u
meas tran vpin_min min v(vdd) from=7u to=18u
let pin_ripple_pk_mv = 1000*(vpin_max - vpin_min)
echo "pin_ripple_pk_mv = $&pin_ripple_pk_mv"
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) v(xdut.vctl) v(xdut.xvco.vg) v(xdut.xcore.xfvc_c1) v(xdut.phc) v(vdd)
.endc
.end
