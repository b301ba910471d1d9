* rhotick ripple bench: peak period deviation under a 30 mVpp, 3.3 MHz square supply ripple with 2 ns edges
* From near lock, quiet until 20 us, then ripple for 21 us. The measurement code (measure/) takes the mean of
* the last 20 quiet periods as T_quiet and prints dev_pct = max |T_i/T_quiet - 1| over the rippled periods.
.param tramp=1u ripple_pp=30m tripple=20u
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/near_lock.sp
.control
save v(clk) i(vsup)
tran 0.5n 41u 0 2n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
.endc
.end
