* rhotick startup_low bench: lock from vctl at 0 V, with the supply up
* The supply, Iref and Vref stand at their full values from the operating point on, with the loop's latches
* set (bench/supply_up.sp), and vctl starts at 0 V, where the ring runs at its maximum: the fastest start,
* whose pulses must still fit (DR-2) and which the loop must pull down to lock (DR-1, DR-8, DR-21: start-up
* from both rails). The measurement code (measure/) prints lock_us (row lock_time_low, from the start of the
* record) and the other loop figures of this record; vctl.txt is kept for the start-up plot.
* tstop, the record, is sized at slow, the slowest corner: in a 45 us design run at slow (2026-12-24, extracted
* core, this deck) the clock locked within 2% at 15.8 us and within 0.05% of its final value at 28.7 us; 4
* periods of 0.56 us after that give 31 us. The loop removes about 0.16 of its error a cycle; with a larger
* loop gain the settling part shrinks in proportion (cycles to 0.05% scale with 1/-ln(1 - g)). The
* measurement's loop mean runs over its last 20 periods, which reach 16 periods back into the settling, so its
* final value, and with it lock_us, reads that window's mean (lock_us 0.6 us early at slow on this record).
.csparam tstop = 20u
.param tramp=1u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/supply_up.sp
.ic v(xdut.vctl)=0
.control
save v(clk) i(vsup) v(xdut.vctl)
tran 0.5n $&tstop 0 2n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
wrdata vctl.txt v(xdut.vctl)
.endc
.end
