lovat DCO bench: range, start-up, fine step, power and duty cycle
.include header.spice
.include cells.spice

.param vreg_set=0.45 band=0 fword=64

* supplies
vsup vdd 0 {vdd}
vss vss 0 0
* The regulator stands as a source behind 0.5 ohm, with its output capacitor.
vvreg vreg_source 0 {vreg_set}
Rvreg vreg_source vreg {0.5*rfac}
Cvreg vreg vss {10p*cfac}

* control lines, each from a kit buffer
* The ring is held through the operating point and released at 100 ps.
ven en_in 0 pwl(0 0 100p 0 120p {vdd})
vband0 band0_in 0 {vdd*(band - 2*floor(band/2))}
vband1 band1_in 0 {vdd*floor(band/2)}
vfine_t0 fine_t0_in 0 {vdd*(floor(fword/16) > 0 ? 1 : 0)}
vfine_t1 fine_t1_in 0 {vdd*(floor(fword/16) > 1 ? 1 : 0)}
vfine_t2 fine_t2_in 0 {vdd*(floor(fword/16) > 2 ? 1 : 0)}
vfine_t3 fine_t3_in 0 {vdd*(floor(fword/16) > 3 ? 1 : 0)}
vfine_t4 fine_t4_in 0 {vdd*(floor(fword/16) > 4 ? 1 : 0)}
vfine_t5 fine_t5_in 0 {vdd*(floor(fword/16) > 5 ? 1 : 0)}
vfine_t6 fine_t6_in 0 {vdd*(floor(fword/16) > 6 ? 1 : 0)}
vfine_b0 fine_b0_in 0 {vdd*(fword - 2*floor(fword/2))}
vfine_b1 fine_b1_in 0 {vdd*(floor(fword/2) - 2*floor(fword/4))}
vfine_b2 fine_b2_in 0 {vdd*(floor(fword/4) - 2*floor(fword/8))}
vfine_b3 fine_b3_in 0 {vdd*(floor(fword/8) - 2*floor(fword/16))}
xbuf_en vss vdd en_in en BUFx2_ASAP7_75t_L
xbuf_band0 vss vdd band0_in band0 BUFx2_ASAP7_75t_L
xbuf_band1 vss vdd band1_in band1 BUFx2_ASAP7_75t_L
xbuf_t0 vss vdd fine_t0_in fine_t0 BUFx2_ASAP7_75t_L
xbuf_t1 vss vdd fine_t1_in fine_t1 BUFx2_ASAP7_75t_L
xbuf_t2 vss vdd fine_t2_in fine_t2 BUFx2_ASAP7_75t_L
xbuf_t3 vss vdd fine_t3_in fine_t3 BUFx2_ASAP7_75t_L
xbuf_t4 vss vdd fine_t4_in fine_t4 BUFx2_ASAP7_75t_L
xbuf_t5 vss vdd fine_t5_in fine_t5 BUFx2_ASAP7_75t_L
xbuf_t6 vss vdd fine_t6_in fine_t6 BUFx2_ASAP7_75t_L
xbuf_b0 vss vdd fine_b0_in fine_b0 BUFx2_ASAP7_75t_L
xbuf_b1 vss vdd fine_b1_in fine_b1 BUFx2_ASAP7_75t_L
xbuf_b2 vss vdd fine_b2_in fine_b2 BUFx2_ASAP7_75t_L
xbuf_b3 vss vdd fine_b3_in fine_b3 BUFx2_ASAP7_75t_L

xdco vreg en band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd vss lovat_dco

* next stages: output buffer input and prescaler input
xload vss vdd clk_dco buffer_1 INVx2_ASAP7_75t_L
Cbuffer_1 buffer_1 vss {4f*cfac}
Cprescaler clk_dco vss {3f*cfac}

* KLU: with SPARSE the thirteen kit buffers cost about 20 Newton iterations a step
.options method=trap klu
.tran 2p 5n 0 2p

.control
* Gmin and source stepping fail at about one vreg in ten (doc/notes/dco-operating-point.md).
* transient power-up: where gmin and source stepping fail, the supplies ramp over 2 ns with the ring held by en (doc/notes/op-fallback.md)
optran 1 1 1 20p 20n 2n

* Every run starts from the operating point with the ring held, and its frequency is taken from the first
* rising edge after 2 ns to the last one before the run ends. Results are kept in the const plot at full
* precision, because $& prints only six digits. The runs at the 4 GHz point take 1 ps steps, because at
* 50 steps a cycle the frequency reads about 0.1% low and the fine steps are 0.02%.
let vddv = @vsup[dc]
let vbottom = 0.54*vddv
let vtop = 0.82*vddv
let pitch = 0.28*vddv/127
let vhalf = 0.5*vddv
let half = vddv/2
set half = "$&half"

* fastest point first, which sets the largest step of the other range ends
alterparam fword=64
alterparam band=0
alterparam vreg_set=$&vtop
reset
tran 1p 5n 0 1.6p
meas tran clk_held find v(clk_dco) at=0
meas tran tfirst when v(clk_dco)=$half rise=1 td=2n
meas tran tsecond when v(clk_dco)=$half rise=2 td=2n
let last = 1 + floor((4.9n - tfirst)/(tsecond - tfirst))
meas tran tlast when v(clk_dco)=$half rise=$&last td=2n
let fghz = (last - 1)/(tlast - tfirst)/1e9
let held = clk_held
echo clk_dco_held_v = $&held
echo f_top_ghz_band0 = $&fghz
let step_ends = 1/(50*fghz*1e9)
set step_ends = "$&step_ends"
set here = $curplot
setplot const
let f_top0 = {$here}.fghz
setplot $here

* band and tap ends, fine word at mid-range
foreach b 0 1 2 3
  alterparam band=$b
  foreach tap 0 1
    if $tap = 0
      alterparam vreg_set=$&vbottom
      set tapname = bottom
    else
      alterparam vreg_set=$&vtop
      set tapname = top
    end
    if ($b > 0) | ($tap = 0)
      reset
      tran 1p 5n 0 $step_ends
      meas tran tfirst when v(clk_dco)=$half rise=1 td=2n
      meas tran tsecond when v(clk_dco)=$half rise=2 td=2n
      let last = 1 + floor((4.9n - tfirst)/(tsecond - tfirst))
      meas tran tlast when v(clk_dco)=$half rise=$&last td=2n
      let fghz = (last - 1)/(tlast - tfirst)/1e9
      echo f_{$tapname}_ghz_band$b = $&fghz
      set here = $curplot
      setplot const
      let f_{$tapname}$b = {$here}.fghz
      setplot $here
    end
  end
end
echo fmin_ghz = $&f_bottom3
echo fmax_ghz = $&f_top0

* vreg for 4.0 GHz in band 0, three secant steps from the tap ends
alterparam band=0
setplot const
let va = vbottom
let fa = f_bottom0
let vb = vtop
let fb = f_top0
foreach step 1 2 3
  setplot const
  let vnew = va + (4 - fa)*(vb - va)/(fb - fa)
  alterparam vreg_set=$&vnew
  reset
  tran 1p 5n 0 1p
  meas tran tfirst when v(clk_dco)=$half rise=1 td=2n
  meas tran tsecond when v(clk_dco)=$half rise=2 td=2n
  let last = 1 + floor((4.9n - tfirst)/(tsecond - tfirst))
  meas tran tlast when v(clk_dco)=$half rise=$&last td=2n
  let fghz = (last - 1)/(tlast - tfirst)/1e9
  set here = $curplot
  setplot const
  let va = vb
  let fa = fb
  let vb = vnew
  let fb = {$here}.fghz
  setplot $here
end

* power, duty cycle and vreg at the 4 GHz point
let period = (tlast - tfirst)/(last - 1)
let tprevious = tlast - period
meas tran tfall when v(clk_dco)=$half fall=1 td=$&tprevious
meas tran ireg avg i(vvreg) from=$&tfirst to=$&tlast
meas tran vmean avg v(vreg) from=$&tfirst to=$&tlast
let duty = 100*(tfall - tprevious)/period
let ima = -ireg*1e3
let pmw = -ireg*vmean*1e3
echo vreg_set_4ghz_v = $&vb
echo vreg_4ghz_v = $&vmean
echo f_4ghz_ghz = $&fb
echo ireg_ma = $&ima
echo ring_power_mw = $&pmw
echo duty_pct = $&duty

* start-up at the 4 GHz point: 2 to 4 ns against 10 to 14 ns, and the time from en until every period
* stays within 0.1% of the late one
alterparam vreg_set=$&vb
reset
tran 1p 14n 0 1p
meas tran ten when v(en)=$half rise=1
meas tran tearly when v(clk_dco)=$half rise=1 td=2n
meas tran tearly2 when v(clk_dco)=$half rise=2 td=2n
let nearly = 1 + floor((4n - tearly)/(tearly2 - tearly))
meas tran tearlyend when v(clk_dco)=$half rise=$&nearly td=2n
meas tran tlate when v(clk_dco)=$half rise=1 td=10n
meas tran tlate2 when v(clk_dco)=$half rise=2 td=10n
let nlate = 1 + floor((13.95n - tlate)/(tlate2 - tlate))
meas tran tlateend when v(clk_dco)=$half rise=$&nlate td=10n
let fearly = (nearly - 1)/(tearlyend - tearly)/1e9
let flate = (nlate - 1)/(tlateend - tlate)/1e9
let drift = 100*(fearly - flate)/flate
echo f_2_4ns_ghz = $&fearly
echo f_10_14ns_ghz = $&flate
echo start_drift_pct = $&drift
let plate = (tlateend - tlate)/(nlate - 1)
let tsteady = 0
meas tran tedge when v(clk_dco)=$half rise=1
let k = 1
while k <= 40
  let knext = k + 1
  meas tran tnext when v(clk_dco)=$half rise=$&knext
  if abs((tnext - tedge)/plate - 1) > 0.001
    let tsteady = tnext - ten
  end
  let tedge = tnext
  let k = k + 1
end
let tsteady_ns = tsteady*1e9
echo steady_after_en_ns = $&tsteady_ns

* fine word steps at the 4 GHz point
foreach word 0 1 15 16 127
  alterparam fword=$word
  reset
  tran 1p 5n 0 1p
  meas tran tfirst when v(clk_dco)=$half rise=1 td=2n
  meas tran tsecond when v(clk_dco)=$half rise=2 td=2n
  let last = 1 + floor((4.9n - tfirst)/(tsecond - tfirst))
  meas tran tlast when v(clk_dco)=$half rise=$&last td=2n
  let fghz = (last - 1)/(tlast - tfirst)/1e9
  echo f_ghz_fine$word = $&fghz
  set here = $curplot
  setplot const
  let f_fine$word = {$here}.fghz
  setplot $here
end

* one tap up at F = 64
let vup = vb + pitch
alterparam fword=64
alterparam vreg_set=$&vup
reset
tran 1p 5n 0 1p
meas tran tfirst when v(clk_dco)=$half rise=1 td=2n
meas tran tsecond when v(clk_dco)=$half rise=2 td=2n
let last = 1 + floor((4.9n - tfirst)/(tsecond - tfirst))
meas tran tlast when v(clk_dco)=$half rise=$&last td=2n
let fup = (last - 1)/(tlast - tfirst)/1e9
let coarse = fup - fb
let range = f_fine0 - f_fine127
let coarse_pct = 100*coarse/fb
let range_pct = 100*range/fb
let steps = range/coarse
let overlap = 100*(range - coarse)/range
let lsb_first = 100*(f_fine0 - f_fine1)/f_fine0
let lsb_boundary = 100*(f_fine15 - f_fine16)/f_fine15
let lsb_mean = 100*range/127/fb
echo f_tap_up_ghz = $&fup
echo coarse_step_pct = $&coarse_pct
echo fine_range_pct = $&range_pct
echo fine_range_steps = $&steps
echo overlap_pct = $&overlap
echo lsb_first_pct = $&lsb_first
echo lsb_boundary_pct = $&lsb_boundary
echo lsb_mean_pct = $&lsb_mean

* restorer at the lowest vreg it must take, half of vdd, in band 0
alterparam vreg_set=$&vhalf
reset
tran 1p 6n 0 4.5p
meas tran tfirst when v(clk_dco)=$half rise=1 td=2n
meas tran tsecond when v(clk_dco)=$half rise=2 td=2n
let last = 1 + floor((5.9n - tfirst)/(tsecond - tfirst))
meas tran tlast when v(clk_dco)=$half rise=$&last td=2n
let period = (tlast - tfirst)/(last - 1)
let tprevious = tlast - period
meas tran tfall when v(clk_dco)=$half fall=1 td=$&tprevious
let fhalf = 1/period/1e9
let dutyhalf = 100*(tfall - tprevious)/period
echo f_half_vdd_ghz = $&fhalf
echo duty_half_vdd_pct = $&dutyhalf
echo lovat_run_complete
.endc
.end
