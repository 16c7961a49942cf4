lovat closed loop on transistors: reference cycles started in lock, every analog block on transistors
.include header.spice
.include cells.spice
.include loop.params
.include logic.spice

* Every analog block runs from vdd_analog, so its current is the loop's analog power. The bench's
* sources, the kit buffers on the control lines and the logic's loads run from vdd.
* The deck powers up from 0 V with the ring held and the logic in reset, in place of a dc operating point.
* Gmin and source stepping fail on this deck, and each time the logic's bridges saw the TDC's flops settle
* another way, XSPICE ran the whole operating point again.
* vref and the DCO's fine gates start at their working levels (start.spice) and the supplies come up in
* p_ramp. From 0 V the filter, through the closed bypass, and the fine gates' RC held the ring's frequency
* back for some 10 ns, and a slow ramp drags vref down with its tap.
vsup vdd 0 pwl(0 0 {p_ramp} {vdd})
vanalog vdd_analog 0 pwl(0 0 {p_ramp} {vdd})
vgnd vss 0 0
.include start.spice

* reference and logic reset
* The reference runs at its nominal phase from p_ref_first, so that the probe below finds one of its edges
* at the TDC's pins, and the control lines then move it against the divided clock. The logic is held in
* reset until the probe.
vref_src ref_src 0 pulse(0 {vdd} {p_ref_first} 20p 20p {0.5/p_fref-20p} {1/p_fref})
xref_drv vss vdd ref_src ref BUFx2_ASAP7_75t_L
vrst rst_src 0 pulse(0 {vdd} {p_tstop} 20p 20p {p_tstop} {2*p_tstop})
xrst_drv vss vdd rst_src rst_n BUFx2_ASAP7_75t_L

* oscillator enable
* The ring is held stopped through the power-up and released at p_enable.
ven en_src 0 pwl(0 0 {p_enable} 0 {p_enable+20p} {vdd})
xen_drv vss vdd en_src en BUFx2_ASAP7_75t_L

* analog blocks
xladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19
+ sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37
+ sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55
+ sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 sel65 sel66 sel67 sel68 sel69 sel70 sel71 sel72 sel73
+ sel74 sel75 sel76 sel77 sel78 sel79 sel80 sel81 sel82 sel83 sel84 sel85 sel86 sel87 sel88 sel89 sel90 sel91
+ sel92 sel93 sel94 sel95 sel96 sel97 sel98 sel99 sel100 sel101 sel102 sel103 sel104 sel105 sel106 sel107 sel108
+ sel109 sel110 sel111 sel112 sel113 sel114 sel115 sel116 sel117 sel118 sel119 sel120 sel121 sel122 sel123
+ sel124 sel125 sel126 sel127
+ bypass vref vdd_analog vss lovat_ladder
xldo vref ldo_en vreg vdd_analog vss lovat_ldo
xdco vreg en band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd_analog vss lovat_dco
xdiv clk_dco ref restart s0 s1 s2 div_clk vdd_analog vss lovat_div
xtdc ref div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 vdd_analog vss lovat_tdc
xbuf clk_dco clk_out vdd_analog vss lovat_buf
cspine clk_out vss {100f*cfac}
.include loop_loads.spice

.options klu gminsteps=0
* v(restart) is read by the control section's stop condition, which sees saved vectors only
.save v(ref) v(div_clk) v(clk_dco) v(restart) v(vreg) v(vref) v(bypass) v(fine_t0) v(fine_t1) v(fine_t2) v(fine_t3) v(fine_t4) v(fine_t5) v(fine_t6)
+ v(fine_b0) v(fine_b1) v(fine_b2) v(fine_b3) i(vanalog)
.tran {p_tstep} {p_tstop} 0 {p_tstep} uic

.control
* c_probe, c_tref, c_vdd, c_vmid, c_rise, c_high, c_start_error, c_cycles, c_ref_first, c_margin, c_tail,
* c_span, c_ndiv, c_landing and c_restart_cycles, written by the bench
.include loop_control.spice

* 1. Power-up: the ring is released at p_enable and settles with the logic in reset.
stop when time > $&c_probe
run
delete all

* 2. The divided clock's phase from its last rising edge, its period as N of the ring's periods over the
* last c_span, and the reference path's delay from the last reference edge at the TDC's pins against its
* source's mid-rail crossing.
meas tran div_b when v(div_clk)=$&c_vmid rise=last
meas tran ring_b when v(clk_dco)=$&c_vmid rise=last
let cut = ring_b - c_span
meas tran ring_a when v(clk_dco)=$&c_vmid rise=last to=$&cut
let ring_cycles = floor((ring_b - ring_a) * c_ndiv / c_tref + 0.5)
let period = c_ndiv * (ring_b - ring_a) / ring_cycles
meas tran ref_c when v(ref)=$&c_vmid rise=last
let source = c_ref_first + c_rise / 2
let source = source + c_tref * floor((ref_c - source) / c_tref)
let delay = ref_c - source

* 3. The first judged reference edge comes c_start_error ahead of the first divided edge after the probe and
* a margin. No reference edge comes between, so the logic is released at once.
let judged = div_b + period - c_start_error
while judged < c_probe + c_margin
  let judged = judged + period
end
let td = judged - delay - c_rise / 2
alter @vref_src[pulse] = [ 0 $&c_vdd $&td $&c_rise $&c_rise $&c_high $&c_tref ]
let release = c_probe + c_margin / 2 - c_rise / 2
alter @vrst[pulse] = [ 0 $&c_vdd $&release $&c_rise $&c_rise 1 2 ]
let finish = judged + c_cycles * c_tref + c_tail
let restarted = 0
stop when v(restart) > $&c_vmid
stop when time > $&finish
resume
delete all

* 3a. A logic whose track start restarts the divider before its PI closes moves the divided clock by up to a
* DCO period. The restart rises at the launching reference edge E0, and the restarted divider's first counted
* edge lands near E1, so the run waits for it and moves the reference once more. The PI closes at E0 plus
* c_restart_cycles and acts first on the TDC sample of the edge before, so that edge, c_restart_cycles - 2
* periods after the landing, is the first judged one. The reference keeps running: its train is moved so
* that its next edge comes one period before the judged one, and the logic misses no cycle.
let now = time[length(time) - 1]
if now < finish
  let restarted = 1
  meas tran launch when v(ref)=$&c_vmid rise=last
  let landed = launch + c_tref + c_landing
  stop when time > $&landed
  resume
  delete all
  meas tran div_r when v(div_clk)=$&c_vmid rise=last
  if div_r < launch + c_tref / 2
    echo error: the restarted divider gave no edge by $&landed
  end
  let judged = div_r + (c_restart_cycles - 2) * period - c_start_error
  let td = judged - c_tref - delay - c_rise / 2
  alter @vref_src[pulse] = [ 0 $&c_vdd $&td $&c_rise $&c_rise $&c_high $&c_tref ]
  let finish = judged + c_cycles * c_tref + c_tail
  stop when time > $&finish
  resume
  delete all
end

* 4. The loop's analog power over its last reference period, and the records.
let power_from = finish - c_tref
meas tran ianalog avg i(vanalog) from=$&power_from to=$&finish
echo lovat_period = $&period
echo lovat_divided_edge = $&div_b
echo lovat_delay = $&delay
echo lovat_judged = $&judged
echo lovat_finish = $&finish
echo lovat_restarted = $&restarted
rusage all
wrdata edges.txt v(ref) v(div_clk) v(clk_dco)
wrdata supply.txt v(vreg) v(vref) v(bypass)
wrdata fine.txt v(fine_t0) v(fine_t1) v(fine_t2) v(fine_t3) v(fine_t4) v(fine_t5) v(fine_t6) v(fine_b0) v(fine_b1) v(fine_b2) v(fine_b3)
echo lovat_run_complete
* ends here, or batch mode runs the deck's analyses a second time
quit
.endc
.end
