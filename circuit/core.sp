* core: the frequency-to-voltage converter and the discrete-time integrator, the block that is drawn.
* Ports as the plan gives them. The summing node and the op-amp's bias stay inside. This is what layout/core.py
* draws, device for device: no estimated wire loads here; the extracted netlist carries the wiring.
.include fvc.sp
.include integrator.sp
.subckt core vdd vss iref vref phc phcb pht phtb phr vctl ib_vco ib_pg
xfvc vdd vss iref vref phc phcb pht phtb phr sum ib_vco ib_pg ib_oa fvc
xint vdd vss vref sum vctl ib_oa integrator
.ends core
