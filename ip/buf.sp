* lovat spine clock buffer
.subckt lovat_buf clk_dco clk_out vdd vss

* taper of four a stage
* n and p fins are equal because the LVT devices are nearly matched, which keeps the duty cycle
Ninputn stage1 clk_dco vss vss nmos_lvt l=20n nfin=2 $ light load on the level restorer
Ninputp stage1 clk_dco vdd vdd pmos_lvt l=20n nfin=2 $ light load on the level restorer
Nsecondn stage2 stage1 vss vss nmos_lvt l=20n nfin=4 nf=2 $ 4x
Nsecondp stage2 stage1 vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ 4x
Nthirdn stage3 stage2 vss vss nmos_lvt l=20n nfin=4 nf=8 $ 4x
Nthirdp stage3 stage2 vdd vdd pmos_lvt l=20n nfin=4 nf=8 $ 4x
Noutputn clk_out stage3 vss vss nmos_lvt l=20n nfin=4 nf=32 $ 4x, drives the 100 fF spine
Noutputp clk_out stage3 vdd vdd pmos_lvt l=20n nfin=4 nf=32 $ 4x, drives the 100 fF spine

* wire loads
Cw_stage1 stage1 vss {cw*cfac}
Cw_stage2 stage2 vss {cw*cfac}
Cw_stage3 stage3 vss {cw*cfac}
Cw_clk_out clk_out vss {cw*cfac}
.ends lovat_buf
