* lovat DCO: five-stage ring on vreg with band and fine capacitors, restored to vdd
.subckt lovat_dco vreg band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd vss

* ring
* Twice the minimum length for lower flicker noise. 1680 fins set the ring near 3 mW at 4 GHz.
Nring1p ring2 ring1 vreg vreg pmos_lvt l=40n nfin=16 nf=105
Nring1n ring2 ring1 vss vss nmos_lvt l=40n nfin=16 nf=105
Nring2p ring3 ring2 vreg vreg pmos_lvt l=40n nfin=16 nf=105
Nring2n ring3 ring2 vss vss nmos_lvt l=40n nfin=16 nf=105
Nring3p ring4 ring3 vreg vreg pmos_lvt l=40n nfin=16 nf=105
Nring3n ring4 ring3 vss vss nmos_lvt l=40n nfin=16 nf=105
Nring4p ring5 ring4 vreg vreg pmos_lvt l=40n nfin=16 nf=105
Nring4n ring5 ring4 vss vss nmos_lvt l=40n nfin=16 nf=105
Nring5p ring1 ring5 vreg vreg pmos_lvt l=40n nfin=16 nf=105
Nring5n ring1 ring5 vss vss nmos_lvt l=40n nfin=16 nf=105

* fixed load
* Sets band 0 at F = 64 near 4.4 GHz with vreg = 0.545 V at ss. ring1 also carries the restorer's coupling capacitor.
Cfix1 ring1 vss {430f*cfac}
Cfix2 ring2 vss {438f*cfac}
Cfix3 ring3 vss {438f*cfac}
Cfix4 ring4 vss {438f*cfac}
Cfix5 ring5 vss {438f*cfac}

* band capacitors
* band1 switches twice band0. Switch on-resistance times capacitance is kept near 4 ps.
Nband0s1 ring1 band0 band0_1 vss nmos_lvt l=20n nfin=16 nf=18
Nband0s2 ring2 band0 band0_2 vss nmos_lvt l=20n nfin=16 nf=18
Nband0s3 ring3 band0 band0_3 vss nmos_lvt l=20n nfin=16 nf=18
Nband0s4 ring4 band0 band0_4 vss nmos_lvt l=20n nfin=16 nf=18
Nband0s5 ring5 band0 band0_5 vss nmos_lvt l=20n nfin=16 nf=18
Cband0_1 band0_1 vss {172f*cfac}
Cband0_2 band0_2 vss {172f*cfac}
Cband0_3 band0_3 vss {172f*cfac}
Cband0_4 band0_4 vss {172f*cfac}
Cband0_5 band0_5 vss {172f*cfac}
Nband1s1 ring1 band1 band1_1 vss nmos_lvt l=20n nfin=16 nf=35
Nband1s2 ring2 band1 band1_2 vss nmos_lvt l=20n nfin=16 nf=35
Nband1s3 ring3 band1 band1_3 vss nmos_lvt l=20n nfin=16 nf=35
Nband1s4 ring4 band1 band1_4 vss nmos_lvt l=20n nfin=16 nf=35
Nband1s5 ring5 band1 band1_5 vss nmos_lvt l=20n nfin=16 nf=35
Cband1_1 band1_1 vss {343f*cfac}
Cband1_2 band1_2 vss {343f*cfac}
Cband1_3 band1_3 vss {343f*cfac}
Cband1_4 band1_4 vss {343f*cfac}
Cband1_5 band1_5 vss {343f*cfac}

* fine bank
* MOS capacitors, channel on the ring node. Every bit is built from identical 15-fin fingers and
* weighted by nf, because a finger's fringe capacitance does not scale with nfin.
Nfine_t0 ring1 fine_t0_gate ring1 vss nmos_lvt l=40n nfin=15 nf=16
Nfine_t5 ring1 fine_t5_gate ring1 vss nmos_lvt l=40n nfin=15 nf=16
Nfine_t1 ring2 fine_t1_gate ring2 vss nmos_lvt l=40n nfin=15 nf=16
Nfine_t6 ring2 fine_t6_gate ring2 vss nmos_lvt l=40n nfin=15 nf=16
Nfine_t2 ring3 fine_t2_gate ring3 vss nmos_lvt l=40n nfin=15 nf=16
Nfine_b3 ring3 fine_b3_gate ring3 vss nmos_lvt l=40n nfin=15 nf=8
Nfine_b0 ring3 fine_b0_gate ring3 vss nmos_lvt l=40n nfin=15 nf=1
Nfine_t3 ring4 fine_t3_gate ring4 vss nmos_lvt l=40n nfin=15 nf=16
Nfine_b2 ring4 fine_b2_gate ring4 vss nmos_lvt l=40n nfin=15 nf=4
Nfine_t4 ring5 fine_t4_gate ring5 vss nmos_lvt l=40n nfin=15 nf=16
Nfine_b1 ring5 fine_b1_gate ring5 vss nmos_lvt l=40n nfin=15 nf=2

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
* the prescaler input.
Ccouple ring1 restore_in {8f*cfac}
Rbias restore_in restore_1 {40k*rfac}
Nrestore1p restore_1 restore_in vdd vdd pmos_lvt l=20n nfin=2
Nrestore1n restore_1 restore_in vss vss nmos_lvt l=20n nfin=2
Nrestore2p restore_2 restore_1 vdd vdd pmos_lvt l=20n nfin=3
Nrestore2n restore_2 restore_1 vss vss nmos_lvt l=20n nfin=3
Nrestore3p clk_dco restore_2 vdd vdd pmos_lvt l=20n nfin=6
Nrestore3n clk_dco restore_2 vss vss nmos_lvt l=20n nfin=6

* wire loads
Cw_ring1 ring1 vss {cw*cfac}
Cw_ring2 ring2 vss {cw*cfac}
Cw_ring3 ring3 vss {cw*cfac}
Cw_ring4 ring4 vss {cw*cfac}
Cw_ring5 ring5 vss {cw*cfac}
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
