lovat tuning point with the ring loaded as in the closed-loop decks
.include header.spice
.include cells.spice
.include loop.params

* The deck powers up from 0 V with the ring held, as the loop deck does, in place of a dc operating point,
* which failed on this deck at some codes. vref and the DCO's fine gates start at their working levels
* (start.spice), and the supplies come up in 50 ps, because a slower ramp drags vref down with its tap.
vsup vdd 0 pwl(0 0 {p_ramp} {vdd})
vanalog vdd_analog 0 pwl(0 0 {p_ramp} {vdd})
vgnd vss 0 0
.include start.spice

* control lines from kit buffers
* The ring is released at p_enable. The ladder's bypass opens at p_open, as it does at the logic's release
* in the loop, so the frequency carries the step that its switch leaves on vref.
vctl_ldo_en ldo_en_src 0 {vdd}
vctl_en en_src 0 pwl(0 0 {p_enable} 0 {p_enable+20p} {vdd})
vctl_bypass bypass_src 0 pwl(0 {vdd} {p_open} {vdd} {p_open+20p} 0)
vctl_sel sel_on_src 0 {vdd}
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
xdrv_ldo_en vss vdd ldo_en_src ldo_en BUFx2_ASAP7_75t_L
xdrv_en vss vdd en_src en BUFx2_ASAP7_75t_L
xdrv_bypass vss vdd bypass_src bypass BUFx2_ASAP7_75t_L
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

* The divider's restart and reference stay low, as in the loop deck until the ring has settled.
xdrv_restart vss vdd vss restart BUFx2_ASAP7_75t_L
xdrv_ref vss vdd vss ref BUFx2_ASAP7_75t_L

* vref: the ladder with a kit buffer on every select line, or for comparison a source at the tap's nominal level
.include reference.spice

xldo vref ldo_en vreg vdd_analog vss lovat_ldo
xdco vreg en band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd_analog vss lovat_dco

* the ring's next stages, as in the loop deck
xdiv clk_dco ref restart s0 s1 s2 div_clk vdd_analog vss lovat_div
xbuf clk_dco clk_out vdd_analog vss lovat_buf
cspine clk_out vss {100f*cfac}

* div_clk's next stages: the FD's first flop, and a kit INVx1 (3 fins a side) for the TDC's clock pins (4 a side)
xfd_load vss vdd div_clk vss fd_load DFFHQNx1_ASAP7_75t_L
xtdc_pins vss vdd div_clk tdc_pins INVx1_ASAP7_75t_L

.options klu gminsteps=0
.tran 1p {p_tstop} 0 {p_tmax} uic

.meas tran clk_dco_held find v(clk_dco) at={p_enable}
.meas tran vreg_avg avg v(vreg) from={p_tfrom} to={p_tstop}
.meas tran vref_avg avg v(vref) from={p_tfrom} to={p_tstop}
.meas tran ivdd avg i(vanalog) from={p_tfrom} to={p_tstop}
.control
run
wrdata clock.txt v(clk_dco) v(vreg) v(vref)
echo lovat_run_complete
* ends here, or batch mode runs the deck's analyses a second time for its .meas lines
quit
.endc
.end
