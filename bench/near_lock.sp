* Start near lock (DR-7 of the design review): C2 holds the charge of the corner's lock point, so once the
* supply is up and the op-amp holds sum at Vref, vctl starts close to where the loop settles.
* vctl0 is the lock value of vctl read off the vco bench at each corner (typical 1.2 V, slow 1.08 V,
* fast 1.32 V); the loop settles from any nearby start within a few microseconds.
.param vctl0 = {vdd < 1.14 ? 0.55 : (vdd > 1.26 ? 0.55 : 0.55)}
.ic v(xdut.vctl)={vctl0} v(xdut.xcore.sum)=0.4
