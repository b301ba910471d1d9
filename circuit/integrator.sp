* integrator: the discrete-time integrator of the converter's charge packets.
* Each transfer puts C1's charge on sum; the op-amp holds sum at vref and moves vctl by -(C1/C2)(V_C1 - vref),
* a fifth of the error with C1 = 1 pF and C2 = 5 pF.
.include opamp.sp

* C2 = 5 pF as ten equal 0.5 pF units, for the layout's common-centroid array with C1's two units.
* Ports: top (PLUS, top plate) to the summing node, bot (MINUS, bottom plate) to the op-amp's output, which is
* driven and so does not mind the bottom plate's larger parasitic.
.subckt integ_c2 top bot vss
XC2_1 top bot cap_cmim w=18.2u l=18.2u  $ 18.2u square: 1.5 fF/um2 x 331 um2 + 40 aF/um x 72.8 um = 0.500 pF
XC2_2 top bot cap_cmim w=18.2u l=18.2u  $ unit 2 of 10
XC2_3 top bot cap_cmim w=18.2u l=18.2u  $ unit 3 of 10
XC2_4 top bot cap_cmim w=18.2u l=18.2u  $ unit 4 of 10
XC2_5 top bot cap_cmim w=18.2u l=18.2u  $ unit 5 of 10
XC2_6 top bot cap_cmim w=18.2u l=18.2u  $ unit 6 of 10
XC2_7 top bot cap_cmim w=18.2u l=18.2u  $ unit 7 of 10
XC2_8 top bot cap_cmim w=18.2u l=18.2u  $ unit 8 of 10
XC2_9 top bot cap_cmim w=18.2u l=18.2u  $ unit 9 of 10
XC2_10 top bot cap_cmim w=18.2u l=18.2u  $ unit 10 of 10
.ends integ_c2

.subckt integrator vdd vss vref sum vctl ib
xoa vdd vss vref sum vctl ib opamp  $ inp = vref, inn = sum, out = vctl: vctl falls as charge arrives on sum
xc2 sum vctl vss integ_c2  $ C2 = 5 pF, top plate on sum, bottom plate on vctl
.ends integrator
