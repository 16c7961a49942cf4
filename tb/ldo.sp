lovat ldo bench
.include header.spice
.include cells.spice

* stand-in for the DCO ring: five stages near 4 mA and 3 GHz at vreg = 0.55 V
.subckt ring_stage in out supply vss
Np out in supply supply pmos_lvt l=20n nfin=16 nf=20
Nn out in vss vss nmos_lvt l=20n nfin=12 nf=20
Cnode out vss {400f*cfac}
.ends ring_stage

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
let fractions = vector(3)
let fractions[0] = 0.54
let fractions[1] = 0.68
let fractions[2] = 0.82
let vreg_tap = vector(3)
let iring_tap = vector(3)
let fring_tap = vector(3)
let pm_tap = vector(3)
let fu_tap = vector(3)
let gm_tap = vector(3)
let iq_tap = vector(3)
let psrr1_tap = vector(3)
let psrr2_tap = vector(3)
let psrr10_tap = vector(3)
let index = 0
foreach tap 0 64 127
  let vr = fractions[index]*vs
  alter vref_dc dc=$&vr

* ring load
  alter rring resistance=1e-3
  alter rlin resistance=1e9
  tran 1p 10n
  meas tran vreg_avg avg v(vreg) from=6n to=10n
  meas tran iring_avg avg i(vmeas_ring) from=6n to=10n
  meas tran ring_t1 when v(r1)=0.25 rise=10
  meas tran ring_t2 when v(r1)=0.25 rise=14
  let vreg_tap[index] = vreg_avg
  let iring_tap[index] = iring_avg
  let fring_tap[index] = 4/(ring_t2-ring_t1)
  let rl = vreg_avg/iring_avg

* resistive equivalent
  alter rring resistance=1e9
  alter rlin resistance=$&rl
  op
  let gm_tap[index] = @n.xldo.nin_ref[gm]
  let iq_tap[index] = i(vmeas_ldo) - i(vmeas_lin)
  alter vref_dc ac=1
  ac dec 40 1e5 1e10
  let closed = v(vreg)
  let loop = closed/(1-closed)
  let loopmag = abs(loop)
  let loopphase = 180+180/pi*cph(loop)
  meas ac fu when loopmag=1 fall=1
  meas ac pm find loopphase at=fu
  let fu_tap[index] = fu
  let pm_tap[index] = pm
  alter vref_dc ac=0
  alter vsup ac=1
  ac lin 3 1e6 1e7
  let rej = -vdb(vreg)
  let psrr1_tap[index] = rej[0]
  let psrr10_tap[index] = rej[2]
  ac lin 1 2.5e6 2.5e6
  let rej = -vdb(vreg)
  let psrr2_tap[index] = rej[0]
  alter vsup ac=0
  let index = index + 1
end

let vreg_tap0_mv = vreg_tap[0]*1000
let vreg_tap64_mv = vreg_tap[1]*1000
let vreg_tap127_mv = vreg_tap[2]*1000
let dropout_tap127_mv = (vs-vreg_tap[2])*1000
let iring_tap0_ma = iring_tap[0]*1000
let iring_tap64_ma = iring_tap[1]*1000
let iring_tap127_ma = iring_tap[2]*1000
let fring_tap0_ghz = fring_tap[0]/1e9
let fring_tap64_ghz = fring_tap[1]/1e9
let fring_tap127_ghz = fring_tap[2]/1e9
let gm_pair_ms = gm_tap[1]*1000
let gm_pair_min_ms = vecmin(gm_tap)*1000
let iq_ua = iq_tap[1]*1e6
let fu_mhz = fu_tap[1]/1e6
let pm_deg = pm_tap[1]
let pm_min_deg = vecmin(pm_tap)
let psrr_1mhz_db = psrr1_tap[1]
let psrr_2p5mhz_db = psrr2_tap[1]
let psrr_10mhz_db = psrr10_tap[1]
let psrr_tap127_1mhz_db = psrr1_tap[2]
let psrr_tap127_2p5mhz_db = psrr2_tap[2]
let psrr_tap127_10mhz_db = psrr10_tap[2]
let psrr_tap0_10mhz_db = psrr10_tap[0]
print vreg_tap0_mv vreg_tap64_mv vreg_tap127_mv dropout_tap127_mv
print iring_tap0_ma iring_tap64_ma iring_tap127_ma fring_tap0_ghz fring_tap64_ghz fring_tap127_ghz
print gm_pair_ms gm_pair_min_ms iq_ua fu_mhz pm_deg pm_min_deg
print psrr_1mhz_db psrr_2p5mhz_db psrr_10mhz_db psrr_tap127_1mhz_db psrr_tap127_2p5mhz_db psrr_tap127_10mhz_db psrr_tap0_10mhz_db

* noise at the middle tap, resistive load
let vr = 0.68*vs
alter vref_dc dc=$&vr
let rl = vreg_tap[1]/iring_tap[1]
alter rlin resistance=$&rl
noise v(vreg) vref_dc dec 10 1e4 1e8
setplot previous
meas noise n100k find onoise_spectrum at=1e5
meas noise n1m find onoise_spectrum at=1e6
let noise_vreg_100khz_nv = n100k*1e9
let noise_vreg_1mhz_nv = n1m*1e9
print noise_vreg_100khz_nv noise_vreg_1mhz_nv

* monotonic over the tap range and a little beyond
dc vref_dc 0.3 0.65 0.005
let slope = deriv(v(vreg))
meas dc slope_min min slope
print slope_min

* step response, 20 mV on vref at the middle tap
alter @vref_step[pulse] = [ 0 0.02 12n 20p 20p 1u 2u ]
tran 1p 18n
meas tran base avg v(vreg) from=10n to=12n
meas tran top avg v(vreg) from=16n to=18n
let mark = base + 0.632*(top-base)
meas tran t63 when v(vreg)=mark rise=1 from=12n
let tau_res_ns = (t63-12e-9)*1e9
print tau_res_ns

* same step with the ring
alter rring resistance=1e-3
alter rlin resistance=1e9
tran 1p 18n
meas tran base avg v(vreg) from=9n to=12n
meas tran top avg v(vreg) from=15n to=18n
let step_ring_mv = (top-base)*1000
print step_ring_mv
echo lovat_run_complete
.endc
.end
