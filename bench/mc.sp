* rhotick mc bench: the locked frequency of one mismatch sample, from near lock, 16 clock periods
* The supply is up from the operating point and the loop's state is set (bench/near_lock.sp): vctl at the
* corner's locked value, so a sample starts off its own lock by the ring's mismatch alone (3 to 12%). The loop
* removes 0.45 to 0.6 of its error a cycle once within a few percent, so 11 cycles bring a 15% start within
* 0.03% and the last 4 periods are the settled window: 16 periods of the corner's ideal clock,
* nper x 0.5 us x cmim_scale (bench/drift.py, whose starts are within 0.3% of lock, sets nper to 12). The
* measurement code (measure/) prints freq_mhz, the mean of the last 4 periods, and window_drift_pct; it fails
* a window whose halves differ by more than 0.05%.
.param nper = 16
.csparam tstop = {nper * 2 * 1p * cmim_scale * 0.4 / 1.6u}
.param tramp=1u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/near_lock.sp
.control
save v(clk) i(vsup)
tran 0.25n $&tstop 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
.endc
.end
