* rhotick ripple bench: peak period deviation under a 30 mVpp, 3.3 MHz square supply ripple with 2 ns edges
* From near lock, quiet until 30 us, then ripple for 21 us. The loop needs about 25 us after power-up to
* settle within a few tenths of a percent, so the mean of the last 20 quiet periods (20 to 30 us) is taken
* as T_quiet by the measurement code (measure/), which prints dev_pct = max |T_i/T_quiet - 1| over the
* rippled periods.
.param tramp=1u ripple_pp=30m tripple=30u
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/near_lock.sp
.control
save v(clk) i(vsup)
tran 0.5n 51u 0 2n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
.endc
.end
