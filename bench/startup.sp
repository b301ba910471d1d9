* rhotick start-up bench (DR-1 of the design review): power-up with C2 charged so that vctl starts at its
* top rail, vdd - 0.2 V, where the ring runs at its floor. The loop must pull the ring up to lock; the
* measurement code (measure/) prints the loop's figures, of which lock_us is held by the row startup_lock.
.param tramp=2u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.ic v(xdut.vctl)={vdd - 0.2} v(xdut.xcore.sum)=0.4
.control
save v(clk) i(vsup)
tran 0.5n 80u 0 2n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
.endc
.end
