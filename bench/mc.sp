* rhotick mc bench: the locked frequency of one mismatch sample, from near lock, 36 clock periods
* The supply is up from the operating point and the loop's state is set (bench/near_lock.sp): vctl at the
* corner's locked value, so a sample starts off its own lock by the ring's mismatch alone: 3.5 to 5.6% in
* four samples at typical (design run of 2026-12-24), about 11% for the largest of 30. The loop removes about
* 0.18 of its frequency error each cycle (0.16 at slow), so after 28 cycles 0.004 of the start is left
* (0.008 at slow), and the mean of the last 4 periods is within 0.05% of lock from an 11% start. The record
* is 36 periods of the corner's ideal clock, nper x 0.5 us x cmim_scale (18 us at typical, 19.8 us at slow,
* 16.2 us at fast); bench/drift.py, whose starts are within 0.3% of lock, sets nper to 30. The measurement
* code (measure/) prints freq_mhz, the mean of the last 4 periods, and window_drift_pct, how far the clock
* still moved inside that window; it fails a window whose halves differ by more than 0.05%.
.param nper = 36
.csparam tstop = {nper * 2 * 1p * cmim_scale * 0.4 / 1.6u}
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
