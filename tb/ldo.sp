lovat ldo bench
.include header.spice
.include cells.spice

* stand-in for the DCO ring: five stages near 4 mA and 3 GHz at vreg = 0.55 V
.subckt ring_stage in out supply vss
Np out in supply supply pmos_lvt l=20n nfin=16 nf=20
Nn out in vss vss nmos_lvt l=20n nfin=12 nf=20
Cnode out vss {400f*cfac}
.ends ring_stage

.options method=trap

* supplies and inputs
vsup vdd 0 {vdd} ac 0
vgnd vss 0 0
vref_dc vref_base 0 {0.68*vdd} ac 0
vref_step vref vref_base pulse(0 0 1u 20p 20p 1u 2u)
ven in_en 0 {vdd}
xbufen vss vdd in_en en BUFx2_ASAP7_75t_L

* regulator, its supply current measured apart from the bench cells
vmeas_ldo vdd vdd_ldo 0
xldo vref en vreg vdd_ldo vss lovat_ldo

* ring load, switched in for transients
rring vreg ring_top 1e9
vmeas_ring ring_top ring_supply 0
x1 r1 r2 ring_supply vss ring_stage
x2 r2 r3 ring_supply vss ring_stage
x3 r3 r4 ring_supply vss ring_stage
x4 r4 r5 ring_supply vss ring_stage
x5 r5 r1 ring_supply vss ring_stage
ikick r1 vss pulse(0 2m 100p 10p 10p 30p 1)

* resistive equivalent of the ring, switched in for small-signal runs
rlin vreg lin_top 1e9
vmeas_lin lin_top vss 0

.control
set noaskquit
op
let vs = v(vdd)
set supply = $&vs

* each tap: ring load in a transient, then its resistive equivalent for the small-signal runs
foreach tap 0 64 127
  let vr = (0.54+0.28*$tap/127)*$supply
  set vref_value = $&vr
  alter vref_dc dc=$vref_value
  alter rring resistance=1e-3
  alter rlin resistance=1e9
  tran 1p 10n
  meas tran vreg_avg avg v(vreg) from=6n to=10n
  meas tran iring_avg avg i(vmeas_ring) from=6n to=10n
  meas tran ring_t1 when v(r1)=0.15 rise=1 from=4n
  meas tran ring_t2 when v(r1)=0.15 rise=3 from=4n
  let vreg_mv = vreg_avg*1000
  let offset_mv = (vreg_avg-$vref_value)*1000
  let iring_ma = iring_avg*1000
  let fring_ghz = 2/(ring_t2-ring_t1)/1e9
  let rlv = vreg_avg/iring_avg
  set rl = $&rlv
  echo vreg_mv_tap$tap = $&vreg_mv
  echo offset_mv_tap$tap = $&offset_mv
  echo iring_ma_tap$tap = $&iring_ma
  echo fring_ghz_tap$tap = $&fring_ghz

  alter rring resistance=1e9
  alter rlin resistance=$rl
  op
  let gm_ms = @n.xldo.nin_ref[gm]*1000
  let iq_ua = (i(vmeas_ldo)-i(vmeas_lin))*1e6
  echo gm_pair_ms_tap$tap = $&gm_ms
  echo iq_ua_tap$tap = $&iq_ua

  alter vref_dc ac=1
  ac dec 40 1e5 1e10
  let closed = v(vreg)
  let loop = closed/(1-closed)
  let loopmag = abs(loop)
  let loopphase = 180+180/pi*cph(loop)
  meas ac fu when loopmag=1 fall=1
  meas ac pm find loopphase at=fu
  let fu_mhz = fu/1e6
  echo fu_mhz_tap$tap = $&fu_mhz
  echo pm_deg_tap$tap = $&pm
  alter vref_dc ac=0

  alter vsup ac=1
  ac dec 20 5e5 2e7
  let rejection = -vdb(vreg)
  meas ac psrr1 find rejection at=1e6
  meas ac psrr2 find rejection at=2.5e6
  meas ac psrr10 find rejection at=1e7
  echo psrr_1mhz_db_tap$tap = $&psrr1
  echo psrr_2p5mhz_db_tap$tap = $&psrr2
  echo psrr_10mhz_db_tap$tap = $&psrr10
  alter vsup ac=0
end

* noise at the middle tap with its resistive load; index 10 is 100 kHz, index 20 is 1 MHz
let vr = 0.68*$supply
alter vref_dc dc=$&vr
noise v(vreg) vref_dc dec 10 1e4 1e8
setplot previous
let noise_vreg_100khz_nv = onoise_spectrum[10]*1e9
let noise_vreg_1mhz_nv = onoise_spectrum[20]*1e9
print noise_vreg_100khz_nv noise_vreg_1mhz_nv

* monotonic over the tap range and beyond
dc vref_dc 0.3 0.65 0.005
let slope = deriv(v(vreg))
let slope_min = vecmin(slope)
print slope_min

* 20 mV step on vref at the middle tap, resistive load
alter @vref_step[pulse] = [ 0 0.02 12n 20p 20p 1u 2u ]
tran 1p 18n
meas tran base avg v(vreg) from=10n to=12n
meas tran top avg v(vreg) from=16n to=18n
let mark = base + 0.632*(top-base)
meas tran t63 when v(vreg)=mark rise=1 from=12n
let tau_ns = (t63-12e-9)*1e9
let step_res_mv = (top-base)*1000
print tau_ns step_res_mv

* the same step with the ring
alter rring resistance=1e-3
alter rlin resistance=1e9
tran 1p 18n
meas tran base avg v(vreg) from=9n to=12n
meas tran top avg v(vreg) from=15n to=18n
meas tran ripple_pp pp v(vreg) from=9n to=12n
let step_ring_mv = (top-base)*1000
let ripple_ring_mv = ripple_pp*1000
print step_ring_mv ripple_ring_mv
echo lovat_run_complete
.endc
.end
