lovat DCO bench: fine-word carry toggled every reference cycle, against the two static words
.include header.spice
.include cells.spice

* Word a from the start, word b from t1, then a and b in turn every 4 ns from t2 for the given number
* of reference cycles. Each static word is read over a window of its own, 0.5 ns clear of the next
* switch, and word b from 4 ns after t1, once the regulator has settled. The control section sets
* every parameter.
.param band=0 vtap=0.5 word_a=47 word_b=48 settle=4n static=12n gap=4n cycles=40
.param t1={settle + static + 0.5n} t2={t1 + gap + static + 0.5n}
.func bit(w, k) {floor(w/2^k) - 2*floor(w/2^(k + 1))}
.func therm(w, k) {floor(w/16) > k ? 1 : 0}

* supplies and the reference, a source at the tap's level
vsup vdd 0 {vdd}
vgnd vss 0 0
vtap vref 0 {vtap}

* control lines from kit buffers
* Each fine line is a step from word a to word b at t1 plus a square wave that puts word a back for the
* first 4 ns of every 8 ns from t2.
vctl_ldo_en ldo_en_src 0 {vdd}
vctl_en en_src 0 pwl(0 0 100p 0 120p {vdd})
vctl_b0 band0_src 0 {vdd*bit(band, 0)}
vctl_b1 band1_src 0 {vdd*bit(band, 1)}
vstep_t0 ft0_step 0 pwl(0 {vdd*therm(word_a, 0)} {t1} {vdd*therm(word_a, 0)} {t1 + 20p} {vdd*therm(word_b, 0)})
vstep_t1 ft1_step 0 pwl(0 {vdd*therm(word_a, 1)} {t1} {vdd*therm(word_a, 1)} {t1 + 20p} {vdd*therm(word_b, 1)})
vstep_t2 ft2_step 0 pwl(0 {vdd*therm(word_a, 2)} {t1} {vdd*therm(word_a, 2)} {t1 + 20p} {vdd*therm(word_b, 2)})
vstep_t3 ft3_step 0 pwl(0 {vdd*therm(word_a, 3)} {t1} {vdd*therm(word_a, 3)} {t1 + 20p} {vdd*therm(word_b, 3)})
vstep_t4 ft4_step 0 pwl(0 {vdd*therm(word_a, 4)} {t1} {vdd*therm(word_a, 4)} {t1 + 20p} {vdd*therm(word_b, 4)})
vstep_t5 ft5_step 0 pwl(0 {vdd*therm(word_a, 5)} {t1} {vdd*therm(word_a, 5)} {t1 + 20p} {vdd*therm(word_b, 5)})
vstep_t6 ft6_step 0 pwl(0 {vdd*therm(word_a, 6)} {t1} {vdd*therm(word_a, 6)} {t1 + 20p} {vdd*therm(word_b, 6)})
vstep_f0 fb0_step 0 pwl(0 {vdd*bit(word_a, 0)} {t1} {vdd*bit(word_a, 0)} {t1 + 20p} {vdd*bit(word_b, 0)})
vstep_f1 fb1_step 0 pwl(0 {vdd*bit(word_a, 1)} {t1} {vdd*bit(word_a, 1)} {t1 + 20p} {vdd*bit(word_b, 1)})
vstep_f2 fb2_step 0 pwl(0 {vdd*bit(word_a, 2)} {t1} {vdd*bit(word_a, 2)} {t1 + 20p} {vdd*bit(word_b, 2)})
vstep_f3 fb3_step 0 pwl(0 {vdd*bit(word_a, 3)} {t1} {vdd*bit(word_a, 3)} {t1 + 20p} {vdd*bit(word_b, 3)})
vtoggle_t0 ft0_src ft0_step pulse(0 {vdd*(therm(word_a, 0) - therm(word_b, 0))} {t2} 20p 20p 3.98n 8n)
vtoggle_t1 ft1_src ft1_step pulse(0 {vdd*(therm(word_a, 1) - therm(word_b, 1))} {t2} 20p 20p 3.98n 8n)
vtoggle_t2 ft2_src ft2_step pulse(0 {vdd*(therm(word_a, 2) - therm(word_b, 2))} {t2} 20p 20p 3.98n 8n)
vtoggle_t3 ft3_src ft3_step pulse(0 {vdd*(therm(word_a, 3) - therm(word_b, 3))} {t2} 20p 20p 3.98n 8n)
vtoggle_t4 ft4_src ft4_step pulse(0 {vdd*(therm(word_a, 4) - therm(word_b, 4))} {t2} 20p 20p 3.98n 8n)
vtoggle_t5 ft5_src ft5_step pulse(0 {vdd*(therm(word_a, 5) - therm(word_b, 5))} {t2} 20p 20p 3.98n 8n)
vtoggle_t6 ft6_src ft6_step pulse(0 {vdd*(therm(word_a, 6) - therm(word_b, 6))} {t2} 20p 20p 3.98n 8n)
vtoggle_f0 fb0_src fb0_step pulse(0 {vdd*(bit(word_a, 0) - bit(word_b, 0))} {t2} 20p 20p 3.98n 8n)
vtoggle_f1 fb1_src fb1_step pulse(0 {vdd*(bit(word_a, 1) - bit(word_b, 1))} {t2} 20p 20p 3.98n 8n)
vtoggle_f2 fb2_src fb2_step pulse(0 {vdd*(bit(word_a, 2) - bit(word_b, 2))} {t2} 20p 20p 3.98n 8n)
vtoggle_f3 fb3_src fb3_step pulse(0 {vdd*(bit(word_a, 3) - bit(word_b, 3))} {t2} 20p 20p 3.98n 8n)
xdrv_ldo_en vss vdd ldo_en_src ldo_en BUFx2_ASAP7_75t_L
xdrv_en vss vdd en_src en BUFx2_ASAP7_75t_L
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

xldo vref ldo_en vreg vdd vss lovat_ldo
xdco vreg en band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd vss lovat_dco

* next stages: the spine buffer's and the prescaler's inputs
xload vss vdd clk_dco buffer_1 INVx2_ASAP7_75t_L
cbuffer_1 buffer_1 vss {4f*cfac}
cprescaler clk_dco vss {3f*cfac}

.options klu
.tran 1p 4n 0 5p

.control
* transient power-up: where gmin and source stepping fail, the supplies ramp over 2 ns with the ring held by en (doc/notes/op-fallback.md)
optran 1 1 1 20p 20n 2n

* bench settings
let search = 1
let band = 0
let vtap = 0
let static = 12n
let cycles = 40
let tmax = 4.5p

let vddv = @vsup[dc]
let half = vddv/2
set half = "$&half"
alterparam band=$&band
alterparam static=$&static
alterparam cycles=$&cycles

* tap level for 4.0 GHz at word 64, by secant steps from the ends of the taps
if search = 1
  let va = 0.54*vddv
  let vb = 0.82*vddv
  alterparam word_a=64
  alterparam word_b=64
  alterparam cycles=0
  foreach step 0 1 2 3 4
    setplot const
    if $step = 0
      let vnew = va
    end
    if $step = 1
      let vnew = vb
    end
    if $step > 1
      let vnew = va + (4 - fa)*(vb - va)/(fb - fa)
    end
    alterparam vtap=$&vnew
    reset
    tran 1p 4n 0 $&tmax
    meas tran tfirst when v(clk_dco)=$half rise=1 td=2n
    meas tran tsecond when v(clk_dco)=$half rise=2 td=2n
    let last = 1 + floor((3.95n - tfirst)/(tsecond - tfirst))
    meas tran tlast when v(clk_dco)=$half rise=$&last td=2n
    let fghz = (last - 1)/(tlast - tfirst)/1e9
    set here = $curplot
    setplot const
    if $step = 0
      let fa = {$here}.fghz
    end
    if $step = 1
      let fb = {$here}.fghz
    end
    if $step > 1
      let va = vb
      let fa = fb
      let vb = vnew
      let fb = {$here}.fghz
    end
    setplot $here
  end
  setplot const
  let vtap = vb
  echo f_search_ghz = $&fb
  alterparam cycles=$&cycles
end
echo vtap_v = $&vtap
alterparam vtap=$&vtap

* each pair: static a, static b, then the toggling; clk_dco is written for the reading
let tstop = 4n + 2*static + 5n + 4n*cycles + 0.3n
foreach pair 47 63
  let word_a = $pair
  let word_b = $pair + 1
  alterparam word_a=$&word_a
  alterparam word_b=$&word_b
  reset
  tran 1p $&tstop 0 $&tmax
  wrdata carry_{$pair}.txt v(clk_dco)
end
echo lovat_run_complete
.endc
.end
