lovat DCO bench: range, fine step, power and duty cycle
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

xdco vreg band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd vss lovat_dco

* next stages: output buffer input and prescaler input
xload vss vdd clk_dco buffer_1 INVx2_ASAP7_75t_L
Cbuffer_1 buffer_1 vss {4f*cfac}
Cprescaler clk_dco vss {3f*cfac}

* ring start
.ic v(xdco.ring1)=0 v(xdco.ring2)=0.3 v(xdco.ring3)=0 v(xdco.ring4)=0.3

* KLU: with SPARSE the thirteen kit buffers cost about 20 Newton iterations a step
.options method=trap klu
.tran 1p 2.5n

.control
* Every point gives its frequency from rise 2 to the last rise in fghz, and results are kept in the const plot
* at full precision, because $& prints only six digits.
let vddv = @vsup[dc]
let vbottom = 0.54*vddv
let vtop = 0.82*vddv
let pitch = 0.28*vddv/127
let vhalf = 0.5*vddv
let half = vddv/2
set half = "$&half"

* band and tap ends, fine word at mid-range
alterparam fword=64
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
    reset
    tran 1p 3n
    meas tran tfirst when v(clk_dco)=$half rise=2
    meas tran tsecond when v(clk_dco)=$half rise=3
    let last = 2 + floor((2.9n - tfirst)/(tsecond - tfirst))
    meas tran tlast when v(clk_dco)=$half rise=$&last
    let fghz = (last - 2)/(tlast - tfirst)/1e9
    echo f_{$tapname}_ghz_band$b = $&fghz
    set here = $curplot
    setplot const
    let f_{$tapname}$b = {$here}.fghz
    setplot $here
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
  tran 1p 2n
  meas tran tfirst when v(clk_dco)=$half rise=2
  meas tran tsecond when v(clk_dco)=$half rise=3
  let last = 2 + floor((1.9n - tfirst)/(tsecond - tfirst))
  meas tran tlast when v(clk_dco)=$half rise=$&last
  let fghz = (last - 2)/(tlast - tfirst)/1e9
  set here = $curplot
  setplot const
  let va = vb
  let fa = fb
  let vb = vnew
  let fb = {$here}.fghz
  setplot $here
end

* power, duty cycle and vreg at the 4 GHz point
let period = (tlast - tfirst)/(last - 2)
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

* fine word steps at the 4 GHz point
alterparam vreg_set=$&vb
foreach word 0 1 15 16 127
  alterparam fword=$word
  reset
  tran 1p 2.5n
  meas tran tfirst when v(clk_dco)=$half rise=2
  meas tran tsecond when v(clk_dco)=$half rise=3
  let last = 2 + floor((2.4n - tfirst)/(tsecond - tfirst))
  meas tran tlast when v(clk_dco)=$half rise=$&last
  let fghz = (last - 2)/(tlast - tfirst)/1e9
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
tran 1p 2.5n
meas tran tfirst when v(clk_dco)=$half rise=2
meas tran tsecond when v(clk_dco)=$half rise=3
let last = 2 + floor((2.4n - tfirst)/(tsecond - tfirst))
meas tran tlast when v(clk_dco)=$half rise=$&last
let fup = (last - 2)/(tlast - tfirst)/1e9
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
tran 1p 4n
meas tran tfirst when v(clk_dco)=$half rise=2
meas tran tsecond when v(clk_dco)=$half rise=3
let last = 2 + floor((3.9n - tfirst)/(tsecond - tfirst))
meas tran tlast when v(clk_dco)=$half rise=$&last
let period = (tlast - tfirst)/(last - 2)
let tprevious = tlast - period
meas tran tfall when v(clk_dco)=$half fall=1 td=$&tprevious
let fhalf = 1/period/1e9
let dutyhalf = 100*(tfall - tprevious)/period
echo f_half_vdd_ghz = $&fhalf
echo duty_half_vdd_pct = $&dutyhalf
echo lovat_run_complete
.endc
.end
