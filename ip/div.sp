* lovat_div: TSPC 2/3 prescaler and program counter of 6 with a decoded swallow, restart from a retimed ref edge
.subckt lovat_div clk_dco ref restart s0 s1 s2 div_clk vdd vss

* Every flop is a TSPC flop on a rising edge. Node suffixes: _x first stage, _y second stage,
* _s1 to _s3 first-stage stack, _e second-stage stack, _h output stack.

* clock buffer
Nckbp clk_b clk_dco vdd vdd pmos_lvt l=20n nfin=2 $ small load on the DCO restorer
Nckbn clk_b clk_dco vss vss nmos_lvt l=20n nfin=2
Nckp clk clk_b vdd vdd pmos_lvt l=20n nfin=4 $ drives 16 clocked gates with edges near 10 ps
Nckn clk clk_b vss vss nmos_lvt l=20n nfin=4

* ref sampler, ref_low is high while the retimed ref is low
Nrsp1 ref_low_s1 ref vdd vdd pmos_lvt l=20n nfin=1
Nrsp2 ref_low_x clk ref_low_s1 vdd pmos_lvt l=20n nfin=1
Nrsn1 ref_low_x ref vss vss nmos_lvt l=20n nfin=1
Nrsp3 ref_low_y clk vdd vdd pmos_lvt l=20n nfin=1
Nrsn2 ref_low_y ref_low_x ref_low_e vss nmos_lvt l=20n nfin=1
Nrsn3 ref_low_e clk vss vss nmos_lvt l=20n nfin=1
Nrsp4 ref_low ref_low_y vdd vdd pmos_lvt l=20n nfin=1
Nrsn4 ref_low clk ref_low_h vss nmos_lvt l=20n nfin=1
Nrsn5 ref_low_h ref_low_y vss vss nmos_lvt l=20n nfin=1

* restart gate: fire = retimed ref high, restart high, not yet done
Nrip restart_n restart vdd vdd pmos_lvt l=20n nfin=1
Nrin restart_n restart vss vss nmos_lvt l=20n nfin=1
Nfip1 fire_s1 restart_n vdd vdd pmos_lvt l=20n nfin=2 $ three-high stack, settles within one clock
Nfip2 fire_s2 done fire_s1 vdd pmos_lvt l=20n nfin=2
Nfip3 fire ref_low fire_s2 vdd pmos_lvt l=20n nfin=2
Nfin1 fire restart_n vss vss nmos_lvt l=20n nfin=1
Nfin2 fire done vss vss nmos_lvt l=20n nfin=1
Nfin3 fire ref_low vss vss nmos_lvt l=20n nfin=1
Nfbp fire_n fire vdd vdd pmos_lvt l=20n nfin=1
Nfbn fire_n fire vss vss nmos_lvt l=20n nfin=1

* prescaler force: fire, or the load pulse at N = 16, where the restart holds pre_b one clock longer
Nfcn1 force_n fire vss vss nmos_lvt l=20n nfin=2
Nfcn2 force_n load force_s1 vss nmos_lvt l=20n nfin=1
Nfcn3 force_s1 s2 vss vss nmos_lvt l=20n nfin=1
Nfcp1 force_s2 fire vdd vdd pmos_lvt l=20n nfin=2
Nfcp2 force_n load force_s2 vdd pmos_lvt l=20n nfin=1
Nfcp3 force_n s2 force_s2 vdd pmos_lvt l=20n nfin=2

* load pulse, high for the one clock after fire
* The flop output rests low, where a TSPC output stage cannot glitch on the rising clock edge.
Nldp1 load_s1 fire_n vdd vdd pmos_lvt l=20n nfin=1
Nldp2 load_x clk load_s1 vdd pmos_lvt l=20n nfin=1
Nldn1 load_x fire_n vss vss nmos_lvt l=20n nfin=1
Nldp3 load_y clk vdd vdd pmos_lvt l=20n nfin=1
Nldn2 load_y load_x load_e vss nmos_lvt l=20n nfin=1
Nldn3 load_e clk vss vss nmos_lvt l=20n nfin=1
Nldp4 load load_y vdd vdd pmos_lvt l=20n nfin=1
Nldn4 load clk load_h vss nmos_lvt l=20n nfin=1
Nldn5 load_h load_y vss vss nmos_lvt l=20n nfin=1
Nlip load_n load vdd vdd pmos_lvt l=20n nfin=1 $ three load gates and the done latch
Nlin load_n load vss vss nmos_lvt l=20n nfin=1

* done latch, set by the load pulse and cleared while restart is low
Ndap1 done load_n vdd vdd pmos_lvt l=20n nfin=1
Ndap2 done done_n vdd vdd pmos_lvt l=20n nfin=1
Ndan1 done load_n done_s1 vss nmos_lvt l=20n nfin=1
Ndan2 done_s1 done_n vss vss nmos_lvt l=20n nfin=1
Ndbp1 done_n restart vdd vdd pmos_lvt l=20n nfin=1
Ndbp2 done_n done vdd vdd pmos_lvt l=20n nfin=1
Ndbn1 done_n restart done_n_s1 vss nmos_lvt l=20n nfin=1
Ndbn2 done_n_s1 done vss vss nmos_lvt l=20n nfin=1

* prescaler flop a: pre_a = not (pre_a or pre_b or fire)
Npap1 pre_a_s1 fire vdd vdd pmos_lvt l=20n nfin=3 $ four-high stack must charge pre_a_x within half a clock at ss
Npap2 pre_a_s2 pre_b pre_a_s1 vdd pmos_lvt l=20n nfin=3
Npap3 pre_a_s3 pre_a pre_a_s2 vdd pmos_lvt l=20n nfin=3
Npap4 pre_a_x clk pre_a_s3 vdd pmos_lvt l=20n nfin=3
Npan1 pre_a_x pre_a vss vss nmos_lvt l=20n nfin=1
Npan2 pre_a_x pre_b vss vss nmos_lvt l=20n nfin=1
Npan3 pre_a_x fire vss vss nmos_lvt l=20n nfin=1
Npap5 pre_a_y clk vdd vdd pmos_lvt l=20n nfin=1
Npan4 pre_a_y pre_a_x pre_a_e vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the output glitch small
Npan5 pre_a_e clk vss vss nmos_lvt l=20n nfin=2
Npap6 pre_a pre_a_y vdd vdd pmos_lvt l=20n nfin=2
Npan6 pre_a clk pre_a_h vss nmos_lvt l=20n nfin=2
Npan7 pre_a_h pre_a_y vss vss nmos_lvt l=20n nfin=2

* prescaler flop b: pre_b = pre_a and swallow, or force
Npbp1 pre_b_s1 swallow_n vdd vdd pmos_lvt l=20n nfin=3
Npbp2 pre_b_s2 pre_a_n pre_b_s1 vdd pmos_lvt l=20n nfin=3
Npbp3 pre_b_s2 force_n vdd vdd pmos_lvt l=20n nfin=2
Npbp4 pre_b_x clk pre_b_s2 vdd pmos_lvt l=20n nfin=3
Npbn1 pre_b_x force_n pre_b_s3 vss nmos_lvt l=20n nfin=2
Npbn2 pre_b_s3 pre_a_n vss vss nmos_lvt l=20n nfin=2
Npbn3 pre_b_s3 swallow_n vss vss nmos_lvt l=20n nfin=2
Npbp5 pre_b_y clk vdd vdd pmos_lvt l=20n nfin=1
Npbn4 pre_b_y pre_b_x pre_b_e vss nmos_lvt l=20n nfin=2
Npbn5 pre_b_e clk vss vss nmos_lvt l=20n nfin=2
Npbp6 pre_b pre_b_y vdd vdd pmos_lvt l=20n nfin=2
Npbn6 pre_b clk pre_b_h vss nmos_lvt l=20n nfin=2
Npbn7 pre_b_h pre_b_y vss vss nmos_lvt l=20n nfin=2

* prescaler output to the counter clock
Npip pre_a_n pre_a vdd vdd pmos_lvt l=20n nfin=2
Npin pre_a_n pre_a vss vss nmos_lvt l=20n nfin=2
Nccp count_clk pre_a_n vdd vdd pmos_lvt l=20n nfin=2 $ twelve counter clock gates
Nccn count_clk pre_a_n vss vss nmos_lvt l=20n nfin=2

* program counter: cnt0 = not cnt1, cnt1 = cnt2, cnt2 = cnt0 and not (cnt1 and cnt2_n)
Nc0p1 cnt0_s1 cnt1 vdd vdd pmos_lvt l=20n nfin=1
Nc0p2 cnt0_x count_clk cnt0_s1 vdd pmos_lvt l=20n nfin=1
Nc0n1 cnt0_x cnt1 vss vss nmos_lvt l=20n nfin=1
Nc0p3 cnt0_y count_clk vdd vdd pmos_lvt l=20n nfin=1
Nc0n2 cnt0_y cnt0_x cnt0_e vss nmos_lvt l=20n nfin=1
Nc0n3 cnt0_e count_clk vss vss nmos_lvt l=20n nfin=1
Nc0p4 cnt0 cnt0_y vdd vdd pmos_lvt l=20n nfin=1
Nc0n4 cnt0 count_clk cnt0_h vss nmos_lvt l=20n nfin=1
Nc0n5 cnt0_h cnt0_y vss vss nmos_lvt l=20n nfin=1

Nc1p1 cnt1_s1 cnt2_n vdd vdd pmos_lvt l=20n nfin=1
Nc1p2 cnt1_x count_clk cnt1_s1 vdd pmos_lvt l=20n nfin=1
Nc1n1 cnt1_x cnt2_n vss vss nmos_lvt l=20n nfin=1
Nc1p3 cnt1_y count_clk vdd vdd pmos_lvt l=20n nfin=1
Nc1n2 cnt1_y cnt1_x cnt1_e vss nmos_lvt l=20n nfin=1
Nc1n3 cnt1_e count_clk vss vss nmos_lvt l=20n nfin=1
Nc1p4 cnt1 cnt1_y vdd vdd pmos_lvt l=20n nfin=1
Nc1n4 cnt1 count_clk cnt1_h vss nmos_lvt l=20n nfin=1
Nc1n5 cnt1_h cnt1_y vss vss nmos_lvt l=20n nfin=1

Nc2p1 cnt2_s1 cnt0_n vdd vdd pmos_lvt l=20n nfin=1
Nc2p2 cnt2_s2 cnt1 cnt2_s1 vdd pmos_lvt l=20n nfin=1
Nc2p3 cnt2_s2 cnt2_n cnt2_s1 vdd pmos_lvt l=20n nfin=1
Nc2p4 cnt2_x count_clk cnt2_s2 vdd pmos_lvt l=20n nfin=1
Nc2n1 cnt2_x cnt0_n vss vss nmos_lvt l=20n nfin=1
Nc2n2 cnt2_x cnt1 cnt2_s3 vss nmos_lvt l=20n nfin=1
Nc2n3 cnt2_s3 cnt2_n vss vss nmos_lvt l=20n nfin=1
Nc2p5 cnt2_y count_clk vdd vdd pmos_lvt l=20n nfin=1
Nc2n4 cnt2_y cnt2_x cnt2_e vss nmos_lvt l=20n nfin=1
Nc2n5 cnt2_e count_clk vss vss nmos_lvt l=20n nfin=1
Nc2p6 cnt2 cnt2_y vdd vdd pmos_lvt l=20n nfin=1
Nc2n6 cnt2 count_clk cnt2_h vss nmos_lvt l=20n nfin=1
Nc2n7 cnt2_h cnt2_y vss vss nmos_lvt l=20n nfin=1

* Restart load to 111. The output stages float while count_clk is low, so one device each
* sets them against the keepers.
Nc0l cnt0 load_n vdd vdd pmos_lvt l=20n nfin=1
Nc1l cnt1 load_n vdd vdd pmos_lvt l=20n nfin=1
Nc2l cnt2 load_n vdd vdd pmos_lvt l=20n nfin=1

Nc0ip cnt0_n cnt0 vdd vdd pmos_lvt l=20n nfin=1
Nc0in cnt0_n cnt0 vss vss nmos_lvt l=20n nfin=1
Nc2ip cnt2_n cnt2 vdd vdd pmos_lvt l=20n nfin=1
Nc2in cnt2_n cnt2 vss vss nmos_lvt l=20n nfin=1

* Swallow decode: s0 on state 100, s1 on 010 and 011, s2 on 111, 011, 010 and 100, so that
* N = 16 spends eight clocks in each half of div_clk. A restart at N = 16 spends the lost
* 111 swallow in the prescaler instead (see force_n), which keeps the restart latency at
* N - 1 clocks for every N.
Nswn1 swallow_n cnt2_n sw_s1 vss nmos_lvt l=20n nfin=1
Nswn2 sw_s1 cnt0 sw_s2 vss nmos_lvt l=20n nfin=1
Nswn3 sw_s2 s0 vss vss nmos_lvt l=20n nfin=1
Nswn4 sw_s2 s2 vss vss nmos_lvt l=20n nfin=1
Nswn5 swallow_n cnt1 sw_s3 vss nmos_lvt l=20n nfin=1
Nswn6 sw_s3 s2 vss vss nmos_lvt l=20n nfin=1
Nswn7 sw_s3 cnt0_n sw_s4 vss nmos_lvt l=20n nfin=1
Nswn8 sw_s4 s1 vss vss nmos_lvt l=20n nfin=1
Nswp1 sw_s6 cnt2_n vdd vdd pmos_lvt l=20n nfin=1
Nswp2 sw_s6 cnt0 vdd vdd pmos_lvt l=20n nfin=1
Nswp3 sw_s5 s0 vdd vdd pmos_lvt l=20n nfin=1
Nswp4 sw_s6 s2 sw_s5 vdd pmos_lvt l=20n nfin=1
Nswp5 swallow_n cnt1 sw_s6 vdd pmos_lvt l=20n nfin=1
Nswp6 sw_s7 s2 sw_s6 vdd pmos_lvt l=20n nfin=1
Nswp7 swallow_n cnt0_n sw_s7 vdd pmos_lvt l=20n nfin=1
Nswp8 swallow_n s1 sw_s7 vdd pmos_lvt l=20n nfin=1

* Weak keepers hold the flop outputs while their clock is low. They give the divider a dc
* operating point with clk_dco stopped low, which the floating TSPC outputs alone do not.
Nkpap pre_a pre_a_n vdd vdd pmos_lvt l=100n nfin=1 $ long channel, well below the 2-fin output stage
Nkpan pre_a pre_a_n vss vss nmos_lvt l=100n nfin=1
Nkpbip pre_b_n pre_b vdd vdd pmos_lvt l=20n nfin=1 $ drives its keeper only
Nkpbin pre_b_n pre_b vss vss nmos_lvt l=20n nfin=1
Nkpbp pre_b pre_b_n vdd vdd pmos_lvt l=100n nfin=1
Nkpbn pre_b pre_b_n vss vss nmos_lvt l=100n nfin=1
Nkc0p cnt0 cnt0_n vdd vdd pmos_lvt l=100n nfin=1
Nkc0n cnt0 cnt0_n vss vss nmos_lvt l=100n nfin=1
Nkc1ip cnt1_n cnt1 vdd vdd pmos_lvt l=20n nfin=1 $ drives its keeper only
Nkc1in cnt1_n cnt1 vss vss nmos_lvt l=20n nfin=1
Nkc1p cnt1 cnt1_n vdd vdd pmos_lvt l=100n nfin=1
Nkc1n cnt1 cnt1_n vss vss nmos_lvt l=100n nfin=1
Nkc2p cnt2 cnt2_n vdd vdd pmos_lvt l=100n nfin=1
Nkc2n cnt2 cnt2_n vss vss nmos_lvt l=100n nfin=1
Nkldp load load_n vdd vdd pmos_lvt l=100n nfin=1
Nkldn load load_n vss vss nmos_lvt l=100n nfin=1
Nkrsip ref_high ref_low vdd vdd pmos_lvt l=20n nfin=1 $ drives its keeper only
Nkrsin ref_high ref_low vss vss nmos_lvt l=20n nfin=1
Nkrsp ref_low ref_high vdd vdd pmos_lvt l=100n nfin=1
Nkrsn ref_low ref_high vss vss nmos_lvt l=100n nfin=1

* output driver
Nodp div_clk cnt2_n vdd vdd pmos_lvt l=20n nfin=3 $ INVx2 input and a flop clock pin
Nodn div_clk cnt2_n vss vss nmos_lvt l=20n nfin=3

* wire loads
Cw_clk_b clk_b vss {cw*cfac}
Cw_clk clk vss {cw*cfac}
Cw_ref_low_s1 ref_low_s1 vss {cw*cfac}
Cw_ref_low_x ref_low_x vss {cw*cfac}
Cw_ref_low_y ref_low_y vss {cw*cfac}
Cw_ref_low_e ref_low_e vss {cw*cfac}
Cw_ref_low_h ref_low_h vss {cw*cfac}
Cw_ref_low ref_low vss {cw*cfac}
Cw_restart_n restart_n vss {cw*cfac}
Cw_fire_s1 fire_s1 vss {cw*cfac}
Cw_fire_s2 fire_s2 vss {cw*cfac}
Cw_fire fire vss {cw*cfac}
Cw_fire_n fire_n vss {cw*cfac}
Cw_force_s1 force_s1 vss {cw*cfac}
Cw_force_s2 force_s2 vss {cw*cfac}
Cw_force_n force_n vss {cw*cfac}
Cw_load_s1 load_s1 vss {cw*cfac}
Cw_load_x load_x vss {cw*cfac}
Cw_load_y load_y vss {cw*cfac}
Cw_load_e load_e vss {cw*cfac}
Cw_load_h load_h vss {cw*cfac}
Cw_load load vss {cw*cfac}
Cw_load_n load_n vss {cw*cfac}
Cw_done done vss {cw*cfac}
Cw_done_s1 done_s1 vss {cw*cfac}
Cw_done_n done_n vss {cw*cfac}
Cw_done_n_s1 done_n_s1 vss {cw*cfac}
Cw_pre_a_s1 pre_a_s1 vss {cw*cfac}
Cw_pre_a_s2 pre_a_s2 vss {cw*cfac}
Cw_pre_a_s3 pre_a_s3 vss {cw*cfac}
Cw_pre_a_x pre_a_x vss {cw*cfac}
Cw_pre_a_y pre_a_y vss {cw*cfac}
Cw_pre_a_e pre_a_e vss {cw*cfac}
Cw_pre_a_h pre_a_h vss {cw*cfac}
Cw_pre_a pre_a vss {cw*cfac}
Cw_pre_b_s1 pre_b_s1 vss {cw*cfac}
Cw_pre_b_s2 pre_b_s2 vss {cw*cfac}
Cw_pre_b_s3 pre_b_s3 vss {cw*cfac}
Cw_pre_b_x pre_b_x vss {cw*cfac}
Cw_pre_b_y pre_b_y vss {cw*cfac}
Cw_pre_b_e pre_b_e vss {cw*cfac}
Cw_pre_b_h pre_b_h vss {cw*cfac}
Cw_pre_b pre_b vss {cw*cfac}
Cw_pre_a_n pre_a_n vss {cw*cfac}
Cw_count_clk count_clk vss {cw*cfac}
Cw_cnt0_s1 cnt0_s1 vss {cw*cfac}
Cw_cnt0_x cnt0_x vss {cw*cfac}
Cw_cnt0_y cnt0_y vss {cw*cfac}
Cw_cnt0_e cnt0_e vss {cw*cfac}
Cw_cnt0_h cnt0_h vss {cw*cfac}
Cw_cnt0 cnt0 vss {cw*cfac}
Cw_cnt1_s1 cnt1_s1 vss {cw*cfac}
Cw_cnt1_x cnt1_x vss {cw*cfac}
Cw_cnt1_y cnt1_y vss {cw*cfac}
Cw_cnt1_e cnt1_e vss {cw*cfac}
Cw_cnt1_h cnt1_h vss {cw*cfac}
Cw_cnt1 cnt1 vss {cw*cfac}
Cw_cnt2_s1 cnt2_s1 vss {cw*cfac}
Cw_cnt2_s2 cnt2_s2 vss {cw*cfac}
Cw_cnt2_s3 cnt2_s3 vss {cw*cfac}
Cw_cnt2_x cnt2_x vss {cw*cfac}
Cw_cnt2_y cnt2_y vss {cw*cfac}
Cw_cnt2_e cnt2_e vss {cw*cfac}
Cw_cnt2_h cnt2_h vss {cw*cfac}
Cw_cnt2 cnt2 vss {cw*cfac}
Cw_cnt0_n cnt0_n vss {cw*cfac}
Cw_cnt2_n cnt2_n vss {cw*cfac}
Cw_sw_s1 sw_s1 vss {cw*cfac}
Cw_sw_s2 sw_s2 vss {cw*cfac}
Cw_sw_s3 sw_s3 vss {cw*cfac}
Cw_sw_s4 sw_s4 vss {cw*cfac}
Cw_sw_s5 sw_s5 vss {cw*cfac}
Cw_sw_s6 sw_s6 vss {cw*cfac}
Cw_sw_s7 sw_s7 vss {cw*cfac}
Cw_swallow_n swallow_n vss {cw*cfac}
Cw_ref_high ref_high vss {cw*cfac}
Cw_pre_b_n pre_b_n vss {cw*cfac}
Cw_cnt1_n cnt1_n vss {cw*cfac}
Cw_div_clk div_clk vss {cw*cfac}
.ends lovat_div
