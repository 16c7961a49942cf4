lovat divider bench
.include header.spice
.include cells.spice
.options method=trap abstol=1e-10

* Every run: N = 12 to 16 for 9 ns each, then a restart launched from the ref edge at 45 ns.
* The first run is at 4 GHz; the next ones raise the clock until a count goes wrong.

vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vgnd vss 0 0

* clk_dco through a kit inverter chain
vclk clk_src 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
xclk1 vss vdd clk_src clk_mid INVx2_ASAP7_75t_L
xclk2 vss vdd clk_mid clk_dco INVx3_ASAP7_75t_L

* 250 MHz reference
vref ref_src 0 pulse(0 {vdd} 1.03n 20p 20p 1.98n 4n)
xref vss vdd ref_src ref HB1xp67_ASAP7_75t_L

* swallow lines, S = 0 to 4 in 9 ns steps
vs0 s0_src 0 pwl(0 0 9n 0 9.02n {vdd} 18n {vdd} 18.02n 0 27n 0 27.02n {vdd} 36n {vdd} 36.02n 0)
vs1 s1_src 0 pwl(0 0 18n 0 18.02n {vdd} 36n {vdd} 36.02n 0)
vs2 s2_src 0 pwl(0 0 36n 0 36.02n {vdd})
xs0 vss vdd s0_src s0 HB1xp67_ASAP7_75t_L
xs1 vss vdd s1_src s1 HB1xp67_ASAP7_75t_L
xs2 vss vdd s2_src s2 HB1xp67_ASAP7_75t_L

* restart as a ref-domain flop would launch it, 40 ps after the ref edge, held for two cycles
vrs restart_src 0 pwl(0 0 45.07n 0 45.09n {vdd} 53.07n {vdd} 53.09n 0)
xrs vss vdd restart_src restart HB1xp67_ASAP7_75t_L

xdiv clk_dco ref restart s0 s1 s2 div_clk vdd_div vss lovat_div

* next stages: TDC clock buffer input and the FD counter flop
xtdc vss vdd div_clk tdc_in INVx2_ASAP7_75t_L
xfd vss vdd div_clk fd_q fd_q DFFHQNx1_ASAP7_75t_L

.control
set noaskquit
let window = 9n
let restart_ref = 45.03n
let fastest = 0
let restarts_good = 0
let offset_low = 1e9
let offset_high = -1e9
let failed = 0
let pass = 0
* clock periods: 4.0 GHz, then 4.8 and 6.0 GHz
let periods = vector(3)
let periods[0] = 250p
let periods[1] = 208.333p
let periods[2] = 166.667p

while pass < 3
  if failed = 0
    let period = periods[pass]
    let width = period/2 - 15p
    if pass > 0
      alter @vclk[pulse] = [ 0 $&supply 0 15p 15p $&width $&period ]
    end
*   start from zero: the dynamic TSPC nodes leave no DC operating point
    tran 1p 54n uic
    if pass = 0
      let supply = v(vdd)[0]
      let half = supply/2
    end

*   div_clk rising and falling edges
    let level = v(div_clk)
    let moment = time
    let points = length(moment)
    let rises = vector(64)
    let falls = vector(64)
    let nrise = 0
    let nfall = 0
    let k = 1
    while k < points
      if level[k] >= half
        if level[k-1] < half
          if nrise < 64
            let rises[nrise] = moment[k-1] + (half-level[k-1])*(moment[k]-moment[k-1])/(level[k]-level[k-1])
          end
          let nrise = nrise + 1
        end
      end
      if level[k] < half
        if level[k-1] >= half
          if nfall < 64
            let falls[nfall] = moment[k-1] + (half-level[k-1])*(moment[k]-moment[k-1])/(level[k]-level[k-1])
          end
          let nfall = nfall + 1
        end
      end
      let k = k + 1
    end

*   count of the last whole period in each window
    let count = vector(5)
    let duty = vector(5)
    let s = 0
    while s < 5
      let start = s*window + 0.5n
      let stop = (s+1)*window
      let last = -1
      let j = 1
      while j < nrise
        if rises[j-1] > start
          if rises[j] < stop
            let last = j
          end
        end
        let j = j + 1
      end
      if last < 1
        let count[s] = 0
      else
        let count[s] = (rises[last]-rises[last-1])/period
        let high = 0
        let j = 0
        while j < nfall
          if falls[j] > rises[last-1]
            if high = 0
              let high = falls[j] - rises[last-1]
            end
          end
          let j = j + 1
        end
        let duty[s] = 100*high/(rises[last]-rises[last-1])
      end
      if abs(count[s] - 12 - s) > 0.05
        let failed = 1
      end
      let s = s + 1
    end

    let count_bad = failed

*   restart: firing ref edge and load pulse
    let restart_bad = 0
    let reference = v(ref)
    let tref = 0
    let k = 1
    while k < points
      if moment[k] > restart_ref - 0.5n
        if tref = 0
          if reference[k] >= half
            if reference[k-1] < half
              let tref = moment[k-1] + (half-reference[k-1])*(moment[k]-moment[k-1])/(reference[k]-reference[k-1])
            end
          end
        end
      end
      let k = k + 1
    end
    let load = v(xdiv.load_n)
    let tload = 0
    let k = 1
    while k < points
      if moment[k] > tref
        if tload = 0
          if load[k] < half
            if load[k-1] >= half
              let tload = moment[k-1] + (half-load[k-1])*(moment[k]-moment[k-1])/(load[k]-load[k-1])
            end
          end
        end
      end
      let k = k + 1
    end
*   restart: the load forces div_clk high, so the first counted edge comes later
    let first = -1
    let early = 0
    let j = 0
    while j < nrise
      if rises[j] > tload
        if rises[j] < tload + 150p
          let early = 1
        else
          if first < 0
            let first = j
          end
        end
      end
      let j = j + 1
    end
    if first < 0
      let restart_bad = 1
    else
      if first + 1 >= nrise
        let restart_bad = 1
      else
        let offset = rises[first] - tref - 16*period
        let after = (rises[first+1]-rises[first])/period
        if abs(after - 16) > 0.05
          let restart_bad = 1
        end
      end
    end
    if tload = 0
      let restart_bad = 1
    end
    if restart_bad = 1
      let tl = 1e9*tload
      let tr = 1e9*tref
      echo "restart check failed: ref edge at $&tr ns, load at $&tl ns"
      let j = 0
      while j < nrise
        let edge = 1e9*rises[j]
        if edge > 40
          echo "  div_clk rise at $&edge ns"
        end
        let j = j + 1
      end
    end

    if pass = 0
      meas tran idiv avg i(vdiv) from=40n to=44n
      let current_ua = -1e6*idiv
      let power_uw = current_ua*supply
      let s = 0
      while s < 5
        let n = 12 + s
        let value = count[s]
        let high = duty[s]
        if value > 0
          echo "count_$&n = $&value"
          echo "duty_pct_$&n = $&high"
        end
        let s = s + 1
      end
      echo "supply_current_4ghz_ua = $&current_ua"
      echo "power_4ghz_uw = $&power_uw"
      echo "count_errors_4ghz = $&count_bad"
      echo "restart_errors_4ghz = $&restart_bad"
    end
    if failed = 0
      let fastest = 1e-9/period
    end
    if restart_bad = 0
      let load_ps = 1e12*(tload - tref)
      let offset_ps = 1e12*offset
      let restarts_good = restarts_good + 1
      if pass = 0
        echo "restart_load_ps = $&load_ps"
        echo "restart_offset_ps = $&offset_ps"
        echo "restart_after_count = $&after"
        echo "restart_early_edge = $&early"
      end
      if offset_ps < offset_low
        let offset_low = offset_ps
      end
      if offset_ps > offset_high
        let offset_high = offset_ps
      end
    end
    if failed = 1
      let ghz = 1e-9/period
      echo "first_failing_ghz = $&ghz"
    end
  end
  let pass = pass + 1
end
echo "fmax_ghz = $&fastest"
if restarts_good > 0
  echo "restart_offset_min_ps = $&offset_low"
  echo "restart_offset_max_ps = $&offset_high"
end
echo lovat_run_complete
.endc
.end
