* rhotick loop bench: the whole IP on transistors from power-up to 32 us
* The supply ramps in 2 us from zero with the op-amp, the ring and the divider unpowered, so start-up is
* part of the record. C2 starts charged so that vctl sits at its top rail, vdd - 0.2 V, where the ring runs
* at its floor: the slowest start (DR-1 of the design review), which the loop must pull up to lock. The
* loop locks within 2% in 9 to 12 us and within 0.05% some 9 us later, so the last 20 periods (22 to 32 us)
* are settled. Start-up from the other rail is bench/startup.sp.
* The figures (freq_mhz, lock_error_pct, lock_us, idd_ua) are printed by the measurement code (measure/)
* from clk.txt; vctl.txt is kept for the power-up plot.
.param tramp=2u up=0 ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.ic v(xdut.vctl)={vdd - 0.2} v(xdut.xcore.sum)=0.4
.control
save v(clk) i(vsup) v(xdut.vctl)
tran 0.5n 32u 0 2n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
wrdata vctl.txt v(xdut.vctl)
.endc
.end
