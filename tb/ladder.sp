lovat ladder bench
.include header.spice
.include cells.spice

* supplies
vsup vdd 0 {vdd} ac 0
vgnd vss 0 0

* ngspice reads a node name from the 100th token of an X line on as a parameter when
* one of that name exists, so the supply node of the ladder must not be called vdd
vmeas_ladder vdd vdd_ladder 0

* select lines through kit buffers; each line is a dc level plus a step, both set in the control block
vdc0 in0_dc 0 0
vstep0 in0 in0_dc pulse(0 0 2n 20p 20p 1 2)
vdc1 in1_dc 0 0
vstep1 in1 in1_dc pulse(0 0 2n 20p 20p 1 2)
vdc63 in63_dc 0 {vdd}
vstep63 in63 in63_dc pulse(0 0 2n 20p 20p 1 2)
vdc64 in64_dc 0 0
vstep64 in64 in64_dc pulse(0 0 2n 20p 20p 1 2)
vdc126 in126_dc 0 0
vstep126 in126 in126_dc pulse(0 0 2n 20p 20p 1 2)
vdc127 in127_dc 0 0
vstep127 in127 in127_dc pulse(0 0 2n 20p 20p 1 2)
vbypass in_bypass 0 pulse(0 {vdd} 2n 20p 20p 4n 1)

* breakpoints every 2 ps over the select edges and the bypass opening
* With a 5 ps or 10 ps largest step the run stopped at ff with 'Timestep too small' at a kit buffer holding its
* line low, as the select lines switched. The 2 ps that passes there costs twice as much over the whole run.
vcomb_select comb_select 0 pulse(0 1m 1.95n 1p 1p 1p 4p 100)
vcomb_open comb_open 0 pulse(0 1m 5.95n 1p 1p 1p 4p 50)
xbuf0 vss vdd in0 line0 BUFx2_ASAP7_75t_L
xbuf1 vss vdd in1 line1 BUFx2_ASAP7_75t_L
xbuf63 vss vdd in63 line63 BUFx2_ASAP7_75t_L
xbuf64 vss vdd in64 line64 BUFx2_ASAP7_75t_L
xbuf126 vss vdd in126 line126 BUFx2_ASAP7_75t_L
xbuf127 vss vdd in127 line127 BUFx2_ASAP7_75t_L
xbufbyp vss vdd in_bypass bypass BUFx2_ASAP7_75t_L

xladder line0 line1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss line63
+ line64 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss line126 line127
+ bypass vref vdd_ladder vss lovat_ladder

* next stage: the LDO, loaded by a resistor that draws the ring's current at 4 GHz
ven in_en 0 {vdd}
xbufen vss vdd in_en en BUFx2_ASAP7_75t_L
xldo vref en vreg vdd vss lovat_ldo
rload vreg vss 65

.control
set noaskquit

* tap fractions at the default current tolerance, since the offsets come from pA leakage currents
option abstol=1e-12
op
let vs = v(vdd)
set supply = $&vs
let lsb = (0.8205-0.5394)/127*vs
set step = $&lsb
let tau = @r.xladder.rfilter[resistance]*@c.xladder.cfilter[capacitance]
set tau_filter = $&tau
let tau_us = tau*1e6
echo tau_filter_us = $&tau_us
let offset = 1000*(v(vref)-v(xladder.t63))
echo vref_offset_mv_tap63 = $&offset
let offset_lsb = (v(vref)-v(xladder.t63))/lsb
echo vref_offset_lsb_tap63 = $&offset_lsb
alter vdc63 dc=0
foreach tap 0 64 127
  alter vdc$tap dc=$supply
  op
  let frac = v(vref)/v(vdd)
  let offset = (v(vref)-v(xladder.t$tap))/$step
  echo frac_tap$tap = $&frac
  echo vref_offset_lsb_tap$tap = $&offset
  alter vdc$tap dc=0
end
let ladder_ua = -i(vmeas_ladder)*1e6
echo ladder_current_ua = $&ladder_ua
* ripple, pole and noise at the ends and the middle of the range; spectra from 10 kHz at ten points a
* decade, so index 10 is 100 kHz and index 20 is 1 MHz
alter vdc63 dc=0
foreach tap 0 63 127
  alter vdc$tap dc=$supply
  alter vsup ac=1
  ac dec 20 10 1e8
  meas ac ripple_vref max vdb(vref) from=1e6 to=1e7
  meas ac ripple_vreg max vdb(vreg) from=1e6 to=1e7
  let relative = vdb(vref) - vdb(vref)[0]
  meas ac pole when relative=-3.0103 fall=1
  echo ripple_vref_db_tap$tap = $&ripple_vref
  echo ripple_vreg_db_tap$tap = $&ripple_vreg
  echo pole_hz_tap$tap = $&pole
  alter vsup ac=0
  noise v(vref) vsup dec 10 1e4 1e8
  setplot previous
  let noise_1m = onoise_spectrum[20]*1e9
  let noise_max = vecmax(onoise_spectrum[20,40])*1e9
  echo noise_vref_1mhz_nv_tap$tap = $&noise_1m
  echo noise_vref_max_nv_tap$tap = $&noise_max
  noise v(vreg) vsup dec 10 1e4 1e8
  setplot previous
  let noise_100k = onoise_spectrum[10]*1e9
  let noise_1m = onoise_spectrum[20]*1e9
  echo noise_vreg_chain_100khz_nv_tap$tap = $&noise_100k
  echo noise_vreg_chain_1mhz_nv_tap$tap = $&noise_1m
  alter vdc$tap dc=0
end

* tap changes: up 63 to 64 and 0 to 1, down 64 to 63 and 127 to 126
* A kit buffer that holds its line low stalls Newton on pA leakage currents at the default abstol, so the
* edges run at 0.1 nA. The settled state goes back to 1 pA because the drift after release is set by pA currents.
foreach index 1 2 3 4
  alter vdc0 dc=0
  alter @vstep0[pulse] = [ 0 0 2n 20p 20p 1 2 ]
  alter vdc1 dc=0
  alter @vstep1[pulse] = [ 0 0 2n 20p 20p 1 2 ]
  alter vdc63 dc=0
  alter @vstep63[pulse] = [ 0 0 2n 20p 20p 1 2 ]
  alter vdc64 dc=0
  alter @vstep64[pulse] = [ 0 0 2n 20p 20p 1 2 ]
  alter vdc126 dc=0
  alter @vstep126[pulse] = [ 0 0 2n 20p 20p 1 2 ]
  alter vdc127 dc=0
  alter @vstep127[pulse] = [ 0 0 2n 20p 20p 1 2 ]
  if $index = 1
    set case = up_mid
    set from = 63
    set to = 64
    alter vdc63 dc=$supply
    alter @vstep63[pulse] = [ 0 -$supply 2n 20p 20p 1 2 ]
    alter @vstep64[pulse] = [ 0 $supply 2n 20p 20p 1 2 ]
  end
  if $index = 2
    set case = down_mid
    set from = 64
    set to = 63
    alter vdc64 dc=$supply
    alter @vstep64[pulse] = [ 0 -$supply 2n 20p 20p 1 2 ]
    alter @vstep63[pulse] = [ 0 $supply 2n 20p 20p 1 2 ]
  end
  if $index = 3
    set case = up_bottom
    set from = 0
    set to = 1
    alter vdc0 dc=$supply
    alter @vstep0[pulse] = [ 0 -$supply 2n 20p 20p 1 2 ]
    alter @vstep1[pulse] = [ 0 $supply 2n 20p 20p 1 2 ]
  end
  if $index = 4
    set case = down_top
    set from = 127
    set to = 126
    alter vdc127 dc=$supply
    alter @vstep127[pulse] = [ 0 -$supply 2n 20p 20p 1 2 ]
    alter @vstep126[pulse] = [ 0 $supply 2n 20p 20p 1 2 ]
  end

* edges and release at a 10 ps step, until 4 ns after the hold switch opens
  option abstol=1e-10
  tran 1p 24n 0 10p
  meas tran tap_new avg v(xladder.t$to) from=10n to=12n
  meas tran vref_release find v(vref) at=5.95n
  meas tran vref_after find v(vref) at=10n
  meas tran vref_2p5 find v(vref) at=4.5n
  let half = $supply/2
  meas tran hold_open when v(xladder.holdb)=$&half rise=1 td=6n
  let held_at = hold_open + 4n
  meas tran vref_held find v(vref) at=$&held_at
  let error_release = (vref_release-tap_new)/$step
  let error_after = (vref_after-tap_new)/$step
  let error_held = (vref_held-tap_new)/$step
  let error_2p5 = (vref_2p5-tap_new)/$step
  let hold_ns = (hold_open - 6n)*1e9
  echo error_release_lsb_$case = $&error_release
  echo error_opened_lsb_$case = $&error_after
  echo error_held_lsb_$case = $&error_held
  echo hold_delay_ns_$case = $&hold_ns
  echo error_2p5ns_lsb_$case = $&error_2p5

* five filter time constants on, where the release's residual has decayed below 0.01 of itself: the new tap's
* operating point with the bypass open
  option abstol=1e-12
  alter vdc$from dc=0
  alter vdc$to dc=$supply
  op
  let error_end = (v(vref)-v(xladder.t$to))/$step
  echo error_5tau_lsb_$case = $&error_end
end
echo lovat_run_complete
.endc
.end
