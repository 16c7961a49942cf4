lovat closed loop, settling run: behavioural oscillator and divider, TDC on transistors, logic in RTL
.include header.spice
.include cells.spice
.include loop.params
.include logic.spice

* powers up from 0 V: at ff and -40 C the TDC's trim devices leave no operating point
vsup vdd 0 pwl(0 0 0.5n {vdd})
vgnd vss 0 0

* reference
* A pulse source into a kit buffer, which is the reference buffer's source impedance. Its corners are
* breakpoints, so ngspice steps finely through every reference edge.
vref_src ref_src 0 pulse(0 {vdd} {p_ref_first} 20p 20p {0.5/p_fref-20p} {1/p_fref})
xref_drv vss vdd ref_src ref BUFx2_ASAP7_75t_L

* oscillator and divider, fitted to the regulator and DCO runs at this corner
* The fine word reaches the model through the kit buffers' outputs, as it reaches the DCO. The divided
* clock leaves an XSPICE oscillator through a bridge into the same kit buffer as the reference.
* A B-source oscillator whose phase node integrated the frequency left ngspice with no operating point.
.model clock_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)
bword fine_word 0 v={16*(u(v(fine_t0)-vdd/2)+u(v(fine_t1)-vdd/2)+u(v(fine_t2)-vdd/2)+u(v(fine_t3)-vdd/2)+u(v(fine_t4)-vdd/2)+u(v(fine_t5)-vdd/2)+u(v(fine_t6)-vdd/2))+u(v(fine_b0)-vdd/2)+2*u(v(fine_b1)-vdd/2)+4*u(v(fine_b2)-vdd/2)+8*u(v(fine_b3)-vdd/2)}
adiv_clock fine_word div_clock divided_clock
.model divided_clock d_osc(cntl_array=[0 127] freq_array=[{(p_f0-p_kfine*p_fpreset)/p_ndiv} {(p_f0+p_kfine*(127-p_fpreset))/p_ndiv}]
+ duty_cycle=0.5 init_phase={p_div_phase} rise_delay=1p fall_delay=1p)
adiv_bridge [div_clock] [div_src] clock_dac
xdiv_drv vss vdd div_src div_clk BUFx2_ASAP7_75t_L

xtdc ref div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 vdd vss lovat_tdc
.include loop_loads.spice

* reset released ahead of the first reference edge
vrst rst_src 0 pwl(0 0 {p_release} 0 {p_release+20p} {vdd})
xrst_drv vss vdd rst_src rst_n BUFx2_ASAP7_75t_L

* XSPICE cuts trtol to 1 for its A devices, which shrinks every step near an edge; keep the default.
* The TDC's flops stop the run at their first edge with a largest step of 3 ps or more.
.options klu gminsteps=0 xtrtol=7
.save v(ref) v(div_clk) v(fine_word)
.tran {p_tstep} {p_tstop} 0 {p_tstep} uic

.control
run
rusage all
wrdata edges.txt v(ref) v(div_clk) v(fine_word)
echo lovat_run_complete
.endc
.end
