* rhotick loop bench: the whole IP on transistors from power-up
* A real power-up: the supply, Iref and Vref ramp from zero in 2 us (bench/fixture.sp, up=0) with every node
* of the IP at 0 V, and no .ic (a .ic set while the supply is at 0 V does not hold once it ramps). Where vctl
* goes while the op-amp and the ring come up is the circuit's own; the deck prints vctl_start_v, vctl at
* 3 us: the supply is up at 2 us, and the converter's mirror gates, low-passed with a time constant of
* about 1 us (circuit/fvc.sp), bias the op-amp and the ring about 1 us later, so 3 us is where the loop
* starts from. At slow vctl follows the ramp up to 0.81 V at 3 us (its top rail, vdd - 0.2 V, is 0.88 V),
* its peak, and the loop pulls it down from there (design run of 2026-12-24, extracted core). Start-up from vctl's rails with the supply up is bench/startup_top.sp and startup_low.sp.
* The figures (freq_mhz, lock_error_pct, lock_us, idd_ua) are printed by the measurement code (measure/)
* from clk.txt; vctl.txt is kept for the power-up plot.
* tstop, the record, is sized at slow, the slowest corner: in a 28 us design run at slow (2026-12-24, extracted
* core, the ring of slope 4.4 /V, this deck) the clock locked within 2% at 13.8 us and within 0.05% of its
* final value at 19.4 us; 4 periods of 0.56 us after that, with margin, give 24 us. The tail of this record
* is the converter's filtered bias still settling after the ramp (0.76 of the error left a cycle, a time
* constant near 2 us), so it settles more slowly than the rail starts. The measurement reads the last 4
* periods, from a settled window only.
* Step limit 0.5 ns: with the 2 ns of the other loop decks (and trtol=1) this deck stopped at slow with
* "timestep too small" at 15.2 us, with 1 ns at 12.2 us; with 0.5 ns it ran through (doc/notes.md, "Step
* control on the SoC domain's supply").
.csparam tstop = 24u
.param tramp=2u up=0 ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.control
save v(clk) i(vsup) v(xdut.vctl)
tran 0.5n $&tstop 0 0.5n
meas tran vctl_start_v find v(xdut.vctl) at=3u
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
wrdata vctl.txt v(xdut.vctl)
.endc
.end
