* rhotick ripple bench: peak period deviation under a 30 mVpp, 3.3 MHz square supply ripple with 2 ns edges
* From near lock with the supply up (bench/near_lock.sp): quiet until 12 us, then ripple for 20.5 us (the
* measurement needs at least 20 us of it). The
* mean of the last 8 quiet periods (8 to 12 us, where the loop has settled within a few hundredths of a
* percent) is T_quiet; the measurement code (measure/) prints dev_pct = max |T_i/T_quiet - 1| over the
* rippled periods. The deck prints the ripple seen at the IP's supply pin, peak to peak, so the record shows
* that the lead passes it in full.
* Step limit 0.5 ns, four steps on each 2 ns ripple edge: with 2 ns (the other loop benches' limit) ngspice
* stopped at slow with "timestep too small" 1 to 19 us into the ripple in five runs; with 0.5 ns, or with
* trtol 0.5 in its place, it ran through (doc/notes.md, "Ripple bench at slow stopped").
.param tramp=1u ripple_pp=30m tripple=12u
.include circuit/rhotick.sp
.include bench/fixture.sp
.include bench/near_lock.sp
.control
save v(clk) i(vsup) v(vdd)
tran 0.5n 32.5u 0 0.5n
meas tran vpin_max max v(vdd) from=20u to=31u
meas tran vpin_min min v(vdd) from=20u to=31u
let pin_ripple_mv = 1000*(vpin_max - vpin_min)
echo "pin_ripple_mv = $&pin_ripple_mv"
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
.endc
.end
