lovat divider bench
.include header.spice
.include cells.spice
.options method=trap abstol=1e-10 rshunt=1e10

* At -40 C ngspice finds no operating point for the divider without help (gmin and source
* stepping end in NaN). 10 GOhm from every node to ground (74 pA at full swing) lets it
* through and moves no level measurably.

* Operating points with clk_dco low and restart at each rail, the count and duty of N = 12 to 16
* at 4 GHz, then restarts at eight clk_dco phases against ref for N = 12 (3 GHz) and
* N = 16 (4 GHz). Every transient starts from its operating point with the clock low.

.param period=250p phase=0 clock_rest=0 restart_rest=0 restart_at=1u
.param swallow0=0 swallow1=0 swallow2=0
vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vgnd vss 0 0

* clk_dco through a kit inverter pair
vclk clk_src 0 pulse({clock_rest*vdd} {vdd-clock_rest*vdd} {period+phase} {period/10} {period/10} {0.4*period} {period})
xclk1 vss vdd clk_src clk_mid INVx2_ASAP7_75t_L
xclk2 vss vdd clk_mid clk_dco INVx3_ASAP7_75t_L

* 250 MHz reference, first rising edge at 1 ns
vref ref_src 0 pulse(0 {vdd} 0.99n 20p 20p 1.98n 4n)
xref vss vdd ref_src ref HB1xp67_ASAP7_75t_L

* restart as a ref-domain flop launches it, about 40 ps after the ref edge at the pins
vrs restart_src 0 pwl(0 {restart_rest*vdd} {restart_at} {restart_rest*vdd} {restart_at+20p} {vdd})
xrs vss vdd restart_src restart HB1xp67_ASAP7_75t_L

vs0 s0_src 0 {swallow0*vdd}
vs1 s1_src 0 {swallow1*vdd}
vs2 s2_src 0 {swallow2*vdd}
xs0 vss vdd s0_src s0 HB1xp67_ASAP7_75t_L
xs1 vss vdd s1_src s1 HB1xp67_ASAP7_75t_L
xs2 vss vdd s2_src s2 HB1xp67_ASAP7_75t_L

xdiv clk_dco ref restart s0 s1 s2 div_clk vdd_div vss lovat_div

* next stages: the TDC's div_clk inverter (4 fins each side, into its 16-fin buffer) and the FD flop
Ntdcn tdc_mid div_clk vss vss nmos_lvt l=20n nfin=4 $ the TDC's div_clk input
Ntdcp tdc_mid div_clk vdd vdd pmos_lvt l=20n nfin=4 $ the TDC's div_clk input
Ntdcbn tdc_buf tdc_mid vss vss nmos_lvt l=20n nfin=4 nf=4 $ the TDC's clock buffer
Ntdcbp tdc_buf tdc_mid vdd vdd pmos_lvt l=20n nfin=4 nf=4 $ the TDC's clock buffer
Cw_tdc_mid tdc_mid vss {cw*cfac}
Cw_tdc_buf tdc_buf vss {cw*cfac}
xfd vss vdd div_clk fd_q fd_q DFFHQNx1_ASAP7_75t_L

.control
set noaskquit
* every vector that outlives a run is made here, in the constant plot
let supply = 0
let half = 0
let value = 0
let n = 0
let period = 0
let tstop = 0
let tmax = 0
let rises = 0
let first = 0
let second = 0
let k = 0
let good = 0
let count_errors = 0
let duty = 0
let current_ua = 0
let shift = 0
let step = 0
let tref = 0
let tload = 0
let landing = 0
let after = 0
let early = 0
let restart_errors = 0
let ref_low_dip = 0
let early_edges = 0
let load_low = 1e9
let load_high = -1e9
let landing_low = 1e9
let landing_high = -1e9
let counts = vector(3)
let count_a = 0
let count_b = 0
let count_c = 0
let rising = 0
let moment = 0

* operating points with clk_dco low, where the DCO holds it while stopped
op
let supply = v(vdd)
let half = supply/2
let value = v(div_clk)
echo "op_div_clk_restart_low_v = $&value"
alterparam restart_rest = 1
reset
op
let value = v(div_clk)
echo "op_div_clk_restart_high_v = $&value"
alterparam restart_rest = 0

* count and duty at 4 GHz: the last three whole periods of five
foreach code 0 1 2 3 4
  let n = 12 + $code
  let period = 250p
  alterparam swallow0 = 0
  alterparam swallow1 = 0
  alterparam swallow2 = 0
  if $code = 1
    alterparam swallow0 = 1
  end
  if $code = 2
    alterparam swallow1 = 1
  end
  if $code = 3
    alterparam swallow0 = 1
    alterparam swallow1 = 1
  end
  if $code = 4
    alterparam swallow2 = 1
  end
  reset
  let tstop = 5.5*n*period + 2*period
  tran 1p $&tstop 0 2p

  let points = length(v(div_clk))
  let above = v(div_clk) gt half
  let rises = mean((above[1,points-1] - above[0,points-2]) gt 0.5)*(points-1)
  let good = 1
  if rises < 5
    let good = 0
  else
    let k = 0
    while k < 3
      let first = rises - 3 + k
      let second = first + 1
      meas tran edge_a when v(div_clk)=$&half rise=$&first
      meas tran edge_b when v(div_clk)=$&half rise=$&second
      let counts[k] = (edge_b - edge_a)/period
      if abs(counts[k] - n) > 0.05
        let good = 0
      end
      let k = k + 1
    end
    meas tran edge_fall when v(div_clk)=$&half fall=last
    let duty = 100*(edge_fall - edge_a)/(edge_b - edge_a)
    if edge_fall > edge_b
      let duty = 100*(edge_fall - edge_b)/(edge_b - edge_a)
    end
    let count_c = counts[2]
    echo "count_$&n = $&count_c"
    echo "duty_pct_$&n = $&duty"
  end
  if good = 0
    let count_errors = count_errors + 1
    let count_a = counts[0]
    let count_b = counts[1]
    let count_c = counts[2]
    echo "count check failed at N = $&n: $&rises rising edges, last periods $&count_a $&count_b $&count_c"
  end
  if n = 16
    meas tran idiv avg i(vdiv) from=$&edge_a to=$&edge_b
    let current_ua = -1e6*idiv
    echo "supply_current_4ghz_n16_ua = $&current_ua"

*   div_clk and cnt2 between their edges: TSPC outputs that hold high may dip at each clock
    meas tran edge_down when v(div_clk)=$&half fall=1 td=$&edge_a
    let first = edge_a + 30p
    let second = edge_down - 30p
    meas tran div_clk_low_point min v(div_clk) from=$&first to=$&second
    let first = edge_a - 150p
    meas tran cnt2_up when v(xdiv.cnt2)=$&half rise=1 td=$&first
    meas tran cnt2_down when v(xdiv.cnt2)=$&half fall=1 td=$&cnt2_up
    let first = cnt2_up + 30p
    let second = cnt2_down - 30p
    meas tran cnt2_low_point min v(xdiv.cnt2) from=$&first to=$&second
    let first = edge_down + 30p
    let second = edge_b - 30p
    meas tran div_clk_high_point max v(div_clk) from=$&first to=$&second
    let value = 1e3*(supply - div_clk_low_point)
    echo "div_clk_high_dip_mv = $&value"
    let value = 1e3*div_clk_high_point
    echo "div_clk_low_bump_mv = $&value"
    let value = 1e3*(supply - cnt2_low_point)
    echo "cnt2_high_dip_mv = $&value"
  end
end
echo "count_errors_4ghz = $&count_errors"

* restarts: restart rises about 40 ps after the ref edge at 1 ns and stays high, with clk_dco
* in lock (N times 250 MHz) at eight phases against ref
alterparam restart_at = 1.03n
foreach code 0 4
  let n = 12 + $code
  let period = 4n/n
  alterparam swallow0 = 0
  alterparam swallow1 = 0
  alterparam swallow2 = 0
  if $code = 4
    alterparam swallow2 = 1
  end
  alterparam period = $&period
  foreach eighth 0 1 2 3 4 5 6 7
    let shift = $eighth*period/8
    alterparam phase = $&shift
    reset
    tran 1p 9.6n 0 2p

    meas tran tref when v(ref)=$&half rise=1
    meas tran trestart when v(restart)=$&half rise=1

*   the retimed ref while ref is low, where it holds high for up to 16 clocks
    meas tran ref_low_point min v(xdiv.ref_low) from=3.5n to=4.9n
    let value = 1e3*(supply - ref_low_point)
    if value > ref_low_dip
      let ref_low_dip = value
    end
    let good = 1
    if vecmax(v(xdiv.load)) < half
      let good = 0
      let tload = 0
    else
      meas tran tload when v(xdiv.load)=$&half rise=1
    end

*   rising edges of div_clk up to 2 ns after the ref edge are early, the next ones are counted
    let points = length(v(div_clk))
    let above = v(div_clk) gt half
    let rising = (above[1,points-1] - above[0,points-2]) gt 0.5
    let moment = time[1,points-1]
    let early = mean(rising*(moment gt tref)*(moment lt tref + 2n))*(points-1)
    let rises = mean(rising*(moment gt tref + 2n))*(points-1)
    if rises < 2
      let good = 0
    else
      let first = tref + 2n
      meas tran land_a when v(div_clk)=$&half rise=1 td=$&first
      meas tran land_b when v(div_clk)=$&half rise=2 td=$&first
      let landing = 1e12*(land_a - tref - 4n)
      let after = (land_b - land_a)/period
      if abs(after - n) > 0.05
        let good = 0
      end
    end
    let step = 1e12*(tload - tref)
    let shift = 1e12*(trestart - tref)
    if good = 1
      echo "restart N $&n phase $eighth/8: restart $&shift ps and load $&step ps after ref, $&early early edge, first edge at $&landing ps, then $&after cycles"
      let early_edges = early_edges + early
      if landing < landing_low
        let landing_low = landing
      end
      if landing > landing_high
        let landing_high = landing
      end
      if step < load_low
        let load_low = step
      end
      if step > load_high
        let load_high = step
      end
    else
      let restart_errors = restart_errors + 1
      echo "restart check failed at N $&n phase $eighth/8: $&rises counted edges, load $&step ps after ref"
    end
  end
  echo "restart_landing_min_ps_$&n = $&landing_low"
  echo "restart_landing_max_ps_$&n = $&landing_high"
  let landing_low = 1e9
  let landing_high = -1e9
end
echo "restart_load_min_ps = $&load_low"
echo "restart_load_max_ps = $&load_high"
echo "restart_early_edges = $&early_edges"
echo "restart_errors = $&restart_errors"
echo "ref_low_high_dip_mv = $&ref_low_dip"
echo lovat_run_complete
.endc
.end
