* rhotick startup_low bench: lock from vctl at 0 V, with the supply up
* The supply, Iref and Vref stand at their full values from the operating point on, with the loop's latches
* set (bench/supply_up.sp), and vctl starts at 0 V, where the ring runs at its maximum: the fastest start,
* whose pulses must still fit (DR-2) and which the loop must pull down to lock (DR-1, DR-8, DR-21: start-up
* from both rails). The measurement code (measure/) prints lock_us (row lock_time_low, from the start of the
* record) and the other loop figures of this record; vctl.txt is kept for the start-up plot.
* tstop, the record, is sized at slow, the slowest corner: in a 20 us design run at slow (2026-12-24, extracted
* core, the ring of slope 4.4 /V, this deck) the clock locked within 2% at 6.7 us and within 0.05% of its
* final value at 10.6 us; 4 periods of 0.56 us after that, with margin, give 15 us. The measurement reads the
* last 4 periods, from a settled window only.
* Step limit 0.5 ns: with 2 ns, two runs of the sign-off run of commit df2abb4 (startup_low at typical, drift at
* slow and 27 C, a copy of this deck's body) stopped with "timestep too small" at the lead (node vs1) on the SoC
* domain's supply; every deck run at 0.5 ns ran through (doc/notes.md, "Timestep too small at 2 ns on the
* domain's supply").
.csparam tstop = 15u
.param tramp=1u ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/supply_up.sp
.ic v(xdut.vctl)=0
.control
save v(clk) i(vsup) v(xdut.vctl)
tran 0.5n $&tstop 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
wrdata vctl.txt v(xdut.vctl)
.endc
.end
