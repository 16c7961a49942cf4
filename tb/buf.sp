lovat spine buffer bench
.include header.spice
.include cells.spice
.options method=trap

vsup vdd 0 {vdd}
vdriver driver 0 {vdd}
vss vss 0 0

* level restorer stand-in at 4 GHz
vdco source 0 pulse(0 {vdd} 20p 15p 15p 110p 250p)
xrestore1 vss driver source restored INVx2_ASAP7_75t_L
xrestore2 vss driver restored clk_dco INVx2_ASAP7_75t_L

xbuf clk_dco clk_out vdd vss lovat_buf
cspine clk_out vss {100f*cfac}

.tran 1p 2.6n 0 1p

.control
run
let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* cycles 5 to 8, after the start-up edges
meas tran period trig v(clk_out) val=$&half rise=5 targ v(clk_out) val=$&half rise=9
meas tran width trig v(clk_out) val=$&half rise=5 targ v(clk_out) val=$&half fall=5
meas tran input_width trig v(clk_dco) val=$&half rise=5 targ v(clk_dco) val=$&half fall=5
meas tran rise_delay trig v(clk_dco) val=$&half rise=5 targ v(clk_out) val=$&half rise=5
meas tran fall_delay trig v(clk_dco) val=$&half fall=5 targ v(clk_out) val=$&half fall=5
meas tran rise_time trig v(clk_out) val=$&low rise=5 targ v(clk_out) val=$&high rise=5
meas tran fall_time trig v(clk_out) val=$&high fall=5 targ v(clk_out) val=$&low fall=5
meas tran current avg i(vsup) from=1.2n to=2.2n

let frequency_ghz = 4/period*1e-9
let duty_pct = 100*width/(period/4)
let input_duty_pct = 100*input_width/(period/4)
let delay_ps = (rise_delay + fall_delay)/2*1e12
let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12
let supply_ua = -current*1e6
let power_uw = supply_ua*v(vdd)[0]
print frequency_ghz duty_pct input_duty_pct delay_ps rise_ps fall_ps supply_ua power_uw
echo lovat_run_complete
.endc
.end
