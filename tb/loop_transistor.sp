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
vsup vdd 0 pwl(0 0 {p_ramp} {vdd})
vanalog vdd_analog 0 pwl(0 0 {p_ramp} {vdd})
vgnd vss 0 0

* reference and logic reset
* Both are held until the control lines below set them: the reference from the divided clock's phase once the
* ring has settled, and the logic's release half a period before the first judged reference edge.
vref_src ref_src 0 pulse(0 {vdd} {p_tstop} 20p 20p {0.5/p_fref-20p} {1/p_fref})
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
.save v(ref) v(div_clk) v(clk_dco) v(vreg) v(fine_t0) v(fine_t1) v(fine_t2) v(fine_t3) v(fine_t4) v(fine_t5) v(fine_t6)
+ v(fine_b0) v(fine_b1) v(fine_b2) v(fine_b3) i(vanalog)
.tran {p_tstep} {p_tstop} 0 {p_tstep} uic

.control
* c_probe, c_tref, c_vdd, c_vmid, c_rise, c_high, c_start_error and c_cycles, written by the bench
.include loop_control.spice

* 1. Power-up with no reference: the ring is released at p_enable and settles with the logic in reset.
stop when time > $&c_probe
run
delete all

* 2. The divided clock's phase and period from its last two rising edges.
meas tran div_b when v(div_clk)=$&c_vmid rise=last
let cut = div_b - c_tref / 2
meas tran div_a when v(div_clk)=$&c_vmid rise=last to=$&cut
let period = div_b - div_a

* 3. A first reference edge c_start_error ahead of a coming divided edge, with the logic still in reset.
let k = 1
if div_b + period - c_start_error < c_probe + 0.1n
  let k = 2
end
let first = div_b + k * period - c_start_error
let td = first - c_rise / 2
alter @vref_src[pulse] = [ 0 $&c_vdd $&td $&c_rise $&c_rise $&c_high $&c_tref ]
let check = first + c_start_error + 0.2n
stop when time > $&check
resume
delete all

* 4. That edge at the TDC's pins gives the reference path's delay. The reference moves by the difference, and by
* the divided clock's drift over one period, so the next edge, the first judged one, comes c_start_error ahead of
* its divided edge; the logic is released half a period before it.
meas tran ref_c when v(ref)=$&c_vmid rise=last
meas tran div_c when v(div_clk)=$&c_vmid rise=last
let shift = div_c + period - ref_c - c_tref - c_start_error
let td = td + shift
alter @vref_src[pulse] = [ 0 $&c_vdd $&td $&c_rise $&c_rise $&c_high $&c_tref ]
let release = ref_c + shift + c_tref / 2 - c_rise / 2
alter @vrst[pulse] = [ 0 $&c_vdd $&release $&c_rise $&c_rise 1 2 ]
let judged = ref_c + shift + c_tref
let finish = judged + c_cycles * c_tref + c_tref / 2 + 0.2n
stop when time > $&finish
resume
delete all

* 5. The loop's analog power over its last reference period, and the records.
let power_from = finish - c_tref
meas tran ianalog avg i(vanalog) from=$&power_from to=$&finish
echo lovat_period = $&period
echo lovat_first_error = $&c_start_error
echo lovat_shift = $&shift
echo lovat_judged = $&judged
echo lovat_finish = $&finish
rusage all
wrdata edges.txt v(ref) v(div_clk) v(clk_dco)
wrdata supply.txt v(vreg)
wrdata fine.txt v(fine_t0) v(fine_t1) v(fine_t2) v(fine_t3) v(fine_t4) v(fine_t5) v(fine_t6) v(fine_b0) v(fine_b1) v(fine_b2) v(fine_b3)
echo lovat_run_complete
* ends here, or batch mode runs the deck's analyses a second time
quit
.endc
.end
