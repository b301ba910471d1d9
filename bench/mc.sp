* rhotick mc bench: the locked frequency of one mismatch sample, from near lock, 30 clock periods
* The supply is up from the operating point and the loop's state is set (bench/near_lock.sp): vctl at the
* corner's locked value, so a sample starts off its own lock by its mismatch alone (sigma about 1.1%, the
* largest of 30 samples about 2.5%). The loop removes about 0.16 of its frequency error each cycle (0.15 at
* slow), so after 22 cycles 0.022 of the start is left (0.028 at slow), and the mean of the last 8 periods
* is within 0.04% of lock from a 2.5% start. The record is 30 periods of the corner's ideal clock,
* 15 us x cmim_scale (16.5 us at slow, 13.5 us at fast). The measurement code (measure/) prints freq_mhz,
* the mean of the last 8 periods, and window_drift_pct, how far the clock still moved inside that window.
.csparam tstop = {30 * 2 * 1p * cmim_scale * 0.4 / 1.6u}
.param tramp=1u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/near_lock.sp
.control
save v(clk) i(vsup)
tran 0.5n $&tstop 0 2n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
.endc
.end
