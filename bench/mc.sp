* rhotick mc bench: the locked frequency of one mismatch sample, from near lock, 30 us
* Per sample, the mean of the last 20 clock periods (20 to 30 us) is printed as freq_mhz by the measurement
* code (measure/); a sample's op-amp offset settles within about 36 cycles, 18 us (DR-7).
.param tramp=1u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/near_lock.sp
.control
save v(clk) i(vsup)
tran 0.5n 30u 0 2n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
.endc
.end
