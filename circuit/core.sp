* core: the frequency-to-voltage converter and the discrete-time integrator, the block that is drawn.
* Ports as the plan gives them. The summing node and the op-amp's bias stay inside.
.include fvc.sp
.include integrator.sp
.subckt core vdd vss iref vref phc phcb pht phtb phr vctl ib_vco ib_pg
xfvc vdd vss iref phc phcb pht phtb phr sum ib_vco ib_pg ib_oa fvc
xint vdd vss vref sum vctl ib_oa integrator
* Estimated wire loads (schematic only; the drawn core's extraction replaces them).
XCw_sum sum vss cparasitic c=5f     $ S2 to C2's top plate and the op-amp's input: about 40 um of Metal2
XCw_iboa ib_oa vss cparasitic c=3f  $ bias line from the mirror bank to the op-amp: about 25 um
.ends core
