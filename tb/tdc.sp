lovat TDC bench
.include header.spice
.include cells.spice
.options method=trap klu

* Every run powers up from 0 V and sees one rising edge of each clock, which is the steady
* state at 250 MHz because the line settles within a quarter of the period. The supply ramp
* with uic stands in for an operating point, which the 40 latches keep ngspice from finding
* at ff.
.param offset=0
vsup vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0
vref refsource 0 pulse(0 {vdd} 330p 20p 20p 1980p 4n)
vdiv divsource 0 pulse(0 {vdd} {330p+offset} 20p 20p 1980p 4n)
xrefdriver vss vdd refsource ref BUFx2_ASAP7_75t_L
xdivdriver vss vdd divsource div_clk BUFx2_ASAP7_75t_L

xtdc ref div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 vdd vss lovat_tdc

* logic input gates
xload0 vss vdd q0 qload0 INVx1_ASAP7_75t_L
xload1 vss vdd q1 qload1 INVx1_ASAP7_75t_L
xload2 vss vdd q2 qload2 INVx1_ASAP7_75t_L
xload3 vss vdd q3 qload3 INVx1_ASAP7_75t_L
xload4 vss vdd q4 qload4 INVx1_ASAP7_75t_L
xload5 vss vdd q5 qload5 INVx1_ASAP7_75t_L
xload6 vss vdd q6 qload6 INVx1_ASAP7_75t_L
xload7 vss vdd q7 qload7 INVx1_ASAP7_75t_L
xload8 vss vdd q8 qload8 INVx1_ASAP7_75t_L
xload9 vss vdd q9 qload9 INVx1_ASAP7_75t_L
xload10 vss vdd q10 qload10 INVx1_ASAP7_75t_L
xload11 vss vdd q11 qload11 INVx1_ASAP7_75t_L
xload12 vss vdd q12 qload12 INVx1_ASAP7_75t_L
xload13 vss vdd q13 qload13 INVx1_ASAP7_75t_L
xload14 vss vdd q14 qload14 INVx1_ASAP7_75t_L
xload15 vss vdd q15 qload15 INVx1_ASAP7_75t_L
xload16 vss vdd q16 qload16 INVx1_ASAP7_75t_L
xload17 vss vdd q17 qload17 INVx1_ASAP7_75t_L
xload18 vss vdd q18 qload18 INVx1_ASAP7_75t_L
xload19 vss vdd q19 qload19 INVx1_ASAP7_75t_L
xload20 vss vdd q20 qload20 INVx1_ASAP7_75t_L
xload21 vss vdd q21 qload21 INVx1_ASAP7_75t_L
xload22 vss vdd q22 qload22 INVx1_ASAP7_75t_L
xload23 vss vdd q23 qload23 INVx1_ASAP7_75t_L
xload24 vss vdd q24 qload24 INVx1_ASAP7_75t_L
xload25 vss vdd q25 qload25 INVx1_ASAP7_75t_L
xload26 vss vdd q26 qload26 INVx1_ASAP7_75t_L
xload27 vss vdd q27 qload27 INVx1_ASAP7_75t_L
xload28 vss vdd q28 qload28 INVx1_ASAP7_75t_L
xload29 vss vdd q29 qload29 INVx1_ASAP7_75t_L
xload30 vss vdd q30 qload30 INVx1_ASAP7_75t_L
xload31 vss vdd q31 qload31 INVx1_ASAP7_75t_L
xload32 vss vdd q32 qload32 INVx1_ASAP7_75t_L
xload33 vss vdd q33 qload33 INVx1_ASAP7_75t_L
xload34 vss vdd q34 qload34 INVx1_ASAP7_75t_L
xload35 vss vdd q35 qload35 INVx1_ASAP7_75t_L
xload36 vss vdd q36 qload36 INVx1_ASAP7_75t_L
xload37 vss vdd q37 qload37 INVx1_ASAP7_75t_L
xload38 vss vdd q38 qload38 INVx1_ASAP7_75t_L
xload39 vss vdd q39 qload39 INVx1_ASAP7_75t_L

.tran 1p 660p 0 1p uic

.control
let offsets = vector(6)*0
let counts = vector(6)*0
* figures are made here, before the first run, so that they outlive its plot
let step_ps = 0
let range_late_ps = 0
let range_early_ps = 0
let ref_step_ps = 0
let buffer_mismatch_ps = 0
let clock_skew_ps = 0
let bubbles = 0
let reversals = 0
let previous = 41
let sample = 0
foreach planned -160p -40p -12p 8p 30p 160p
  alterparam offset = $planned
  reset
  run
  let half = v(vdd)[length(time) - 1]/2
  meas tran tref when v(ref)=$&half rise=1 td=150p
  meas tran tdiv when v(div_clk)=$&half rise=1 td=150p

  * line and buffer timing, from the run with div_clk earliest
  * The whole line switches before the sample in this run, which is the step the flops decide
  * on (a flop loads its D pin less once it has sampled). The last edge of each node is taken,
  * so the power-up swing of the line is never measured.
  if sample eq 0
    meas tran tdivbuf when v(xtdc.divbuf_even)=$&half rise=last
    meas tran tline19 when v(xtdc.line19)=$&half rise=last
    meas tran tline39 when v(xtdc.line39)=$&half rise=last
    meas tran trefdelay when v(xtdc.refdelay20)=$&half rise=last
    meas tran tsample when v(xtdc.sample_even)=$&half rise=last
    meas tran tsampleodd when v(xtdc.sample_odd)=$&half rise=last
    let step_ps[0] = (tline39 - tdivbuf)/40*1e12
    let range_late_ps[0] = (tline19 - tdivbuf)*1e12
    let range_early_ps[0] = (tline39 - tline19)*1e12
    let ref_step_ps[0] = (trefdelay - tref)/20*1e12
    let buffer_mismatch_ps[0] = ((tsample - trefdelay) - (tdivbuf - tdiv))*1e12
    let clock_skew_ps[0] = (tsample - tsampleodd)*1e12
  end

  * decode: passed_k = q_k xor (k odd)
  let last = length(time) - 1
  let count = 0
  let before = 1
  set pattern = ""
  let k = 0
  foreach bit q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
    let odd = k - 2*floor(k/2)
    let high = v($bit)[last] gt half
    let passed = high + odd - 2*high*odd
    let bubbles = bubbles + (passed gt before)
    let count = count + passed
    let before = passed
    set pattern = "$pattern$&passed"
    let k = k + 1
  end
  let reversals = reversals + (count gt previous)
  let previous = count
  let offsets[sample] = (tdiv - tref)*1e12
  let counts[sample] = count
  let shown = offsets[sample]
  echo sample $&sample offset_ps $&shown count $&count passed $pattern
  let sample = sample + 1
end

* zero and step from a straight line through the samples inside the range
let inside = (counts gt 0) and (counts lt 40)
let n = mean(inside)*length(inside)
let sx = mean(inside*offsets)*length(inside)
let sc = mean(inside*counts)*length(inside)
let sxx = mean(inside*offsets*offsets)*length(inside)
let sxc = mean(inside*offsets*counts)*length(inside)
let slope = (n*sxc - sx*sc)/(n*sxx - sx*sx)
let intercept = (sc - slope*sx)/n
let zero_ps = (20 - intercept)/slope
let code_step_ps = -1/slope
let range_ps = range_late_ps
if range_early_ps lt range_late_ps
  let range_ps = range_early_ps
end
let monotonic = reversals eq 0
let fitted = n

foreach figure step_ps code_step_ps zero_ps range_ps range_early_ps range_late_ps ref_step_ps buffer_mismatch_ps clock_skew_ps bubbles reversals monotonic fitted
  let shown = $figure
  echo $figure = $&shown
end
echo lovat_run_complete
quit
.endc
.end
