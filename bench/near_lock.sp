* Near-lock start of the mc, drift and ripple benches (DR-7, DR-13 of the design review): the start with the
* supply up and the loop's latches set (bench/supply_up.sp, included from beside this file), with vctl at
* the loop's locked value at the corner's process and supply and at the temperature tnl (the corner's own;
* bench/drift.py sets each of its temperatures): a quadratic in tnl through the values that
* bench/lock_vctl.py read at -40, 0, 27, 55 and 85 C (`signoff sim signoff/rhotick.toml lockv --corner
* CORNER`, extracted core with the enlarged mirrors, the iref pin at one Vgs, the vref buffer and the
* 0.95u/0.3u dummy; residuals under 0.1 mV, 0.05% of frequency; doc/notes.md, "Lock vctl table read again for the matched branch").
* The corners are told apart by the process that the kit's corner section sets (its gate-oxide factor
* sg13g2_lv_nmos_toxo: 1.04 ss, 1.00 tt, 0.96 ff), not by the supply, so a run at a supply crossing starts from
* its own process's lock. A mismatch sample starts off its own lock by the ring's mismatch alone.
.include supply_up.sp
.param nl_proc = {sg13g2_lv_nmos_toxo > 1.02 ? 1 : (sg13g2_lv_nmos_toxo < 0.98 ? -1 : 0)}
.param tnl = {nl_proc > 0 ? -40 : (nl_proc < 0 ? 85 : 27)}
.param dtl = {tnl - 27}
.param vctl0 = {1m * (nl_proc > 0 ? 573.62 + 0.1449*dtl - 3.111e-4*dtl*dtl
+                                 : (nl_proc < 0 ? 485.04 - 0.2714*dtl + 2.440e-4*dtl*dtl
+                                                : 538.12 - 0.1265*dtl + 5.318e-05*dtl*dtl))}
.ic v(xdut.vctl)={vctl0}
