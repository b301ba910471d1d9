* rhotick startup bench: power-up with vctl at its bottom rail, 34 us
* As bench/loop.sp, but C2 starts with vctl at 0 V, where the ring runs at its maximum (about 1.6 to 1.9
* times its lock frequency): the fastest start, whose pulses must still fit (DR-2) and which the loop must
* pull down to lock (DR-1, DR-8: start-up from both rails). From 0 V the integrator slews vctl up at the
* ring's fastest clock and the loop comes within 2% after about 17 us at typical (a 20 us record in the
* sign-off run of commit d788a6a ended before it settled), so the last 20 periods lie at 24 to 34 us. The
* measurement code prints lock_us (row
* lock_time_low) and the other loop figures of this record; vctl.txt is kept for the power-up plot.
.param tramp=2u up=0 ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.ic v(xdut.vctl)=0 v(xdut.xcore.sum)=0.4
.control
save v(clk) i(vsup) v(xdut.vctl)
tran 0.5n 34u 0 2n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
wrdata vctl.txt v(xdut.vctl)
.endc
.end
