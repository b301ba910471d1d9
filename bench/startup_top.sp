* rhotick startup_top bench: lock from vctl at its top rail, with the supply up
* The supply, Iref and Vref stand at their full values from the operating point on, with the loop's latches
* set (bench/supply_up.sp), and vctl starts at its top rail, vdd - 0.2 V, where the ring runs at its floor:
* the slowest start (DR-1 of the design review), which the loop must pull up to lock. The measurement code
* (measure/) prints lock_us (row lock_time_top, from the start of the record) and the other loop figures of
* this record; vctl.txt is kept for the start-up plot.
* tstop, the record, is sized at slow, the slowest corner: in a 45 us design run at slow (2026-12-24, extracted
* core, this deck) the clock locked within 2% at 10.6 us and within 0.05% of its final value at 23.7 us; 4
* periods of 0.56 us after that give 26 us. The loop removes about 0.16 of its error a cycle; with a larger
* loop gain the settling part shrinks in proportion (cycles to 0.05% scale with 1/-ln(1 - g)). The
* measurement's loop mean runs over its last 20 periods, which reach 16 periods back into the settling, so its
* final value, and with it lock_us, reads that window's mean (lock_us 0.6 us early at slow on this record).
.csparam tstop = 24u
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
