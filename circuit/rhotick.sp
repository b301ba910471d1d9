* rhotick: the whole IP, a 2 MHz frequency-locked RC reference clock.
* vdd vss: the shared 1.2 V supply. iref: 1.6 uA sourced into the pin. vref: 0.4 V. clk: the 2 MHz output.
* The blocks are leaf cells (circuit/vco.sp, div2.sp, pulsegen.sp, core.sp); this level only wires them,
* with the kit's cparasitic as estimated wire loads between blocks.
.subckt rhotick vdd vss iref vref clk
xcore vdd vss iref vref phc phcb pht phtb phr vctl ib_vco ib_pg core
xvco vdd vss vctl ib_vco ck4 vco
xdiv vdd vss ck4 ck ckb clk div2
xpg vdd vss ck ib_pg phc phcb pht phtb phr phrb pulsegen
* Wire loads between blocks, from a floorplan of core, vco, div2 and pulsegen side by side (about 150 um
* across): 0.1 fF/um of Metal2 or Metal3 over substrate.
XCw_vctl vctl vss cparasitic c=10f    $ integrator output to the vco's V-to-I gate, about 100 um
XCw_ibv ib_vco vss cparasitic c=10f   $ bias line core to vco
XCw_ibp ib_pg vss cparasitic c=10f    $ bias line core to pulsegen
XCw_ck4 ck4 vss cparasitic c=5f       $ vco buffer to the flip-flop
XCw_ck ck vss cparasitic c=10f        $ div2 to pulsegen
XCw_ckb ckb vss cparasitic c=2f       $ stub
XCw_phc phc vss cparasitic c=10f      $ each phase line pulsegen to core, about 100 um
XCw_phcb phcb vss cparasitic c=10f
XCw_pht pht vss cparasitic c=10f
XCw_phtb phtb vss cparasitic c=10f
XCw_phr phr vss cparasitic c=10f
XCw_phrb phrb vss cparasitic c=2f     $ stub
XCw_clk clk vss cparasitic c=5f       $ div2 to the IP's edge
.ends rhotick
