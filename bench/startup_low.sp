* rhotick startup_low bench: lock from vctl at 0 V, with the supply up
* The supply, Iref and Vref stand at their full values from the operating point on, with the loop's latches
* set (bench/supply_up.sp), and vctl starts at 0 V, where the ring runs at its maximum: the fastest start,
* whose pulses must still fit (DR-2) and which the loop must pull down (DR-1, DR-8, DR-21). The measurement
* code (measure/) prints lock_us (row lock_time_low) and the other loop figures; vctl.txt is kept for the
* start-up plot. The record is sized at slow, the slowest to settle: 15 us holds the 0.05% settling and a
* 4-period window with margin (doc/notes.md, "Records longer than their settling").
.csparam tstop = 15u
.param tramp=1u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/supply_up.sp
.ic v(xdut.vctl)=0
.control
save v(clk) i(vsup) v(xdut.vctl)
tran 0.25n $&tstop 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
wrdata vctl.txt v(xdut.vctl)
.endc
.end
