* regulator and DCO at one band, tap and fine word, for tb/loop_tune.sp and tb/ripple_ac.sp
* a sine on vdd for the ripple runs, off in the tuning runs
vsup vdd 0 dc {vdd} ac 1 sin({vdd} {p_ripple} {p_fm} {p_ripple_from} 0 0)
vgnd vss 0 0

* vref: a source at the tap's dc level, or the ladder itself for the ripple runs
.include reference.spice

* control lines from kit buffers
* The fine lines move to their late values at p_switch, for the lag run; elsewhere p_switch is past the end.
* The regulator is enabled from the start. The ring is held by en through the operating point and
* released at 100 ps, so every run starts the same way.
vctl_ldo_en ldo_en_src 0 {vdd}
vctl_en en_src 0 pwl(0 0 100p 0 120p {vdd})
vctl_b0 band0_src 0 {p_band0}
vctl_b1 band1_src 0 {p_band1}
vctl_t0 ft0_src 0 pwl(0 {p_ft0} {p_switch} {p_ft0} {p_switch+20p} {p_ft0_late})
vctl_t1 ft1_src 0 pwl(0 {p_ft1} {p_switch} {p_ft1} {p_switch+20p} {p_ft1_late})
vctl_t2 ft2_src 0 pwl(0 {p_ft2} {p_switch} {p_ft2} {p_switch+20p} {p_ft2_late})
vctl_t3 ft3_src 0 pwl(0 {p_ft3} {p_switch} {p_ft3} {p_switch+20p} {p_ft3_late})
vctl_t4 ft4_src 0 pwl(0 {p_ft4} {p_switch} {p_ft4} {p_switch+20p} {p_ft4_late})
vctl_t5 ft5_src 0 pwl(0 {p_ft5} {p_switch} {p_ft5} {p_switch+20p} {p_ft5_late})
vctl_t6 ft6_src 0 pwl(0 {p_ft6} {p_switch} {p_ft6} {p_switch+20p} {p_ft6_late})
vctl_f0 fb0_src 0 pwl(0 {p_fb0} {p_switch} {p_fb0} {p_switch+20p} {p_fb0_late})
vctl_f1 fb1_src 0 pwl(0 {p_fb1} {p_switch} {p_fb1} {p_switch+20p} {p_fb1_late})
vctl_f2 fb2_src 0 pwl(0 {p_fb2} {p_switch} {p_fb2} {p_switch+20p} {p_fb2_late})
vctl_f3 fb3_src 0 pwl(0 {p_fb3} {p_switch} {p_fb3} {p_switch+20p} {p_fb3_late})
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
