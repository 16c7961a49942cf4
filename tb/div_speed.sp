lovat divider speed bench
.include header.spice
.include cells.spice
.options method=trap abstol=1e-10 rshunt=1e10

* At -40 C ngspice finds no operating point for the divider without help (gmin and source
* stepping end in NaN). 10 GOhm from every node to ground (74 pA at full swing) lets it
* through and moves no level measurably.

* Each run holds N fixed, starts from the operating point and counts the last three whole
* div_clk periods of five. The clock rises 10% a step from 4 GHz until N = 12 or N = 16
* fails, and four halvings of the last step then place the limit. A limit above the last
* step (first_failing_ghz = 0) means no step failed. Note that N = 16 counts right again a
* little above the limit of the swallow path, once the swallow line is sampled a state late at
* both of its changes, so a run that reports no failing step can have stepped over the limit.

.param period=250p swallow0=0 swallow2=0
vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vgnd vss 0 0

* clk_dco through a kit inverter pair
vclk clk_src 0 pulse(0 {vdd} {period} {period/10} {period/10} {0.4*period} {period})
xclk1 vss vdd clk_src clk_mid INVx2_ASAP7_75t_L
xclk2 vss vdd clk_mid clk_dco INVx3_ASAP7_75t_L

* N = 12 or 16, ref and restart held low
vs0 s0_src 0 {swallow0*vdd}
vs2 s2_src 0 {swallow2*vdd}
vlow low_src 0 0
xs0 vss vdd s0_src s0 HB1xp67_ASAP7_75t_L
xs1 vss vdd low_src s1 HB1xp67_ASAP7_75t_L
xs2 vss vdd s2_src s2 HB1xp67_ASAP7_75t_L
xref vss vdd low_src ref HB1xp67_ASAP7_75t_L
xrs vss vdd low_src restart HB1xp67_ASAP7_75t_L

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
let last_pass = 0
let first_fail = 0
let frequency = 4e9
let rising = 0
let halvings = 0
let period = 0
let good = 0
let which = 0
let n = 0
let level = 0
let tstop = 0
let tmax = 0
let rises = 0
let k = 0
let first = 0
let second = 0
let ghz = 0
let counts = vector(3)
let count_a = 0
let count_b = 0
let count_c = 0
let divisors = vector(2)
let divisors[0] = 12
let divisors[1] = 16

op
let supply = v(vdd)
let half = supply/2

* sixteen 10% steps at most, then four halvings
while halvings < 4
  let period = 1/frequency
  let good = 1
  let which = 0
  while which < 2
    let n = divisors[which]
    let level = 0
    if n > 12
      let level = 1
    end
    alterparam period = $&period
    alterparam swallow2 = $&level
    reset
    let tstop = 5.5*n*period + 2*period
    let tmax = period/50
    if tmax > 2p
      let tmax = 2p
    end
    tran 1p $&tstop 0 $&tmax

*   rising edges of div_clk, counted before any of them is measured
    let points = length(v(div_clk))
    let above = v(div_clk) gt half
    let before = above[0,points-2]
    let after = above[1,points-1]
    let rises = mean((after - before) gt 0.5)*(points-1)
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
    end
    let ghz = 1e-9*frequency
    let count_a = counts[0]
    let count_b = counts[1]
    let count_c = counts[2]
    echo "trial $&ghz GHz N $&n rises $&rises counts $&count_a $&count_b $&count_c pass $&good"
    let which = which + 1
  end

  if good = 1
    let last_pass = frequency
  else
    let first_fail = frequency
  end
  if first_fail = 0
    let frequency = frequency*1.1
    let rising = rising + 1
    if rising >= 16
      let halvings = 4
    end
  else
    if last_pass = 0
      let halvings = 4
    else
      let frequency = (last_pass + first_fail)/2
      let halvings = halvings + 1
    end
  end
end

let fmax_ghz = 1e-9*last_pass
let first_failing_ghz = 1e-9*first_fail
echo "fmax_ghz = $&fmax_ghz"
echo "first_failing_ghz = $&first_failing_ghz"
echo lovat_run_complete
.endc
.end
