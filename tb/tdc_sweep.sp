lovat TDC code-width sweep
.include header.spice
.include cells.spice
.options method=trap klu

* Same single-edge runs as tb/tdc.sp, at 2 ps spacing around the zero. The runs are 100 ps
* longer, so the line edge reaches the last tap at ss with div_clk 24 ps late.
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

.tran 1p 760p 0 1p uic

.control
set evenclock = xtdc.sample_even
set oddclock = xtdc.sample_odd
let runs = 25
let offsets = vector(runs)*0
let counts = vector(runs)*0
let delta = vector(40*runs)*0
let passes = vector(40*runs)*0
let skews = vector(runs)*0
let sample = 0
foreach planned -24p -22p -20p -18p -16p -14p -12p -10p -8p -6p -4p -2p 0p 2p 4p 6p 8p 10p 12p 14p 16p 18p 20p 22p 24p
  alterparam offset = $planned
  reset
  run
  let half = v(vdd)[length(time) - 1]/2
  let last = length(time) - 1
  meas tran tref when v(ref)=$&half rise=1 td=150p
  meas tran tdiv when v(div_clk)=$&half rise=1 td=150p
  meas tran teven when v($evenclock)=$&half rise=last
  meas tran todd when v($oddclock)=$&half rise=last
  let skews[sample] = (teven - todd)*1e12

  * line edge against the clock at every tap
  let count = 0
  foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let k = $tap
    let odd = k - 2*floor(k/2)
    if odd gt 0
      meas tran tline when v(xtdc.line$tap)=$&half rise=last
    else
      meas tran tline when v(xtdc.line$tap)=$&half fall=last
    end
    let high = v(q$tap)[last] gt half
    let passed = high + odd - 2*high*odd
    let index = sample*40 + k
    let delta[index] = (tline - teven*(1 - odd) - todd*odd)*1e12
    let passes[index] = passed
    let count = count + passed
  end
  let offsets[sample] = (tdiv - tref)*1e12
  let counts[sample] = count
  let shown = offsets[sample]
  echo sample $&sample offset_ps $&shown count $&count
  let sample = sample + 1
end
setplot const

* sampling threshold of each parity, bracketed by every tap of every run
* Every flop of a parity is taken to switch at the same line-edge time against its own clock.
* The taps cross that time at a different offset each, so the bracket closes to under 1 ps,
* well inside the 2 ps spacing, and each code width follows to the same accuracy.
let parity = vector(40*runs) - 2*floor(vector(40*runs)/2)
let even = 1 - parity
let theta = vector(2)*0
let spread = vector(2)*0
let below = vecmax(delta*passes*even - 1e6*(1 - passes*even))
let above = vecmin(delta*(1 - passes)*even + 1e6*(1 - (1 - passes)*even))
let theta[0] = (below + above)/2
let spread[0] = (above - below)/2
let below = vecmax(delta*passes*parity - 1e6*(1 - passes*parity))
let above = vecmin(delta*(1 - passes)*parity + 1e6*(1 - (1 - passes)*parity))
let theta[1] = (below + above)/2
let spread[1] = (above - below)/2

* threshold offset of every tap that changes inside the sweep, from the run nearest to it
let threshold = vector(40)*0
let changes = vector(40)*0
let k = 0
while k lt 40
  let odd = k - 2*floor(k/2)
  let target = theta[0]*(1 - odd) + theta[1]*odd
  let seen = 0
  let nearest = 1e6
  let r = 0
  while r lt runs
    let index = r*40 + k
    let seen = seen + passes[index]
    let gap = mag(delta[index] - target)
    if gap lt nearest
      let nearest = gap
      let threshold[k] = offsets[r] + target - delta[index]
    end
    let r = r + 1
  end
  let changes[k] = (seen gt 0) and (seen lt runs)
  let k = k + 1
end

* code widths between neighbouring thresholds
let widest = 0
let narrowest = 1e6
let widths = 0
let beloweven = vector(2)*0
let belowodd = vector(2)*0
let highest = -1e6
let lowest = 1e6
let k = 0
while k lt 40
  if changes[k] gt 0
    if threshold[k] gt highest
      let highest = threshold[k]
    end
    if threshold[k] lt lowest
      let lowest = threshold[k]
    end
    let gap = 1e6
    let j = 0
    while j lt 40
      if changes[j] gt 0
        let difference = threshold[k] - threshold[j]
        if (difference gt -1e-9) and (j ne k) and (difference lt gap)
          let gap = difference
        end
      end
      let j = j + 1
    end
    if gap lt 1e5
      let widths = widths + 1
      let shown = threshold[k]
      echo tap $&k threshold_ps $&shown gap_below_ps $&gap
      if k - 2*floor(k/2) eq 0
        let beloweven[0] = beloweven[0] + gap
        let beloweven[1] = beloweven[1] + 1
      else
        let belowodd[0] = belowodd[0] + gap
        let belowodd[1] = belowodd[1] + 1
      end
      if gap gt widest
        let widest = gap
      end
      if gap lt narrowest
        let narrowest = gap
      end
    end
  end
  let k = k + 1
end
let step_ps = (highest - lowest)/widths
let code_width_max_ps = widest
let code_width_min_ps = narrowest
let dnl_max = widest/step_ps - 1
let dnl_min = narrowest/step_ps - 1
let effective_step_ps = widest
* half the difference of the gaps below even and odd thresholds: above zero the even taps sample late
let even_shift_ps = (beloweven[0]/beloweven[1] - belowodd[0]/belowodd[1])/2
let codes_measured = widths
let theta_even_ps = theta[0]
let theta_odd_ps = theta[1]
let theta_even_bracket_ps = spread[0]
let theta_odd_bracket_ps = spread[1]
let parity_skew_steps = (theta[0] - theta[1])/step_ps
let clock_skew_ps = mean(skews)
let sampling_skew_steps = (theta[0] - theta[1] + clock_skew_ps)/step_ps

* codes seen directly in the counts
let distinct = 1
let r = 1
while r lt runs
  let distinct = distinct + (counts[r] ne counts[r - 1])
  let r = r + 1
end
let span_ps = vecmax(offsets) - vecmin(offsets)

* zero and code step from a straight line through the counts
let n = runs
let sx = mean(offsets)*n
let sc = mean(counts)*n
let sxx = mean(offsets*offsets)*n
let sxc = mean(offsets*counts)*n
let slope = (n*sxc - sx*sc)/(n*sxx - sx*sx)
let intercept = (sc - slope*sx)/n
let zero_ps = (20 - intercept)/slope
let code_step_ps = -1/slope
let codes_seen = distinct
let codes_expected = span_ps/step_ps + 1

foreach figure step_ps code_step_ps zero_ps effective_step_ps code_width_max_ps code_width_min_ps dnl_max dnl_min codes_measured codes_seen codes_expected span_ps theta_even_ps theta_odd_ps theta_even_bracket_ps theta_odd_bracket_ps parity_skew_steps clock_skew_ps sampling_skew_steps even_shift_ps
  let shown = $figure
  echo $figure = $&shown
end
echo lovat_run_complete
quit
.endc
.end
