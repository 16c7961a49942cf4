lovat ladder handover: ladder, LDO and DCO with the divider and spine as loads, through a bypass opening
.include header.spice
.include cells.spice
.include handover.params

* supply, with a sine on it for the ripple runs
* The deck powers up from 0 V over p_ramp, as the loop deck does, with the ring held until p_enable.
vramp vdd_dc 0 pwl(0 0 {p_ramp} {vdd})
vripple vdd vdd_dc sin(0 {p_ripple} {p_fm} 0 0 {p_phase})
vgnd vss 0 0
vmeas_ladder vdd vdd_ladder 0

* control lines through kit buffers
* The old tap is selected up to p_step and the new one from then on. The bypass is closed from power-up to
* p_settle and again for p_bypass from p_step, so each run reaches the step with vref on the old tap.
vline_old old_src 0 pwl(0 {vdd} {p_step} {vdd} {p_step+20p} 0)
vline_new new_src 0 pwl(0 0 {p_step} 0 {p_step+20p} {vdd})
vline_bypass bypass_src 0 pwl(0 {vdd} {p_settle} {vdd} {p_settle+20p} 0 {p_step} 0 {p_step+20p} {vdd}
+ {p_step+p_bypass} {vdd} {p_step+p_bypass+20p} 0)
vline_en en_src 0 pwl(0 0 {p_enable} 0 {p_enable+20p} {vdd})
vline_ldo ldo_src 0 pwl(0 0 {p_ramp} {vdd})
vline_b0 b0_src 0 {p_band0}
vline_b1 b1_src 0 {p_band1}
vline_t0 t0_src 0 {p_ft0}
vline_t1 t1_src 0 {p_ft1}
vline_t2 t2_src 0 {p_ft2}
vline_t3 t3_src 0 {p_ft3}
vline_t4 t4_src 0 {p_ft4}
vline_t5 t5_src 0 {p_ft5}
vline_t6 t6_src 0 {p_ft6}
vline_f0 f0_src 0 {p_fb0}
vline_f1 f1_src 0 {p_fb1}
vline_f2 f2_src 0 {p_fb2}
vline_f3 f3_src 0 {p_fb3}
vline_s2 s2_src 0 {vdd}
xline_old vss vdd old_src sel_old BUFx2_ASAP7_75t_L
xline_new vss vdd new_src sel_new BUFx2_ASAP7_75t_L
xline_bypass vss vdd bypass_src bypass BUFx2_ASAP7_75t_L
xline_en vss vdd en_src en BUFx2_ASAP7_75t_L
xline_ldo vss vdd ldo_src ldo_en BUFx2_ASAP7_75t_L
xline_b0 vss vdd b0_src band0 BUFx2_ASAP7_75t_L
xline_b1 vss vdd b1_src band1 BUFx2_ASAP7_75t_L
xline_t0 vss vdd t0_src fine_t0 BUFx2_ASAP7_75t_L
xline_t1 vss vdd t1_src fine_t1 BUFx2_ASAP7_75t_L
xline_t2 vss vdd t2_src fine_t2 BUFx2_ASAP7_75t_L
xline_t3 vss vdd t3_src fine_t3 BUFx2_ASAP7_75t_L
xline_t4 vss vdd t4_src fine_t4 BUFx2_ASAP7_75t_L
xline_t5 vss vdd t5_src fine_t5 BUFx2_ASAP7_75t_L
xline_t6 vss vdd t6_src fine_t6 BUFx2_ASAP7_75t_L
xline_f0 vss vdd f0_src fine_b0 BUFx2_ASAP7_75t_L
xline_f1 vss vdd f1_src fine_b1 BUFx2_ASAP7_75t_L
xline_f2 vss vdd f2_src fine_b2 BUFx2_ASAP7_75t_L
xline_f3 vss vdd f3_src fine_b3 BUFx2_ASAP7_75t_L
xline_s2 vss vdd s2_src s2 BUFx2_ASAP7_75t_L
xline_ref vss vdd vss ref BUFx2_ASAP7_75t_L
xline_restart vss vdd vss restart BUFx2_ASAP7_75t_L

* blocks
* The ladder line, with sel_old and sel_new on their taps, is written with the parameters.
.include handover_ladder.spice
xldo vref ldo_en vreg vdd vss lovat_ldo
xdco vreg en band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd vss lovat_dco
xdiv clk_dco ref restart vss vss s2 div_clk vdd vss lovat_div
xbuf clk_dco clk_out vdd vss lovat_buf
cspine clk_out vss {100f*cfac}

.options klu
.save v(clk_dco) v(div_clk) v(vref) v(vreg) v(bypass)
.tran {p_tmax} {p_tstop} 0 {p_tmax} uic

.control
* c_vmid, c_opened, c_after and c_late, written with the parameters
.include handover_control.spice
run

* 16 DCO periods and one divided period just before the bypass opens, then c_after and c_late after it
let vmid = c_vmid
let before = c_opened - 4.5n
let after = c_opened + c_after
let late = c_opened + c_late
meas tran dco_a when v(clk_dco)=$&vmid rise=1 td=$&before
meas tran dco_b when v(clk_dco)=$&vmid rise=17 td=$&before
meas tran dco_c when v(clk_dco)=$&vmid rise=1 td=$&after
meas tran dco_d when v(clk_dco)=$&vmid rise=17 td=$&after
meas tran dco_e when v(clk_dco)=$&vmid rise=1 td=$&late
meas tran dco_f when v(clk_dco)=$&vmid rise=17 td=$&late
meas tran div_a when v(div_clk)=$&vmid rise=1 td=$&before
meas tran div_b when v(div_clk)=$&vmid rise=2 td=$&before
meas tran div_c when v(div_clk)=$&vmid rise=1 td=$&after
meas tran div_d when v(div_clk)=$&vmid rise=2 td=$&after
meas tran vref_before avg v(vref) from=$&dco_a to=$&dco_b
meas tran vref_after avg v(vref) from=$&dco_c to=$&dco_d
meas tran vref_late avg v(vref) from=$&dco_e to=$&dco_f
meas tran vreg_before avg v(vreg) from=$&dco_a to=$&dco_b
meas tran vreg_after avg v(vreg) from=$&dco_c to=$&dco_d
meas tran vreg_late avg v(vreg) from=$&dco_e to=$&dco_f
let period_before = (dco_b - dco_a)*1e12
let period_after = (dco_d - dco_c)*1e12
let period_late = (dco_f - dco_e)*1e12
let divided_before = (div_b - div_a)*1e12
let divided_after = (div_d - div_c)*1e12
echo dco16_before_ps = $&period_before
echo dco16_after_ps = $&period_after
echo dco16_late_ps = $&period_late
echo divided_before_ps = $&divided_before
echo divided_after_ps = $&divided_after
let mv = vref_before*1e3
echo vref_before_mv = $&mv
let mv = vref_after*1e3
echo vref_after_mv = $&mv
let mv = vref_late*1e3
echo vref_late_mv = $&mv
let mv = vreg_before*1e3
echo vreg_before_mv = $&mv
let mv = vreg_after*1e3
echo vreg_after_mv = $&mv
let mv = vreg_late*1e3
echo vreg_late_mv = $&mv
rusage all
wrdata handover.txt v(clk_dco) v(div_clk) v(vref) v(vreg)
echo lovat_run_complete
quit
.endc
.end
