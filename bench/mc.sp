* rhotick mc bench: the locked frequency of one mismatch sample, from near lock, 14 us
* The supply is up from the operating point and the loop's state is set (bench/near_lock.sp). The loop
* removes about 0.16 of its frequency error each 500 ns cycle, so a start within 3% of a sample's lock is
* within 0.05% after 21 cycles (10.5 us); the measurement code (measure/) prints freq_mhz, the mean of the
* last 8 periods (10 to 14 us), and window_drift_pct, how far the clock still moved inside that window.
* The short record was checked against a 20 us one at typical (doc/notes.md, "Near-lock start").
.param tramp=1u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/near_lock.sp
.control
save v(clk) i(vsup)
tran 0.5n 14u 0 2n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
.endc
.end
