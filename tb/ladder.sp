lovat ladder bench
.include header.spice
.include cells.spice

* supplies
vsup vdd 0 {vdd} ac 0
vgnd vss 0 0

* ngspice reads a node name from the 100th token of an X line on as a parameter when
* one of that name exists, so the supply node of the ladder must not be called vdd
vmeas_ladder vdd vdd_ladder 0

* select lines through kit buffers; idle lines are held low
vdc0 in0 0 0
vdc127 in127 0 0
vdc64 in64_dc 0 0
vstep64 in64 in64_dc pulse(0 {vdd} 2n 20p 20p 1u 2u)
vdc63 in63_dc 0 {vdd}
vstep63 in63 in63_dc pulse(0 {-vdd} 2n 20p 20p 1u 2u)
vbypass in_bypass 0 pulse(0 {vdd} 2n 20p 20p 4n 1u)
xbuf0 vss vdd in0 line0 BUFx2_ASAP7_75t_L
xbuf63 vss vdd in63 line63 BUFx2_ASAP7_75t_L
xbuf64 vss vdd in64 line64 BUFx2_ASAP7_75t_L
xbuf127 vss vdd in127 line127 BUFx2_ASAP7_75t_L
xbufbyp vss vdd in_bypass bypass BUFx2_ASAP7_75t_L

xladder line0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss line63
+ line64 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss line127
+ bypass vref vdd_ladder vss lovat_ladder

* next stage: the LDO with a load near that of the ring
ven in_en 0 {vdd}
xbufen vss vdd in_en en BUFx2_ASAP7_75t_L
xldo vref en vreg vdd vss lovat_ldo
rload vreg vss 150

.options method=trap

.control
set noaskquit
op
let vs = v(vdd)
set supply = $&vs
let lsb = 0.28/127*vs
set step = $&lsb
alter vdc63 dc=0
alter vdc0 dc=$supply
op
let frac = v(vref)/v(vdd)
echo frac_tap0 = $&frac
alter vdc0 dc=0
alter vdc64 dc=$supply
op
let frac = v(vref)/v(vdd)
echo frac_tap64 = $&frac
alter vdc64 dc=0
alter vdc127 dc=$supply
op
let frac = v(vref)/v(vdd)
echo frac_tap127 = $&frac
alter vdc127 dc=0
alter vdc63 dc=$supply
op
let vref_offset_mv = 1000*(v(vref)-v(xladder.t63))
print vref_offset_mv

alter vsup ac=1
ac dec 20 10 1e8
meas ac ripple_vref_db max vdb(vref) from=1e6 to=1e7
meas ac ripple_vreg_db max vdb(vreg) from=1e6 to=1e7
let relative = vdb(vref) - vdb(vref)[0]
meas ac pole_hz when relative=-3.0103 fall=1
let ripple_1m = vdb(vref)
meas ac ripple_vref_1mhz_db find ripple_1m at=1e6
print ripple_vref_db ripple_vref_1mhz_db ripple_vreg_db pole_hz
alter vsup ac=0

* spectra from 10 kHz at ten points a decade, so index 10 is 100 kHz and index 20 is 1 MHz
noise v(vref) vsup dec 10 1e4 1e8
setplot previous
let noise_vref_nv = onoise_spectrum[20]*1e9
let noise_vref_max_nv = vecmax(onoise_spectrum[20,40])*1e9
print noise_vref_nv noise_vref_max_nv
noise v(vreg) vsup dec 10 1e4 1e8
setplot previous
let noise_vreg_chain_100khz_nv = onoise_spectrum[10]*1e9
let noise_vreg_chain_1mhz_nv = onoise_spectrum[20]*1e9
print noise_vreg_chain_100khz_nv noise_vreg_chain_1mhz_nv

* a kit buffer that holds its line low stalls Newton on pA leakage currents at the default abstol
option abstol=1e-10
tran 1p 10n
meas tran vfinal avg v(xladder.t64) from=8n to=10n
meas tran vstart avg v(vref) from=1n to=2n
meas tran vref_2p5 find v(vref) at=4.5n
meas tran vref_open avg v(vref) from=9n to=10n
let lsb = $step
let err = abs(v(vref)-vfinal)/lsb
meas tran settle_01 when err=0.1 cross=last
meas tran settle_025 when err=0.25 cross=last
let settle_ns_10pct = (settle_01-2e-9)*1e9
let settle_ns_25pct = (settle_025-2e-9)*1e9
let error_2p5ns_lsb = abs(vref_2p5-vfinal)/lsb
let error_open_lsb = abs(vref_open-vfinal)/lsb
let step_lsb = (vfinal-vstart)/lsb
print step_lsb settle_ns_10pct settle_ns_25pct error_2p5ns_lsb error_open_lsb
echo lovat_run_complete
.endc
.end
