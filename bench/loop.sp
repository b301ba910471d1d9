* rhotick loop bench: the whole IP on transistors from power-up to 80 us
* The supply ramps in 2 us from zero with the op-amp, the ring and the divider unpowered, so start-up is
* part of the record. The figures (freq_mhz, lock_error_pct, lock_us, idd_ua) are printed by the
* measurement code (measure/) from clk.txt; vctl.txt is kept for the power-up plot.
.param tramp=2u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.control
save v(clk) i(vsup) v(xdut.vctl)
tran 0.5n 80u 0 2n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
wrdata vctl.txt v(xdut.vctl)
.endc
.end
