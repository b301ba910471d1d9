* Start near lock (DR-7 of the design review): C2 holds the charge of the corner's lock point, so once the
* supply is up and the op-amp holds sum at Vref, vctl starts close to where the loop settles.
* vctl0 is the lock value of vctl that the vco bench reads at each corner (vctl_lock_v; typical 1.2 V:
* 0.657 V, slow 1.08 V: 0.599 V, fast 1.32 V: 0.606 V); the corners are told apart by their supply.
.param vctl0 = {vdd < 1.14 ? 0.60 : (vdd > 1.26 ? 0.61 : 0.66)}
.ic v(xdut.vctl)={vctl0} v(xdut.xcore.sum)=0.4
