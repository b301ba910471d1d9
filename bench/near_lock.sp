* Near-lock start of the mc, drift and ripple benches (DR-7, DR-13 of the design review): the start with the
* supply up and the loop's latches set (bench/supply_up.sp, included from beside this file), with vctl at
* the loop's locked value at the corner's process and supply and at the temperature tnl (the corner's own;
* bench/drift.py sets each of its temperatures): a quadratic in tnl through the values that
* bench/lock_vctl.py read at -40, 0, 27, 55 and 85 C (`signoff sim signoff/rhotick.toml lockv --corner
* CORNER`, extracted core with the regulated reference cascode and S1's 0.6u NMOS half, the ring's split
* stage loads and phc's filtered rail, 2026-12-24; residuals under 0.08 mV, 0.04% of frequency; the start-up
* device MPSU, added after this reading, moved the lock by about 0.2 mV, about 0.1%, not read again). The corners are told apart by the process that the kit's corner
* section sets (its gate-oxide factor sg13g2_lv_nmos_toxo: 1.04 ss, 1.00 tt, 0.96 ff), not by the supply, so a
* run at a supply crossing starts from its own process's lock. A mismatch sample starts off its own lock by the
* ring's mismatch alone.
.include supply_up.sp
.param nl_proc = {sg13g2_lv_nmos_toxo > 1.02 ? 1 : (sg13g2_lv_nmos_toxo < 0.98 ? -1 : 0)}
.param tnl = {nl_proc > 0 ? -40 : (nl_proc < 0 ? 85 : 27)}
.param dtl = {tnl - 27}
.param vctl0 = {1m * (nl_proc > 0 ? 553.61 + 0.1343*dtl - 3.11e-4*dtl*dtl
+                                 : (nl_proc < 0 ? 458.08 - 0.2506*dtl + 2.17e-4*dtl*dtl
+                                                : 515.54 - 0.1254*dtl + 4.09e-5*dtl*dtl))}
.ic v(xdut.vctl)={vctl0}
