lovat regulator and DCO tuning point
.include header.spice
.include cells.spice
.include loop.params

vsup vdd 0 {vdd}
vgnd vss 0 0

* vref at the ladder tap's dc level; the ladder bench covers its settling and noise
vtap vref 0 {p_vtap}

* control lines from kit buffers
* The regulator is enabled from the start. The ring is held by en through the operating point and
* released at 100 ps, so every run starts the same way.
vctl_ldo_en ldo_en_src 0 {vdd}
vctl_en en_src 0 pwl(0 0 100p 0 120p {vdd})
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
xdrv_ldo_en vss vdd ldo_en_src ldo_en BUFx2_ASAP7_75t_L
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

xldo vref ldo_en vreg vdd vss lovat_ldo
xdco vreg en band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd vss lovat_dco

* next stages: the spine buffer's and the prescaler's inputs
xload vss vdd clk_dco buffer_1 INVx2_ASAP7_75t_L
cbuffer_1 buffer_1 vss {4f*cfac}
cprescaler clk_dco vss {3f*cfac}

.options klu
.tran 1p {p_tstop} 0 {p_tmax}

.meas tran clk_dco_held find v(clk_dco) at=0
.meas tran vreg_held find v(vreg) at=0
.meas tran vreg_avg avg v(vreg) from={p_tfrom} to={p_tstop}
.meas tran ivdd avg i(vsup) from={p_tfrom} to={p_tstop}
.control
* a supply ramp with the ring held where gmin and source stepping fail (doc/notes/dco-operating-point.md)
optran 1 1 1 20p 20n 2n
run
wrdata clock.txt v(clk_dco) v(vreg)
echo lovat_run_complete
* ends here, or batch mode runs the deck's analyses a second time for its .meas lines
quit
.endc
.end
