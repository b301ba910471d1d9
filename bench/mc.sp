* rhotick mc bench: the locked frequency of one mismatch sample, from near lock, 16 clock periods
* The supply is up from the operating point and the loop's state is set (bench/near_lock.sp): vctl at the
* corner's locked value, so a sample starts off its own lock by the ring's mismatch alone: 2.8 to 10.3% in
* eight samples at typical, 12.4% in another (design runs of a 6 us copy of this deck, 2026-12-24, extracted
* core). The loop's error falls by 0.45 to 0.6 of itself a cycle once within a few percent (those runs; it
* may overshoot once, the vco's input filter being a second pole), so 11 cycles bring a 15% start within
* 0.03%, and the last 4 periods are the settled window (the architecture, CI budget by bench: 15 cycles and
* 4 periods at g = 0.3). The record is 16 periods of the corner's ideal clock, nper x 0.5 us x cmim_scale
* (8 us at typical, where the mismatch samples run): in the 25 samples that ran through in the sign-off run of
* commit df2abb4 (2026-12-24, 18 periods, extracted core), the 4-period window first passed the 0.05% settling
* test after 9 to 12 periods, and the same records cut at 8 us give each sample's freq_mhz within 0.002% and
* a window drift under 0.004%, sigma/mean 0.858% either way; bench/drift.py, whose starts are within 0.1% of lock,
* sets nper to 12. The measurement code (measure/) prints freq_mhz, the mean of the last 4 periods, and
* window_drift_pct, how far the clock still moved inside that window; it fails a window whose halves differ
* by more than 0.05%.
* Step limit 0.5 ns: with 2 ns, two runs of the sign-off run of commit df2abb4 (startup_low at typical, drift at
* slow and 27 C, a copy of this deck's body) stopped with "timestep too small" at the lead (node vs1) on the SoC
* domain's supply; every deck run at 0.5 ns ran through (doc/notes.md, "Timestep too small at 2 ns on the
* domain's supply").
.param nper = 16
.csparam tstop = {nper * 2 * 1p * cmim_scale * 0.4 / 1.6u}
.param tramp=1u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/near_lock.sp
.control
save v(clk) i(vsup)
tran 0.5n $&tstop 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
.endc
.end
