* lovat DCO: five-stage ring on vreg with band and fine capacitors, restored to vdd
.subckt lovat_dco vreg en band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd vss

* ring
* Twice the minimum length for lower flicker noise. 1680 fins set the ring near 3 mW at 4 GHz.
Nring1p ring2 ring1 vreg vreg pmos_lvt l=40n nfin=16 nf=105 $ 1680 fins for about 3 mW at 4 GHz
Nring1n ring2 ring1 vss vss nmos_lvt l=40n nfin=16 nf=105 $ 1680 fins for about 3 mW at 4 GHz
Nring2p ring3 ring2 vreg vreg pmos_lvt l=40n nfin=16 nf=105 $ 1680 fins for about 3 mW at 4 GHz
Nring2n ring3 ring2 vss vss nmos_lvt l=40n nfin=16 nf=105 $ 1680 fins for about 3 mW at 4 GHz
Nring3p ring4 ring3 vreg vreg pmos_lvt l=40n nfin=16 nf=105 $ 1680 fins for about 3 mW at 4 GHz
Nring3n ring4 ring3 vss vss nmos_lvt l=40n nfin=16 nf=105 $ 1680 fins for about 3 mW at 4 GHz
Nring4p ring5 ring4 vreg vreg pmos_lvt l=40n nfin=16 nf=105 $ 1680 fins for about 3 mW at 4 GHz
Nring4n ring5 ring4 vss vss nmos_lvt l=40n nfin=16 nf=105 $ 1680 fins for about 3 mW at 4 GHz
Nring5p ring1 ring5 vreg vreg pmos_lvt l=40n nfin=16 nf=105 $ 1680 fins for about 3 mW at 4 GHz
Nring5n ring1 ring5 ring5_foot vss nmos_lvt l=40n nfin=16 nf=105 $ 1680 fins for about 3 mW at 4 GHz

* enable
* The last stage is a NAND with en. While en is low ring1 is held at vreg and every other node at a rail.
Nen_foot ring5_foot en vss vss nmos_lvt l=20n nfin=16 nf=105 $ gate at vdd, about three times as strong as the stage's device above it
Nen_hold ring1 en vreg vreg pmos_lvt l=20n nfin=16 nf=8 $ with 4 fins the operating point failed at some vreg, see dco-operating-point.md

* ballast
* While the ring is held, a device with its gate at vreg draws about the ring's running current, so the
* regulator is at its working point when en rises. Without it the regulator starts at no load, where it
* finds no operating point, and vreg falls by 200 mV when the ring starts.
Nballast_drvp ballast_gate en vreg vreg pmos_lvt l=20n nfin=4 $ drives the ballast's gate in about 20 ps
Nballast_drvn ballast_gate en vss vss nmos_lvt l=20n nfin=4 $ drives the ballast's gate in about 20 ps
Nballast vreg ballast_gate vss vss nmos_lvt l=40n nfin=16 nf=38 $ at Vgs = Vds = vreg it follows the ring's current within 15% from 0.36 to 0.60 V at every corner

* fixed load
* Sets band 0 at F = 64 near 4.27 GHz with vreg = 0.545 V at ss. ring1 also carries the restorer's coupling capacitor.
Cfix1 ring1 vss {430f*cfac}
Cfix2 ring2 vss {438f*cfac}
Cfix3 ring3 vss {438f*cfac}
Cfix4 ring4 vss {438f*cfac}
Cfix5 ring5 vss {438f*cfac}

* band capacitors
* band1 switches twice band0. Switch on-resistance times capacitance is kept near 4 ps.
Nband0s1 ring1 band0 band0_1 vss nmos_lvt l=20n nfin=16 nf=18 $ RC near 4 ps with 172 fF
Nband0s2 ring2 band0 band0_2 vss nmos_lvt l=20n nfin=16 nf=18 $ RC near 4 ps with 172 fF
Nband0s3 ring3 band0 band0_3 vss nmos_lvt l=20n nfin=16 nf=18 $ RC near 4 ps with 172 fF
Nband0s4 ring4 band0 band0_4 vss nmos_lvt l=20n nfin=16 nf=18 $ RC near 4 ps with 172 fF
Nband0s5 ring5 band0 band0_5 vss nmos_lvt l=20n nfin=16 nf=18 $ RC near 4 ps with 172 fF
Cband0_1 band0_1 vss {172f*cfac}
Cband0_2 band0_2 vss {172f*cfac}
Cband0_3 band0_3 vss {172f*cfac}
Cband0_4 band0_4 vss {172f*cfac}
Cband0_5 band0_5 vss {172f*cfac}
Nband0h1 band0_1 band0_b vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band0 is low
Nband0h2 band0_2 band0_b vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band0 is low
Nband0h3 band0_3 band0_b vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band0 is low
Nband0h4 band0_4 band0_b vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band0 is low
Nband0h5 band0_5 band0_b vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band0 is low
Nband1s1 ring1 band1 band1_1 vss nmos_lvt l=20n nfin=16 nf=35 $ RC near 4 ps with 343 fF
Nband1s2 ring2 band1 band1_2 vss nmos_lvt l=20n nfin=16 nf=35 $ RC near 4 ps with 343 fF
Nband1s3 ring3 band1 band1_3 vss nmos_lvt l=20n nfin=16 nf=35 $ RC near 4 ps with 343 fF
Nband1s4 ring4 band1 band1_4 vss nmos_lvt l=20n nfin=16 nf=35 $ RC near 4 ps with 343 fF
Nband1s5 ring5 band1 band1_5 vss nmos_lvt l=20n nfin=16 nf=35 $ RC near 4 ps with 343 fF
Cband1_1 band1_1 vss {343f*cfac}
Cband1_2 band1_2 vss {343f*cfac}
Cband1_3 band1_3 vss {343f*cfac}
Cband1_4 band1_4 vss {343f*cfac}
Cband1_5 band1_5 vss {343f*cfac}
Nband1h1 band1_1 band1_b vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band1 is low
Nband1h2 band1_2 band1_b vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band1 is low
Nband1h3 band1_3 band1_b vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band1 is low
Nband1h4 band1_4 band1_b vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band1 is low
Nband1h5 band1_5 band1_b vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band1 is low

* band bits inverted for the plate holds
Nband0_invp band0_b band0 vdd vdd pmos_lvt l=20n nfin=2 $ drives five 2-fin gates
Nband0_invn band0_b band0 vss vss nmos_lvt l=20n nfin=2 $ drives five 2-fin gates
Nband1_invp band1_b band1 vdd vdd pmos_lvt l=20n nfin=2 $ drives five 2-fin gates
Nband1_invn band1_b band1 vss vss nmos_lvt l=20n nfin=2 $ drives five 2-fin gates

* fine bank
* MOS capacitors, channel on the ring node. Every bit is built from identical 15-fin fingers and
* weighted by nf, because a finger's fringe capacitance does not scale with nfin. The nodes differ in
* weight because ring1 falls through the enable's series device: a capacitor is worth 13% more on ring1,
* 1.3% more on ring2 and 1.9% less on ring5 than on ring3 and ring4. ring1 carries no bit, the binary
* bits sit on ring2 and t0 on ring5, so that no thermometer bit is worth less than the 15 LSBs below it
* and none more than about 16.
Nfine_b0 ring2 fine_b0_gate ring2 vss nmos_lvt l=40n nfin=15 nf=1 $ one finger, 1 LSB
Nfine_b1 ring2 fine_b1_gate ring2 vss nmos_lvt l=40n nfin=15 nf=2 $ 2 LSBs
Nfine_b2 ring2 fine_b2_gate ring2 vss nmos_lvt l=40n nfin=15 nf=4 $ 4 LSBs
Nfine_b3 ring2 fine_b3_gate ring2 vss nmos_lvt l=40n nfin=15 nf=8 $ 8 LSBs
Nfine_t4 ring2 fine_t4_gate ring2 vss nmos_lvt l=40n nfin=15 nf=16 $ 16 fingers, one thermometer bit
Nfine_t1 ring3 fine_t1_gate ring3 vss nmos_lvt l=40n nfin=15 nf=16 $ 16 fingers, one thermometer bit
Nfine_t5 ring3 fine_t5_gate ring3 vss nmos_lvt l=40n nfin=15 nf=16 $ 16 fingers, one thermometer bit
Nfine_t2 ring4 fine_t2_gate ring4 vss nmos_lvt l=40n nfin=15 nf=16 $ 16 fingers, one thermometer bit
Nfine_t6 ring4 fine_t6_gate ring4 vss nmos_lvt l=40n nfin=15 nf=16 $ 16 fingers, one thermometer bit
Nfine_t0 ring5 fine_t0_gate ring5 vss nmos_lvt l=40n nfin=15 nf=16 $ 16 fingers, one thermometer bit
Nfine_t3 ring5 fine_t3_gate ring5 vss nmos_lvt l=40n nfin=15 nf=16 $ 16 fingers, one thermometer bit

* fine gate filters
* The ring pushes about 0.1 mA of displacement current into each thermometer gate, which bounced the
* kit buffer's output and left a thermometer bit worth less than the 15 binary LSBs below it. Each gate
* is held by a capacitor of about twelve times its own, fed through a resistor, with RC = 0.84 ns on
* every bit so that all bits lose the same fraction.
Rfine_t0 fine_t0 fine_t0_gate {3k*rfac}
Rfine_t1 fine_t1 fine_t1_gate {3k*rfac}
Rfine_t2 fine_t2 fine_t2_gate {3k*rfac}
Rfine_t3 fine_t3 fine_t3_gate {3k*rfac}
Rfine_t4 fine_t4 fine_t4_gate {3k*rfac}
Rfine_t5 fine_t5 fine_t5_gate {3k*rfac}
Rfine_t6 fine_t6 fine_t6_gate {3k*rfac}
Rfine_b0 fine_b0 fine_b0_gate {48k*rfac}
Rfine_b1 fine_b1 fine_b1_gate {24k*rfac}
Rfine_b2 fine_b2 fine_b2_gate {12k*rfac}
Rfine_b3 fine_b3 fine_b3_gate {6k*rfac}
Cfine_t0 fine_t0_gate vss {280f*cfac}
Cfine_t1 fine_t1_gate vss {280f*cfac}
Cfine_t2 fine_t2_gate vss {280f*cfac}
Cfine_t3 fine_t3_gate vss {280f*cfac}
Cfine_t4 fine_t4_gate vss {280f*cfac}
Cfine_t5 fine_t5_gate vss {280f*cfac}
Cfine_t6 fine_t6_gate vss {280f*cfac}
Cfine_b0 fine_b0_gate vss {17.5f*cfac}
Cfine_b1 fine_b1_gate vss {35f*cfac}
Cfine_b2 fine_b2_gate vss {70f*cfac}
Cfine_b3 fine_b3_gate vss {140f*cfac}

* level restorer
* AC coupling with a self-biased first inverter, so the restorer needs no dc level from the ring and
* works at any vreg. The feedback resistor holds the input at the inverter's trip point. The first
* stage is small to keep the coupling capacitor's load on ring1 low, and the last drives an INVx2 and
* the prescaler input. While en is low the input is pulled to vdd, so clk_dco rests at vss and the
* stages behind it have a dc state.
Ccouple ring1 restore_in {8f*cfac}
Rbias restore_in restore_1 {40k*rfac}
Nrestore_hold restore_in en vdd vdd pmos_lvt l=20n nfin=4 $ pulls the input high against Rbias while en is low, so clk_dco rests at vss
Nrestore1p restore_1 restore_in vdd vdd pmos_lvt l=20n nfin=2 $ small, so the coupling capacitor loads ring1 little
Nrestore1n restore_1 restore_in vss vss nmos_lvt l=20n nfin=2 $ small, so the coupling capacitor loads ring1 little
Nrestore2p restore_2 restore_1 vdd vdd pmos_lvt l=20n nfin=3 $ squares the edge
Nrestore2n restore_2 restore_1 vss vss nmos_lvt l=20n nfin=3 $ squares the edge
Nrestore3p clk_dco restore_2 vdd vdd pmos_lvt l=20n nfin=6 $ drives the INVx2 and the prescaler input
Nrestore3n clk_dco restore_2 vss vss nmos_lvt l=20n nfin=6 $ drives the INVx2 and the prescaler input

* wire loads
Cw_ring1 ring1 vss {cw*cfac}
Cw_ring2 ring2 vss {cw*cfac}
Cw_ring3 ring3 vss {cw*cfac}
Cw_ring4 ring4 vss {cw*cfac}
Cw_ring5 ring5 vss {cw*cfac}
Cw_ring5_foot ring5_foot vss {cw*cfac}
Cw_ballast_gate ballast_gate vss {cw*cfac}
Cw_band0_1 band0_1 vss {cw*cfac}
Cw_band0_2 band0_2 vss {cw*cfac}
Cw_band0_3 band0_3 vss {cw*cfac}
Cw_band0_4 band0_4 vss {cw*cfac}
Cw_band0_5 band0_5 vss {cw*cfac}
Cw_band1_1 band1_1 vss {cw*cfac}
Cw_band1_2 band1_2 vss {cw*cfac}
Cw_band1_3 band1_3 vss {cw*cfac}
Cw_band1_4 band1_4 vss {cw*cfac}
Cw_band1_5 band1_5 vss {cw*cfac}
Cw_band0_b band0_b vss {cw*cfac}
Cw_band1_b band1_b vss {cw*cfac}
Cw_fine_t0_gate fine_t0_gate vss {cw*cfac}
Cw_fine_t1_gate fine_t1_gate vss {cw*cfac}
Cw_fine_t2_gate fine_t2_gate vss {cw*cfac}
Cw_fine_t3_gate fine_t3_gate vss {cw*cfac}
Cw_fine_t4_gate fine_t4_gate vss {cw*cfac}
Cw_fine_t5_gate fine_t5_gate vss {cw*cfac}
Cw_fine_t6_gate fine_t6_gate vss {cw*cfac}
Cw_fine_b0_gate fine_b0_gate vss {cw*cfac}
Cw_fine_b1_gate fine_b1_gate vss {cw*cfac}
Cw_fine_b2_gate fine_b2_gate vss {cw*cfac}
Cw_fine_b3_gate fine_b3_gate vss {cw*cfac}
Cw_restore_in restore_in vss {cw*cfac}
Cw_restore_1 restore_1 vss {cw*cfac}
Cw_restore_2 restore_2 vss {cw*cfac}
Cw_clk_dco clk_dco vss {cw*cfac}
.ends lovat_dco
