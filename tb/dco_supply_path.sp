lovat DCO supply path: frequency change for +10 mV on vdd with groups of drivers on a fixed supply
.include header.spice
.include cells.spice

* Band 1, tap 70 and fine word 46, the codes near 4.0 GHz at tt. vref is a source at tap 70's level for the
* nominal vdd, so it does not move with vdd and only the LDO's own rejection lets vdd through to vreg.
.param band=1 fword=46 tap=70 vnom={vdd} dv=0 dvtap=0
.param q_en=0 q_band=0 q_fine=0 q_dco=0
.param vtap={vnom*(0.54 + 0.28*tap/127) + dvtap}

* supplies
* Each group of drivers has its own source, at vnom + dv unless the group is held at vnom.
vsup vdd 0 {vnom + dv}
vgnd vss 0 0
vsup_en vdd_en 0 {vnom + dv*(1 - q_en)}
vsup_band vdd_band 0 {vnom + dv*(1 - q_band)}
vsup_fine vdd_fine 0 {vnom + dv*(1 - q_fine)}
vsup_dco vdd_dco 0 {vnom + dv*(1 - q_dco)}
vtap vref 0 {vtap}

* control lines from kit buffers
vctl_ldo_en ldo_en_src 0 {vnom}
vctl_en en_src 0 pwl(0 0 100p 0 120p {vnom})
vctl_b0 band0_src 0 {vnom*(band - 2*floor(band/2))}
vctl_b1 band1_src 0 {vnom*floor(band/2)}
vctl_t0 ft0_src 0 {vnom*(floor(fword/16) > 0 ? 1 : 0)}
vctl_t1 ft1_src 0 {vnom*(floor(fword/16) > 1 ? 1 : 0)}
vctl_t2 ft2_src 0 {vnom*(floor(fword/16) > 2 ? 1 : 0)}
vctl_t3 ft3_src 0 {vnom*(floor(fword/16) > 3 ? 1 : 0)}
vctl_t4 ft4_src 0 {vnom*(floor(fword/16) > 4 ? 1 : 0)}
vctl_t5 ft5_src 0 {vnom*(floor(fword/16) > 5 ? 1 : 0)}
vctl_t6 ft6_src 0 {vnom*(floor(fword/16) > 6 ? 1 : 0)}
vctl_f0 fb0_src 0 {vnom*(fword - 2*floor(fword/2))}
vctl_f1 fb1_src 0 {vnom*(floor(fword/2) - 2*floor(fword/4))}
vctl_f2 fb2_src 0 {vnom*(floor(fword/4) - 2*floor(fword/8))}
vctl_f3 fb3_src 0 {vnom*(floor(fword/8) - 2*floor(fword/16))}
xdrv_ldo_en vss vdd ldo_en_src ldo_en BUFx2_ASAP7_75t_L
xdrv_en vss vdd_en en_src en BUFx2_ASAP7_75t_L
xdrv_b0 vss vdd_band band0_src band0 BUFx2_ASAP7_75t_L
xdrv_b1 vss vdd_band band1_src band1 BUFx2_ASAP7_75t_L
xdrv_t0 vss vdd_fine ft0_src fine_t0 BUFx2_ASAP7_75t_L
xdrv_t1 vss vdd_fine ft1_src fine_t1 BUFx2_ASAP7_75t_L
xdrv_t2 vss vdd_fine ft2_src fine_t2 BUFx2_ASAP7_75t_L
xdrv_t3 vss vdd_fine ft3_src fine_t3 BUFx2_ASAP7_75t_L
xdrv_t4 vss vdd_fine ft4_src fine_t4 BUFx2_ASAP7_75t_L
xdrv_t5 vss vdd_fine ft5_src fine_t5 BUFx2_ASAP7_75t_L
xdrv_t6 vss vdd_fine ft6_src fine_t6 BUFx2_ASAP7_75t_L
xdrv_f0 vss vdd_fine fb0_src fine_b0 BUFx2_ASAP7_75t_L
xdrv_f1 vss vdd_fine fb1_src fine_b1 BUFx2_ASAP7_75t_L
xdrv_f2 vss vdd_fine fb2_src fine_b2 BUFx2_ASAP7_75t_L
xdrv_f3 vss vdd_fine fb3_src fine_b3 BUFx2_ASAP7_75t_L

xldo vref ldo_en vreg vdd vss lovat_ldo
xdco vreg en band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd_dco vss lovat_dco

* next stages: the spine buffer's and the prescaler's inputs
xload vss vdd clk_dco buffer_1 INVx2_ASAP7_75t_L
cbuffer_1 buffer_1 vss {4f*cfac}
cprescaler clk_dco vss {3f*cfac}

.options klu
.tran 1p 6n 0 2p

.control
* transient power-up: where gmin and source stepping fail, the supplies ramp over 2 ns with the ring held by en (doc/notes/op-fallback.md)
optran 1 1 1 20p 20n 2n
let vnomv = @vsup[dc]
let half = vnomv/2
set half = "$&half"

* Each case is the frequency from 2 to 6 ns. The first runs at the nominal supply, the last at the nominal
* supply with vref 1 mV up for the gain through vreg, and every other one at +10 mV with the named groups of
* drivers (en, band, fine, and the DCO's own vdd pin) held at the nominal supply.
foreach k 0 1 2 3 4 5 6 7 8
  alterparam dv=0.01
  alterparam dvtap=0
  alterparam q_en=0
  alterparam q_band=0
  alterparam q_fine=0
  alterparam q_dco=0
  if $k = 0
    alterparam dv=0
    set case = nominal
  end
  if $k = 1
    set case = none
  end
  if $k = 2
    alterparam q_en=1
    alterparam q_band=1
    alterparam q_fine=1
    alterparam q_dco=1
    set case = all
  end
  if $k = 3
    alterparam q_en=1
    set case = en
  end
  if $k = 4
    alterparam q_band=1
    set case = band
  end
  if $k = 5
    alterparam q_fine=1
    set case = fine
  end
  if $k = 6
    alterparam q_band=1
    alterparam q_fine=1
    set case = bandfine
  end
  if $k = 7
    alterparam q_dco=1
    set case = dco
  end
  if $k = 8
    alterparam dv=0
    alterparam dvtap=1m
    set case = vref
  end
  reset
  run
  meas tran tfirst when v(clk_dco)=$half rise=1 td=2n
  meas tran tsecond when v(clk_dco)=$half rise=2 td=2n
  let last = 1 + floor((5.95n - tfirst)/(tsecond - tfirst))
  meas tran tlast when v(clk_dco)=$half rise=$&last td=2n
  meas tran vreg_mean avg v(vreg) from=2n to=6n
  let fmhz = (last - 1)/(tlast - tfirst)/1e6
  let vreg_mv = vreg_mean*1e3
  echo f_mhz_$case = $&fmhz
  echo vreg_mv_$case = $&vreg_mv
  set here = $curplot
  setplot const
  let f_$case = {$here}.fmhz
  let vreg_$case = {$here}.vreg_mv
  setplot $here
end

* Change for +10 mV against the nominal run, and what is left of it once the part that the LDO lets through
* to vreg is taken off at the gain that the vref run gives.
setplot const
let gain = (f_vref - f_nominal)/(vreg_vref - vreg_nominal)
echo vreg_gain_mhz_mv = $&gain
foreach case none all en band fine bandfine dco
  let change = f_$case - f_nominal
  let direct = change - gain*(vreg_$case - vreg_nominal)
  echo change_mhz_$case = $&change
  echo direct_mhz_$case = $&direct
end
echo lovat_run_complete
.endc
.end
