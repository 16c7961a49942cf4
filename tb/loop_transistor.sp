lovat closed loop on transistors: ten reference cycles, started in lock from an operating point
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

* reference
* The bench sets the first edge so that the divided clock starts near its lock phase.
vref_src ref_src 0 pulse(0 {vdd} {p_ref_first} 20p 20p {0.5/p_fref-20p} {1/p_fref})
xref_drv vss vdd ref_src ref BUFx2_ASAP7_75t_L

* oscillator enable and logic reset
* The ring is held stopped through the power-up and released at p_enable.
ven en_src 0 pwl(0 0 {p_enable} 0 {p_enable+20p} {vdd})
xen_drv vss vdd en_src en BUFx2_ASAP7_75t_L
vrst rst_src 0 pwl(0 0 {p_release} 0 {p_release+20p} {vdd})
xrst_drv vss vdd rst_src rst_n BUFx2_ASAP7_75t_L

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

.meas tran ianalog avg i(vanalog) from={p_power_from} to={p_tstop}
.control
run
rusage all
wrdata edges.txt v(ref) v(div_clk) v(clk_dco)
wrdata supply.txt v(vreg)
wrdata fine.txt v(fine_t0) v(fine_t1) v(fine_t2) v(fine_t3) v(fine_t4) v(fine_t5) v(fine_t6) v(fine_b0) v(fine_b1) v(fine_b2) v(fine_b3)
echo lovat_run_complete
* ends here, or batch mode runs the deck's analyses a second time for its .meas lines
quit
.endc
.end
