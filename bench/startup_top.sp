* rhotick startup_top bench: lock from vctl at its top rail, with the supply up
* The supply, Iref and Vref stand at their full values from the operating point on, with the loop's latches
* set (bench/supply_up.sp), and vctl starts at its top rail, vdd - 0.2 V, where the ring runs at its floor:
* the slowest start (DR-1), which the loop must pull up. The measurement code (measure/) prints lock_us (row
* lock_time_top), g (row loop_g) and the other loop figures; vctl.txt is kept for the start-up plot. The
* record, 16 us, holds the 0.05% settling and about 8 settled periods more at every corner (doc/notes.md,
* "Records longer than their settling").
.csparam tstop = 16u
.param tramp=1u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/supply_up.sp
.ic v(xdut.vctl)={vdd - 0.2}
.control
save v(clk) i(vsup) v(xdut.vctl)
tran 0.25n $&tstop 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
wrdata vctl.txt v(xdut.vctl)
.endc
.end
