* The start with the supply up, shared by the near-lock start (bench/near_lock.sp: mc, drift, ripple) and
* the rail starts (bench/startup_top.sp, bench/startup_low.sp): the supply, Iref and Vref stand at their
* full values from the operating point on (.param up=1 of bench/fixture.sp), and the operating point is
* solved with the loop's latches set by .ic, so no latch is left metastable and no charge of C2 is lost to
* a supply ramp. The deck that includes this sets vctl, the loop's state, by an .ic of its own.
*   sum     Vref, where the integrator holds it
*   c1      empty: the converter's reset phase (phr) holds it there while ck is high
*   o1..o5  the ring, one node set against its input (o5 low with o4 low), so it runs from the first step
*   div2    q high (ck high), ck4 high: the slave has passed mb = 0 to q; ck4 falls within the ring's
*           first stage delay, the master takes d = 0, and at the next rising edge of ck4, one ring half
*           period later, q and ck fall
* With ck high from the operating point on, the pulse generator stands in its reset phase (phr high, phc and
* pht low; its delay cells are static and need no .ic). ck's first fall then starts a whole charge phase of
* one ring period, as every later cycle does. (A start with ck low and phc high charged C1 only until the
* first edge of ck4, a fraction of a period: a short first charge that set the clock some 7% off lock;
* doc/notes.md, "Near-lock start: the first charge phase".)
*   ct      vdd: the converter's power-up timer has run out, so its filter bypass is off (circuit/fvc.sp). ct
*           has no DC path but MPT's channel at zero current, and without this the operating point at slow and
*           0 C failed through gmin and source stepping in bench drift (doc/notes.md, "Bench fvc at
*           slow: the operating point failed once the power-up timer was in").
* The core is its extracted netlist (signoff/rhotick.toml), where the converter's node c1 is xfvc_c1.
.param up=1
.ic v(xdut.xcore.sum)=0.4 v(xdut.xcore.xfvc_c1)=0 v(xdut.xcore.xfvc_ct)={vdd}
.ic v(xdut.xvco.o1)={vdd} v(xdut.xvco.o2)=0 v(xdut.xvco.o3)={vdd} v(xdut.xvco.o4)=0 v(xdut.xvco.o5)=0
.ic v(xdut.xdiv.q)={vdd} v(xdut.xdiv.s)=0 v(xdut.xdiv.m)={vdd} v(xdut.xdiv.mb)=0 v(xdut.xdiv.d)=0
