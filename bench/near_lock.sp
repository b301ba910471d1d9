* Start near lock (DR-7 of the design review): C2 starts with the charge of the corner's lock point.
* The supply ramp from zero loses much of it before the op-amp's bias is up (bench ripple at typical, in
* the sign-off run: the clock overshot to 2.29 MHz at 8 us and settled within a few tenths of a percent only
* after about 25 us), so this start shortens the settling less than planned.
* vctl0 is the lock value of vctl that the vco bench reads at each corner (vctl_lock_v; typical 1.2 V:
* 0.657 V, slow 1.08 V: 0.599 V, fast 1.32 V: 0.606 V); the corners are told apart by their supply.
.param vctl0 = {vdd < 1.14 ? 0.60 : (vdd > 1.26 ? 0.61 : 0.66)}
.ic v(xdut.vctl)={vctl0} v(xdut.xcore.sum)=0.4
