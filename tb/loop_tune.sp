lovat regulator and DCO tuning point, with the divider and spine buffer as loads
.include header.spice
.include cells.spice
.include loop.params

vsup vdd 0 {vdd}
vgnd vss 0 0

* vref at the ladder tap's dc level; the ladder's own bench covers its settling and noise
vtap vref 0 {p_vtap}

* control lines from kit buffers
vctl_en en_src 0 {vdd}
vctl_b0 band0_src 0 {p_band0}
vctl_b1 band1_src 0 {p_band1}
vctl_t0 ft0_src 0 {p_ft0}
vctl_t1 ft1_src 0 {p_ft1}
vctl_t2 ft2_src 0 {p_ft2}
vctl_t3 ft3_src 0 {p_ft3}
vctl_t4 ft4_src 0 {p_ft4}
vctl_t5 ft5_src 0 {p_ft5}
vctl_t6 ft6_src 0 {p_ft6}
vctl_f0 fb0_src 0 {p_fb0}
vctl_f1 fb1_src 0 {p_fb1}
vctl_f2 fb2_src 0 {p_fb2}
vctl_f3 fb3_src 0 {p_fb3}
vctl_s0 s0_src 0 {p_s0}
vctl_s1 s1_src 0 {p_s1}
vctl_s2 s2_src 0 {p_s2}
vctl_rs restart_src 0 0
vctl_rf ref_src 0 0
xdrv_en vss vdd en_src en BUFx2_ASAP7_75t_L
xdrv_b0 vss vdd band0_src band0 BUFx2_ASAP7_75t_L
xdrv_b1 vss vdd band1_src band1 BUFx2_ASAP7_75t_L
xdrv_t0 vss vdd ft0_src fine_t0 BUFx2_ASAP7_75t_L
xdrv_t1 vss vdd ft1_src fine_t1 BUFx2_ASAP7_75t_L
xdrv_t2 vss vdd ft2_src fine_t2 BUFx2_ASAP7_75t_L
xdrv_t3 vss vdd ft3_src fine_t3 BUFx2_ASAP7_75t_L
xdrv_t4 vss vdd ft4_src fine_t4 BUFx2_ASAP7_75t_L
xdrv_t5 vss vdd ft5_src fine_t5 BUFx2_ASAP7_75t_L
xdrv_t6 vss vdd ft6_src fine_t6 BUFx2_ASAP7_75t_L
xdrv_f0 vss vdd fb0_src fine_b0 BUFx2_ASAP7_75t_L
xdrv_f1 vss vdd fb1_src fine_b1 BUFx2_ASAP7_75t_L
xdrv_f2 vss vdd fb2_src fine_b2 BUFx2_ASAP7_75t_L
xdrv_f3 vss vdd fb3_src fine_b3 BUFx2_ASAP7_75t_L
xdrv_s0 vss vdd s0_src s0 BUFx2_ASAP7_75t_L
xdrv_s1 vss vdd s1_src s1 BUFx2_ASAP7_75t_L
xdrv_s2 vss vdd s2_src s2 BUFx2_ASAP7_75t_L
xdrv_rs vss vdd restart_src restart BUFx2_ASAP7_75t_L
xdrv_rf vss vdd ref_src ref BUFx2_ASAP7_75t_L

* regulator, oscillator and its loads
xldo vref en vreg vdd vss lovat_ldo
xdco vreg band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd vss lovat_dco
xdiv clk_dco ref restart s0 s1 s2 div_clk vdd vss lovat_div
xbuf clk_dco clk_out vdd vss lovat_buf
cspine clk_out vss {100f*cfac}
* the TDC's div_clk input and the logic's frequency detector
xdivload1 vss vdd div_clk div_clk_b INVx2_ASAP7_75t_L
xdivload2 vss vdd div_clk div_clk_c INVx2_ASAP7_75t_L

.ic v(xdco.ring1)=0 v(xdco.ring2)=0.3 v(xdco.ring3)=0 v(xdco.ring4)=0.3
.options klu
.tran 1p {p_tstop}

.meas tran tfirst when v(clk_dco)={vdd/2} rise=1 td={p_tstop-6n}
.meas tran tlast when v(clk_dco)={vdd/2} rise=17 td={p_tstop-6n}
.meas tran vreg_avg avg v(vreg) from={p_tstop-2n} to={p_tstop}
.meas tran ireg avg i(vsup) from={p_tstop-2n} to={p_tstop}
.meas tran tdiv1 when v(div_clk)={vdd/2} rise=1 td={p_tstop-9n}
.meas tran tdiv2 when v(div_clk)={vdd/2} rise=2 td={p_tstop-9n}
.control
run
echo lovat_run_complete
.endc
.end
