* Near-lock start of the mc, drift and ripple benches (DR-7, DR-13 of the design review): the supply, Iref
* and Vref stand at their full values from the operating point on (.param up=1 of bench/fixture.sp), and the
* operating point is solved with the loop's state set by .ic, so no latch is left metastable and no charge
* of C2 is lost to a supply ramp:
*   vctl    the corner's lock value read at the end of 20 us near-lock runs of the loop (typical 1.2 V
*           0.640 V, slow 1.08 V 0.611 V, fast 1.32 V 0.622 V); the corners are told apart by their supply.
*           The slow and fast values came from design runs whose fixture had a 1 nF decoupler at the pin,
*           which this fixture does not have; a start a few mV off lock only lengthens the settling
*   sum     Vref, where the integrator holds it
*   c1      empty, the state at the start of a charge phase
*   o1..o5  the ring, one node set against its input (o5 low with o4 low), so it runs from the first step
*   div2    q low, ck4 high: the slave holds q, the master holds d = not q
* With ck low (q low) the pulse generator's phc is high and its latch is set; its delay cells are static
* and need no .ic.
.param up=1
.param vctl0 = {vdd < 1.14 ? 0.611 : (vdd > 1.26 ? 0.622 : 0.640)}
.ic v(xdut.vctl)={vctl0} v(xdut.xcore.sum)=0.4 v(xdut.xcore.xfvc.c1)=0
.ic v(xdut.xvco.o1)={vdd} v(xdut.xvco.o2)=0 v(xdut.xvco.o3)={vdd} v(xdut.xvco.o4)=0 v(xdut.xvco.o5)=0
.ic v(xdut.xdiv.q)=0 v(xdut.xdiv.s)={vdd} v(xdut.xdiv.m)=0 v(xdut.xdiv.mb)={vdd} v(xdut.xdiv.d)={vdd}
