* div2: divide-by-2 of the 4 MHz ring clock into ck (2 MHz, 50 %), its complement ckb, and the IP's
* output clk. A static master-slave toggle flip-flop of the project's own, on transmission gates: both
* edges of ck come from the same slave node q, one ring period apart, through the same buffer, so the
* duty cycle is set by the ring's period alone and by the difference of q's own rise and fall delays
* (picoseconds against 250 ns).
* Why not the kit's sg13g2_dfrbp_1: its reset stack (tied off by a tiehi cell whose diode node floats)
* and its stacked clocked nodes gave the loop's transient runs "timestep too small" on the supply node
* and wrong toggles at the simulator's default tolerance (doc/notes.md, "Kit flip-flop in the loop").
* This one has no reset and no stacked node: each storage node is driven at every instant through a
* transmission gate that is on (but for the picoseconds of a clock edge), from an inverter whose output
* is always driven.
* Ports: vdd vss ck4 (ring clock in) ck (to the pulse generator, about 30 fF) ckb (complement of ck)
* clk (the IP's output to the SoC).
.subckt div2 vdd vss ck4 ck ckb clk
* --- local two-phase clock: cn = ck4 inverted, cp = ck4; both from one chain so the phases never
* overlap by more than one inverter delay (tens of ps against 125 ns halves).
XMcn1 cn ck4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum inverter: drives four gates
XMcp1 cn ck4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ p/n = 2 for equal edges
XMcn2 cp cn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u   $ as above
XMcp2 cp cn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u   $ as above
* --- master: transparent while ck4 is low (cn high); d = qn
XMt1n d cn m vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u      $ TG: passes d into m, ck4 low
XMt1p d cp m vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u      $ TG, PMOS half
XMmin mb m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u     $ master inverter
XMmip mb m vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u     $ master inverter
* master keeper: a weak inverter mb -> mk, always driven, and a transmission gate mk -> m, on while
* ck4 is high; the keeper's long channel lets the input TG win when ck4 falls.
XMk1n mk mb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ keeper inverter: 0.5u channel, weak
XMk1p mk mb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ keeper inverter, weak
XMg1n mk cp m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ keeper TG, on while ck4 is high
XMg1p mk cn m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ keeper TG, PMOS half
* --- slave: transparent while ck4 is high (cp high); takes mb, so q = d of the rising edge
XMt2n mb cp s vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u     $ TG: passes mb into s, ck4 high
XMt2p mb cn s vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u     $ TG, PMOS half
XMsin q s vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u      $ slave inverter: q = not s
XMsip q s vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u      $ slave inverter
* slave keeper: a weak inverter q -> sk and a transmission gate sk -> s, on while ck4 is low
XMk2n sk q vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ keeper inverter, weak
XMk2p sk q vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ keeper inverter, weak
XMg2n sk cn s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ keeper TG, on while ck4 is low
XMg2p sk cp s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ keeper TG, PMOS half
* toggle: d = not q, through an inverter of its own so the master's TG never loads the slave's node
XMqn d q vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u       $ feedback inverter
XMqp d q vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u       $ feedback inverter
* ck: one buffer from q; the smallest kit buffer drives 30 fF with edges well under 1 ns.
Xbck ck q vdd vss sg13g2_buf_1
* ckb: one inverter from the same q, so ck and ckb change together within one gate delay.
Xick ckb q vdd vss sg13g2_inv_1
* clk: the IP's output drives SoC wiring (about 50 fF and a buffer input): a 2x buffer keeps its
* edges near 100 ps.
Xbclk clk q vdd vss sg13g2_buf_2
* Estimated wire loads inside the cell: q to its four loads, and the d feedback.
XCwq q vss cparasitic c=3f
XCwd d vss cparasitic c=2f
.ends div2
