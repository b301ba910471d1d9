* rhotick startup_top bench: lock from vctl at its top rail, with the supply up
* The supply, Iref and Vref stand at their full values from the operating point on, with the loop's latches
* set (bench/supply_up.sp), and vctl starts at its top rail, vdd - 0.2 V, where the ring runs at its floor:
* the slowest start (DR-1 of the design review), which the loop must pull up to lock. The measurement code
* (measure/) prints lock_us (row lock_time_top, from the start of the record) and the other loop figures of
* this record; vctl.txt is kept for the start-up plot.
* tstop, the record, is sized from the sign-off run of commit df2abb4 (2026-12-24, extracted core, this deck
* at 24 us): the clock locked within 2% at 5.1 to 7.3 us, its 4-period window first passed the measurement's
* 0.05% settling test at 10.8 us (slow) to 11.8 us (fast), and g (the loop's fraction of error removed a
* cycle) read 0.385 to 0.473. Cut to 16 us, the same records give the same freq_mhz (within 0.0003%), lock_us
* and g (within 0.001), with a window drift under 0.0003%: about 8 settled periods of margin.
.csparam tstop = 16u
.param tramp=1u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/supply_up.sp
.ic v(xdut.vctl)={vdd - 0.2}
.control
save v(clk) i(vsup) v(xdut.vctl)
tran 0.5n $&tstop 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
wrdata vctl.txt v(xdut.vctl)
.endc
.end
