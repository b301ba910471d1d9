* rhotick mc bench: the locked frequency of one mismatch sample, from near lock, 20 clock periods
* The supply is up from the operating point and the loop's state is set (bench/near_lock.sp): vctl at the
* corner's locked value, so a sample starts off its own lock by the ring's mismatch alone (about 11% for the
* largest of 30 samples with the first ring; the architecture's CI budget counts 11%). The loop removes
* g = 0.08 /V x |dlnf/dvctl| of its error a cycle, 0.34 to 0.38 with the ring's slope of 4.3 to 4.7 /V
* (bench vco), so 14 cycles bring a 12% start within 0.05% (0.66^14 = 0.003), and the last 4 periods are
* the settled window (the architecture, CI budget by bench: 15 cycles and 4 periods at g = 0.3). The record
* is 20 periods of the corner's ideal clock, nper x 0.5 us x cmim_scale (10 us at typical, 11 us at slow,
* 9 us at fast); bench/drift.py, whose starts are within 0.3% of lock, sets nper to 12. The measurement code
* (measure/) prints freq_mhz, the mean of the last 4 periods, and window_drift_pct, how far the clock still
* moved inside that window; it fails a window whose halves differ by more than 0.05%.
.param nper = 20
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
