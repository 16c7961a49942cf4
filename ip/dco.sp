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
* The series device's gate is at vreg while the ring runs. It is driven from en through an inverter on
* vdd, so that while en is low its gate is held at vss by a device whose own gate is at vdd, whatever
* vreg does on the way to the operating point; from an inverter on vreg the operating point failed.
Nen_foot ring5_foot en_gate vss vss nmos_lvt l=20n nfin=16 nf=210 $ gate at vreg: twice the stage's device, so ring1 falls about as fast as the other nodes
Nen_hold ring1 en vreg vreg pmos_lvt l=20n nfin=16 nf=8 $ with 4 fins the operating point failed at some vreg, see dco-operating-point.md
Nen_bp en_b en vdd vdd pmos_lvt l=20n nfin=4 $ drives two gates only
Nen_bn en_b en vss vss nmos_lvt l=20n nfin=4 $ drives two gates only
Nen_gatep en_gate en_b vreg vreg pmos_lvt l=20n nfin=16 nf=2 $ charges the foot's gate in about 50 ps
Nen_gaten en_gate en_b vss vss nmos_lvt l=20n nfin=16 nf=2 $ charges the foot's gate in about 50 ps

* ballast
* While the ring is held, a device with its gate at vreg draws about the ring's running current, so the
* regulator is at its working point when en rises. Without it the regulator starts at no load, where it
* finds no operating point, and vreg falls by 200 mV when the ring starts.
Nballast_drvp ballast_gate en vreg vreg pmos_lvt l=20n nfin=4 $ drives the ballast's gate in about 20 ps
Nballast_drvn ballast_gate en vss vss nmos_lvt l=20n nfin=4 $ drives the ballast's gate in about 20 ps
Nballast vreg ballast_gate vss vss nmos_lvt l=40n nfin=16 nf=38 $ at Vgs = Vds = vreg it follows the ring's current within 15% from 0.36 to 0.60 V at every corner

* fixed load
* Sets band 0 at F = 64 near 4.3 GHz with vreg = 0.545 V at ss. ring1 also carries the restorer's coupling capacitor.
Cfix1 ring1 vss {397f*cfac}
Cfix2 ring2 vss {405f*cfac}
Cfix3 ring3 vss {405f*cfac}
Cfix4 ring4 vss {405f*cfac}
Cfix5 ring5 vss {405f*cfac}

* gate drivers
* Every gate that sets the ring's delay swings between vss and vreg, so that none of them conducts or
* inverts by an amount that follows vdd. Only the first inverter of each pair has a control line from vdd
* at its input, which moves how hard it holds its output but not the level. gp is the bit inverted, gn
* the bit.
Nband0_gpp band0_gp band0 vreg vreg pmos_lvt l=20n nfin=16 $ five switch gates and the plate holds in about 50 ps
Nband0_gpn band0_gp band0 vss vss nmos_lvt l=20n nfin=16 $ five switch gates and the plate holds in about 50 ps
Nband0_gnp band0_gn band0_gp vreg vreg pmos_lvt l=20n nfin=16 $ five switch gates in about 50 ps
Nband0_gnn band0_gn band0_gp vss vss nmos_lvt l=20n nfin=16 $ five switch gates in about 50 ps
Nband1_gpp band1_gp band1 vreg vreg pmos_lvt l=20n nfin=16 $ five switch gates and the plate holds in about 50 ps
Nband1_gpn band1_gp band1 vss vss nmos_lvt l=20n nfin=16 $ five switch gates and the plate holds in about 50 ps
Nband1_gnp band1_gn band1_gp vreg vreg pmos_lvt l=20n nfin=16 $ five switch gates in about 50 ps
Nband1_gnn band1_gn band1_gp vss vss nmos_lvt l=20n nfin=16 $ five switch gates in about 50 ps
Nfine_b0_gpp fine_b0_gp fine_b0 vreg vreg pmos_lvt l=20n nfin=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b0_gpn fine_b0_gp fine_b0 vss vss nmos_lvt l=20n nfin=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b0_gnp fine_b0_gn fine_b0_gp vreg vreg pmos_lvt l=20n nfin=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b0_gnn fine_b0_gn fine_b0_gp vss vss nmos_lvt l=20n nfin=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b1_gpp fine_b1_gp fine_b1 vreg vreg pmos_lvt l=20n nfin=8 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b1_gpn fine_b1_gp fine_b1 vss vss nmos_lvt l=20n nfin=8 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b1_gnp fine_b1_gn fine_b1_gp vreg vreg pmos_lvt l=20n nfin=8 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b1_gnn fine_b1_gn fine_b1_gp vss vss nmos_lvt l=20n nfin=8 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b2_gpp fine_b2_gp fine_b2 vreg vreg pmos_lvt l=20n nfin=16 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b2_gpn fine_b2_gp fine_b2 vss vss nmos_lvt l=20n nfin=16 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b2_gnp fine_b2_gn fine_b2_gp vreg vreg pmos_lvt l=20n nfin=16 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b2_gnn fine_b2_gn fine_b2_gp vss vss nmos_lvt l=20n nfin=16 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b3_gpp fine_b3_gp fine_b3 vreg vreg pmos_lvt l=20n nfin=16 nf=2 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b3_gpn fine_b3_gp fine_b3 vss vss nmos_lvt l=20n nfin=16 nf=2 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b3_gnp fine_b3_gn fine_b3_gp vreg vreg pmos_lvt l=20n nfin=16 nf=2 $ four fins an LSB, so every bit's gate bounces alike
Nfine_b3_gnn fine_b3_gn fine_b3_gp vss vss nmos_lvt l=20n nfin=16 nf=2 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t4_gpp fine_t4_gp fine_t4 vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t4_gpn fine_t4_gp fine_t4 vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t4_gnp fine_t4_gn fine_t4_gp vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t4_gnn fine_t4_gn fine_t4_gp vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t1_gpp fine_t1_gp fine_t1 vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t1_gpn fine_t1_gp fine_t1 vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t1_gnp fine_t1_gn fine_t1_gp vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t1_gnn fine_t1_gn fine_t1_gp vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t5_gpp fine_t5_gp fine_t5 vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t5_gpn fine_t5_gp fine_t5 vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t5_gnp fine_t5_gn fine_t5_gp vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t5_gnn fine_t5_gn fine_t5_gp vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t2_gpp fine_t2_gp fine_t2 vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t2_gpn fine_t2_gp fine_t2 vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t2_gnp fine_t2_gn fine_t2_gp vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t2_gnn fine_t2_gn fine_t2_gp vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t6_gpp fine_t6_gp fine_t6 vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t6_gpn fine_t6_gp fine_t6 vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t6_gnp fine_t6_gn fine_t6_gp vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t6_gnn fine_t6_gn fine_t6_gp vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t0_gpp fine_t0_gp fine_t0 vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t0_gpn fine_t0_gp fine_t0 vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t0_gnp fine_t0_gn fine_t0_gp vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t0_gnn fine_t0_gn fine_t0_gp vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t3_gpp fine_t3_gp fine_t3 vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t3_gpn fine_t3_gp fine_t3 vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t3_gnp fine_t3_gn fine_t3_gp vreg vreg pmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike
Nfine_t3_gnn fine_t3_gn fine_t3_gp vss vss nmos_lvt l=20n nfin=16 nf=4 $ four fins an LSB, so every bit's gate bounces alike

* band capacitors
* band1 switches twice band0. Each switch is an NMOS with its gate at vreg and a PMOS with its gate at vss
* side by side, so that one of them conducts at either end of the ring's swing whatever vdd is.
Nband0n1 ring1 band0_gn band0_1 vss nmos_lvt l=20n nfin=16 nf=18 $ RC of a few ps with 172 fF over the lower part of the swing
Nband0p1 ring1 band0_gp band0_1 vreg pmos_lvt l=20n nfin=16 nf=18 $ as the NMOS, over the upper part of the swing
Nband0n2 ring2 band0_gn band0_2 vss nmos_lvt l=20n nfin=16 nf=18 $ RC of a few ps with 172 fF over the lower part of the swing
Nband0p2 ring2 band0_gp band0_2 vreg pmos_lvt l=20n nfin=16 nf=18 $ as the NMOS, over the upper part of the swing
Nband0n3 ring3 band0_gn band0_3 vss nmos_lvt l=20n nfin=16 nf=18 $ RC of a few ps with 172 fF over the lower part of the swing
Nband0p3 ring3 band0_gp band0_3 vreg pmos_lvt l=20n nfin=16 nf=18 $ as the NMOS, over the upper part of the swing
Nband0n4 ring4 band0_gn band0_4 vss nmos_lvt l=20n nfin=16 nf=18 $ RC of a few ps with 172 fF over the lower part of the swing
Nband0p4 ring4 band0_gp band0_4 vreg pmos_lvt l=20n nfin=16 nf=18 $ as the NMOS, over the upper part of the swing
Nband0n5 ring5 band0_gn band0_5 vss nmos_lvt l=20n nfin=16 nf=18 $ RC of a few ps with 172 fF over the lower part of the swing
Nband0p5 ring5 band0_gp band0_5 vreg pmos_lvt l=20n nfin=16 nf=18 $ as the NMOS, over the upper part of the swing
Cband0_1 band0_1 vss {172f*cfac}
Cband0_2 band0_2 vss {172f*cfac}
Cband0_3 band0_3 vss {172f*cfac}
Cband0_4 band0_4 vss {172f*cfac}
Cband0_5 band0_5 vss {172f*cfac}
Nband0h1 band0_1 band0_gp vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band0 is low
Nband0h2 band0_2 band0_gp vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band0 is low
Nband0h3 band0_3 band0_gp vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band0 is low
Nband0h4 band0_4 band0_gp vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band0 is low
Nband0h5 band0_5 band0_gp vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band0 is low
Nband1n1 ring1 band1_gn band1_1 vss nmos_lvt l=20n nfin=16 nf=35 $ RC of a few ps with 343 fF over the lower part of the swing
Nband1p1 ring1 band1_gp band1_1 vreg pmos_lvt l=20n nfin=16 nf=35 $ as the NMOS, over the upper part of the swing
Nband1n2 ring2 band1_gn band1_2 vss nmos_lvt l=20n nfin=16 nf=35 $ RC of a few ps with 343 fF over the lower part of the swing
Nband1p2 ring2 band1_gp band1_2 vreg pmos_lvt l=20n nfin=16 nf=35 $ as the NMOS, over the upper part of the swing
Nband1n3 ring3 band1_gn band1_3 vss nmos_lvt l=20n nfin=16 nf=35 $ RC of a few ps with 343 fF over the lower part of the swing
Nband1p3 ring3 band1_gp band1_3 vreg pmos_lvt l=20n nfin=16 nf=35 $ as the NMOS, over the upper part of the swing
Nband1n4 ring4 band1_gn band1_4 vss nmos_lvt l=20n nfin=16 nf=35 $ RC of a few ps with 343 fF over the lower part of the swing
Nband1p4 ring4 band1_gp band1_4 vreg pmos_lvt l=20n nfin=16 nf=35 $ as the NMOS, over the upper part of the swing
Nband1n5 ring5 band1_gn band1_5 vss nmos_lvt l=20n nfin=16 nf=35 $ RC of a few ps with 343 fF over the lower part of the swing
Nband1p5 ring5 band1_gp band1_5 vreg pmos_lvt l=20n nfin=16 nf=35 $ as the NMOS, over the upper part of the swing
Cband1_1 band1_1 vss {343f*cfac}
Cband1_2 band1_2 vss {343f*cfac}
Cband1_3 band1_3 vss {343f*cfac}
Cband1_4 band1_4 vss {343f*cfac}
Cband1_5 band1_5 vss {343f*cfac}
Nband1h1 band1_1 band1_gp vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band1 is low
Nband1h2 band1_2 band1_gp vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band1 is low
Nband1h3 band1_3 band1_gp vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band1 is low
Nband1h4 band1_4 band1_gp vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band1 is low
Nband1h5 band1_5 band1_gp vss vss nmos_lvt l=20n nfin=2 $ holds the plate at vss while band1 is low

* fine bank
* Each bit is two NMOS capacitors. One has its channel on the node and its gate on gn, and is inverted
* over the lower part of the node's swing while gn is at vreg. The other has its gate on the node and its
* channel on gp, and is inverted over the upper part while gp is at vss. A PMOS in the second place, its
* well at vreg, left ngspice with no operating point on the sparse solver. Both are built from identical
* 15-fin fingers at twice the minimum length, two of each an LSB, and weighted by nf, because a finger's
* fringe capacitance does not scale with nfin. ring1 carries no bit, the binary bits and t4 sit on ring2,
* and the other thermometer bits two to a node on ring3 to ring5.
Nfine_b0d ring2 fine_b0_gn ring2 vss nmos_lvt l=40n nfin=15 nf=2 $ 1 LSB
Nfine_b0u fine_b0_gp ring2 fine_b0_gp vss nmos_lvt l=40n nfin=15 nf=2 $ 1 LSB
Nfine_b1d ring2 fine_b1_gn ring2 vss nmos_lvt l=40n nfin=15 nf=4 $ 2 LSBs
Nfine_b1u fine_b1_gp ring2 fine_b1_gp vss nmos_lvt l=40n nfin=15 nf=4 $ 2 LSBs
Nfine_b2d ring2 fine_b2_gn ring2 vss nmos_lvt l=40n nfin=15 nf=8 $ 4 LSBs
Nfine_b2u fine_b2_gp ring2 fine_b2_gp vss nmos_lvt l=40n nfin=15 nf=8 $ 4 LSBs
Nfine_b3d ring2 fine_b3_gn ring2 vss nmos_lvt l=40n nfin=15 nf=16 $ 8 LSBs
Nfine_b3u fine_b3_gp ring2 fine_b3_gp vss nmos_lvt l=40n nfin=15 nf=16 $ 8 LSBs
Nfine_t4d ring2 fine_t4_gn ring2 vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t4u fine_t4_gp ring2 fine_t4_gp vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t1d ring3 fine_t1_gn ring3 vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t1u fine_t1_gp ring3 fine_t1_gp vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t5d ring3 fine_t5_gn ring3 vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t5u fine_t5_gp ring3 fine_t5_gp vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t2d ring4 fine_t2_gn ring4 vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t2u fine_t2_gp ring4 fine_t2_gp vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t6d ring4 fine_t6_gn ring4 vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t6u fine_t6_gp ring4 fine_t6_gp vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t0d ring5 fine_t0_gn ring5 vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t0u fine_t0_gp ring5 fine_t0_gp vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t3d ring5 fine_t3_gn ring5 vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs
Nfine_t3u fine_t3_gp ring5 fine_t3_gp vss nmos_lvt l=40n nfin=15 nf=32 $ 16 LSBs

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
Cw_en_gate en_gate vss {cw*cfac}
Cw_en_b en_b vss {cw*cfac}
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
Cw_band0_gn band0_gn vss {cw*cfac}
Cw_band0_gp band0_gp vss {cw*cfac}
Cw_band1_gn band1_gn vss {cw*cfac}
Cw_band1_gp band1_gp vss {cw*cfac}
Cw_fine_b0_gn fine_b0_gn vss {cw*cfac}
Cw_fine_b0_gp fine_b0_gp vss {cw*cfac}
Cw_fine_b1_gn fine_b1_gn vss {cw*cfac}
Cw_fine_b1_gp fine_b1_gp vss {cw*cfac}
Cw_fine_b2_gn fine_b2_gn vss {cw*cfac}
Cw_fine_b2_gp fine_b2_gp vss {cw*cfac}
Cw_fine_b3_gn fine_b3_gn vss {cw*cfac}
Cw_fine_b3_gp fine_b3_gp vss {cw*cfac}
Cw_fine_t4_gn fine_t4_gn vss {cw*cfac}
Cw_fine_t4_gp fine_t4_gp vss {cw*cfac}
Cw_fine_t1_gn fine_t1_gn vss {cw*cfac}
Cw_fine_t1_gp fine_t1_gp vss {cw*cfac}
Cw_fine_t5_gn fine_t5_gn vss {cw*cfac}
Cw_fine_t5_gp fine_t5_gp vss {cw*cfac}
Cw_fine_t2_gn fine_t2_gn vss {cw*cfac}
Cw_fine_t2_gp fine_t2_gp vss {cw*cfac}
Cw_fine_t6_gn fine_t6_gn vss {cw*cfac}
Cw_fine_t6_gp fine_t6_gp vss {cw*cfac}
Cw_fine_t0_gn fine_t0_gn vss {cw*cfac}
Cw_fine_t0_gp fine_t0_gp vss {cw*cfac}
Cw_fine_t3_gn fine_t3_gn vss {cw*cfac}
Cw_fine_t3_gp fine_t3_gp vss {cw*cfac}
Cw_restore_in restore_in vss {cw*cfac}
Cw_restore_1 restore_1 vss {cw*cfac}
Cw_restore_2 restore_2 vss {cw*cfac}
Cw_clk_dco clk_dco vss {cw*cfac}
.ends lovat_dco
