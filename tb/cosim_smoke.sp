lovat logic co-simulation smoke test
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* reference and reset
* A sine into two inverters gives the clock its edges. A pulse source here
* stopped the run with 'Timestep too small' at a falling corner.
vref ref_src 0 sin({vdd/2} {vdd/2} 250meg 0 0 -90)
xref_inv vss vdd ref_src ref_n INVx2_ASAP7_75t_L
xref_buf vss vdd ref_n ref INVx2_ASAP7_75t_L
vrst rst_src 0 pwl(0 0 6n 0 6.02n {vdd})
xrst_inv vss vdd rst_src rst_n INVx2_ASAP7_75t_L
xrst_buf vss vdd rst_n rst INVx2_ASAP7_75t_L

* TDC word: 25 stages passed (e = +5), then 15 (e = -5) just after the ref edge at 33 ns
vstep step_src 0 pwl(0 {vdd} 33.15n {vdd} 33.17n 0)
xstep_inv vss vdd step_src tdc_rise INVx2_ASAP7_75t_L
xstep_buf vss vdd tdc_rise tdc_fall INVx2_ASAP7_75t_L

* into the digital side
abridge_in [vdd vss ref rst tdc_fall tdc_rise] [dhi dlo dref drst dfall drise] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

* logic: din[0] first, dout[0] first
alogic [drst dref dlo dhi dlo dhi dlo dhi dlo dhi dlo dhi
+ dlo dhi dlo dhi dlo dhi drise dfall drise dfall drise dfall
+ drise dfall drise dfall dhi dlo dhi dlo dhi dlo dhi dlo
+ dhi dlo dhi dlo dhi dlo dhi dhi dlo dlo dlo dlo
+ dhi dhi dlo dlo dlo dlo dlo dlo dlo dhi dlo dlo
+ dlo dlo dlo dlo dhi dlo dlo dhi dlo dlo dhi dlo
+ dlo dlo dlo dlo dlo dhi dlo dlo dlo dlo dlo dlo
+ dhi dlo dhi dhi dhi dhi dhi dlo dhi dlo dlo dlo
+ dlo dhi dhi dlo dlo dlo dlo dlo dhi dhi dlo dlo
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi dlo dlo
+ dlo dlo dhi dlo dhi dlo dlo dlo dlo dlo dlo dhi
+ dhi dlo dlo dlo dlo dlo dlo dhi dlo dlo dlo dlo]
+ [o_ldo_en o_bypass o_restart o_lock o_band0 o_band1 o_fine_t0 o_fine_t1 o_fine_t2 o_fine_t3 o_fine_t4 o_fine_t5
+ o_fine_t6 o_fine_b0 o_fine_b1 o_fine_b2 o_fine_b3 o_s0 o_s1 o_s2 o_status0 o_status1 o_status2 o_status3
+ o_status4 o_status5 o_status6 o_fine0 o_fine1 o_fine2 o_fine3 o_fine4 o_fine5 o_fine6 o_tap0 o_tap1
+ o_tap2 o_tap3 o_tap4 o_tap5 o_tap6 o_sel0 o_sel1 o_sel2 o_sel3 o_sel4 o_sel5 o_sel6
+ o_sel7 o_sel8 o_sel9 o_sel10 o_sel11 o_sel12 o_sel13 o_sel14 o_sel15 o_sel16 o_sel17 o_sel18
+ o_sel19 o_sel20 o_sel21 o_sel22 o_sel23 o_sel24 o_sel25 o_sel26 o_sel27 o_sel28 o_sel29 o_sel30
+ o_sel31 o_sel32 o_sel33 o_sel34 o_sel35 o_sel36 o_sel37 o_sel38 o_sel39 o_sel40 o_sel41 o_sel42
+ o_sel43 o_sel44 o_sel45 o_sel46 o_sel47 o_sel48 o_sel49 o_sel50 o_sel51 o_sel52 o_sel53 o_sel54
+ o_sel55 o_sel56 o_sel57 o_sel58 o_sel59 o_sel60 o_sel61 o_sel62 o_sel63 o_sel64 o_sel65 o_sel66
+ o_sel67 o_sel68 o_sel69 o_sel70 o_sel71 o_sel72 o_sel73 o_sel74 o_sel75 o_sel76 o_sel77 o_sel78
+ o_sel79 o_sel80 o_sel81 o_sel82 o_sel83 o_sel84 o_sel85 o_sel86 o_sel87 o_sel88 o_sel89 o_sel90
+ o_sel91 o_sel92 o_sel93 o_sel94 o_sel95 o_sel96 o_sel97 o_sel98 o_sel99 o_sel100 o_sel101 o_sel102
+ o_sel103 o_sel104 o_sel105 o_sel106 o_sel107 o_sel108 o_sel109 o_sel110 o_sel111 o_sel112 o_sel113 o_sel114
+ o_sel115 o_sel116 o_sel117 o_sel118 o_sel119 o_sel120 o_sel121 o_sel122 o_sel123 o_sel124 o_sel125 o_sel126
+ o_sel127]
+ null lovat_cosim
.model lovat_cosim d_cosim simulation="../../../cosim/lovat_cosim.so" delay=10p queue_size=256

* back to analog
abridge_out [o_ldo_en o_bypass o_restart o_lock o_band0 o_band1 o_fine_t0 o_fine_t1 o_fine_t2 o_fine_t3 o_fine_t4 o_fine_t5
+ o_fine_t6 o_fine_b0 o_fine_b1 o_fine_b2 o_fine_b3 o_s0 o_s1 o_s2 o_status0 o_status1 o_status2 o_status3
+ o_status4 o_status5 o_status6 o_fine0 o_fine1 o_fine2 o_fine3 o_fine4 o_fine5 o_fine6 o_tap0 o_tap1
+ o_tap2 o_tap3 o_tap4 o_tap5 o_tap6 o_sel0 o_sel1 o_sel2 o_sel3 o_sel4 o_sel5 o_sel6
+ o_sel7 o_sel8 o_sel9 o_sel10 o_sel11 o_sel12 o_sel13 o_sel14 o_sel15 o_sel16 o_sel17 o_sel18
+ o_sel19 o_sel20 o_sel21 o_sel22 o_sel23 o_sel24 o_sel25 o_sel26 o_sel27 o_sel28 o_sel29 o_sel30
+ o_sel31 o_sel32 o_sel33 o_sel34 o_sel35 o_sel36 o_sel37 o_sel38 o_sel39 o_sel40 o_sel41 o_sel42
+ o_sel43 o_sel44 o_sel45 o_sel46 o_sel47 o_sel48 o_sel49 o_sel50 o_sel51 o_sel52 o_sel53 o_sel54
+ o_sel55 o_sel56 o_sel57 o_sel58 o_sel59 o_sel60 o_sel61 o_sel62 o_sel63 o_sel64 o_sel65 o_sel66
+ o_sel67 o_sel68 o_sel69 o_sel70 o_sel71 o_sel72 o_sel73 o_sel74 o_sel75 o_sel76 o_sel77 o_sel78
+ o_sel79 o_sel80 o_sel81 o_sel82 o_sel83 o_sel84 o_sel85 o_sel86 o_sel87 o_sel88 o_sel89 o_sel90
+ o_sel91 o_sel92 o_sel93 o_sel94 o_sel95 o_sel96 o_sel97 o_sel98 o_sel99 o_sel100 o_sel101 o_sel102
+ o_sel103 o_sel104 o_sel105 o_sel106 o_sel107 o_sel108 o_sel109 o_sel110 o_sel111 o_sel112 o_sel113 o_sel114
+ o_sel115 o_sel116 o_sel117 o_sel118 o_sel119 o_sel120 o_sel121 o_sel122 o_sel123 o_sel124 o_sel125 o_sel126
+ o_sel127]
+ [a_ldo_en a_bypass a_restart a_lock a_band0 a_band1 a_fine_t0 a_fine_t1 a_fine_t2 a_fine_t3 a_fine_t4 a_fine_t5
+ a_fine_t6 a_fine_b0 a_fine_b1 a_fine_b2 a_fine_b3 a_s0 a_s1 a_s2 a_status0 a_status1 a_status2 a_status3
+ a_status4 a_status5 a_status6 a_fine0 a_fine1 a_fine2 a_fine3 a_fine4 a_fine5 a_fine6 a_tap0 a_tap1
+ a_tap2 a_tap3 a_tap4 a_tap5 a_tap6 a_sel0 a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6
+ a_sel7 a_sel8 a_sel9 a_sel10 a_sel11 a_sel12 a_sel13 a_sel14 a_sel15 a_sel16 a_sel17 a_sel18
+ a_sel19 a_sel20 a_sel21 a_sel22 a_sel23 a_sel24 a_sel25 a_sel26 a_sel27 a_sel28 a_sel29 a_sel30
+ a_sel31 a_sel32 a_sel33 a_sel34 a_sel35 a_sel36 a_sel37 a_sel38 a_sel39 a_sel40 a_sel41 a_sel42
+ a_sel43 a_sel44 a_sel45 a_sel46 a_sel47 a_sel48 a_sel49 a_sel50 a_sel51 a_sel52 a_sel53 a_sel54
+ a_sel55 a_sel56 a_sel57 a_sel58 a_sel59 a_sel60 a_sel61 a_sel62 a_sel63 a_sel64 a_sel65 a_sel66
+ a_sel67 a_sel68 a_sel69 a_sel70 a_sel71 a_sel72 a_sel73 a_sel74 a_sel75 a_sel76 a_sel77 a_sel78
+ a_sel79 a_sel80 a_sel81 a_sel82 a_sel83 a_sel84 a_sel85 a_sel86 a_sel87 a_sel88 a_sel89 a_sel90
+ a_sel91 a_sel92 a_sel93 a_sel94 a_sel95 a_sel96 a_sel97 a_sel98 a_sel99 a_sel100 a_sel101 a_sel102
+ a_sel103 a_sel104 a_sel105 a_sel106 a_sel107 a_sel108 a_sel109 a_sel110 a_sel111 a_sel112 a_sel113 a_sel114
+ a_sel115 a_sel116 a_sel117 a_sel118 a_sel119 a_sel120 a_sel121 a_sel122 a_sel123 a_sel124 a_sel125 a_sel126
+ a_sel127]
+ bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p input_load=1f)

* fine lines into the input of their next kit stage
xft0 vss vdd a_fine_t0 ft0 INVx2_ASAP7_75t_L
xft1 vss vdd a_fine_t1 ft1 INVx2_ASAP7_75t_L
xft2 vss vdd a_fine_t2 ft2 INVx2_ASAP7_75t_L
xft3 vss vdd a_fine_t3 ft3 INVx2_ASAP7_75t_L
xft4 vss vdd a_fine_t4 ft4 INVx2_ASAP7_75t_L
xft5 vss vdd a_fine_t5 ft5 INVx2_ASAP7_75t_L
xft6 vss vdd a_fine_t6 ft6 INVx2_ASAP7_75t_L
xfb0 vss vdd a_fine_b0 fb0 INVx2_ASAP7_75t_L
xfb1 vss vdd a_fine_b1 fb1 INVx2_ASAP7_75t_L
xfb2 vss vdd a_fine_b2 fb2 INVx2_ASAP7_75t_L
xfb3 vss vdd a_fine_b3 fb3 INVx2_ASAP7_75t_L

.options method=trap
.tran 1p 61n 0 1p

.control
run
let half = 0.5*v(vdd)
let word = 16*((v(a_fine_t0) gt half)+(v(a_fine_t1) gt half)+(v(a_fine_t2) gt half)+(v(a_fine_t3) gt half)+(v(a_fine_t4) gt half)+(v(a_fine_t5) gt half)+(v(a_fine_t6) gt half)) + 1*(v(a_fine_b0) gt half)+2*(v(a_fine_b1) gt half)+4*(v(a_fine_b2) gt half)+8*(v(a_fine_b3) gt half)
let onehot = 0*v(vdd)
let onehot = onehot + (v(a_sel0) gt half)
let onehot = onehot + (v(a_sel1) gt half)
let onehot = onehot + (v(a_sel2) gt half)
let onehot = onehot + (v(a_sel3) gt half)
let onehot = onehot + (v(a_sel4) gt half)
let onehot = onehot + (v(a_sel5) gt half)
let onehot = onehot + (v(a_sel6) gt half)
let onehot = onehot + (v(a_sel7) gt half)
let onehot = onehot + (v(a_sel8) gt half)
let onehot = onehot + (v(a_sel9) gt half)
let onehot = onehot + (v(a_sel10) gt half)
let onehot = onehot + (v(a_sel11) gt half)
let onehot = onehot + (v(a_sel12) gt half)
let onehot = onehot + (v(a_sel13) gt half)
let onehot = onehot + (v(a_sel14) gt half)
let onehot = onehot + (v(a_sel15) gt half)
let onehot = onehot + (v(a_sel16) gt half)
let onehot = onehot + (v(a_sel17) gt half)
let onehot = onehot + (v(a_sel18) gt half)
let onehot = onehot + (v(a_sel19) gt half)
let onehot = onehot + (v(a_sel20) gt half)
let onehot = onehot + (v(a_sel21) gt half)
let onehot = onehot + (v(a_sel22) gt half)
let onehot = onehot + (v(a_sel23) gt half)
let onehot = onehot + (v(a_sel24) gt half)
let onehot = onehot + (v(a_sel25) gt half)
let onehot = onehot + (v(a_sel26) gt half)
let onehot = onehot + (v(a_sel27) gt half)
let onehot = onehot + (v(a_sel28) gt half)
let onehot = onehot + (v(a_sel29) gt half)
let onehot = onehot + (v(a_sel30) gt half)
let onehot = onehot + (v(a_sel31) gt half)
let onehot = onehot + (v(a_sel32) gt half)
let onehot = onehot + (v(a_sel33) gt half)
let onehot = onehot + (v(a_sel34) gt half)
let onehot = onehot + (v(a_sel35) gt half)
let onehot = onehot + (v(a_sel36) gt half)
let onehot = onehot + (v(a_sel37) gt half)
let onehot = onehot + (v(a_sel38) gt half)
let onehot = onehot + (v(a_sel39) gt half)
let onehot = onehot + (v(a_sel40) gt half)
let onehot = onehot + (v(a_sel41) gt half)
let onehot = onehot + (v(a_sel42) gt half)
let onehot = onehot + (v(a_sel43) gt half)
let onehot = onehot + (v(a_sel44) gt half)
let onehot = onehot + (v(a_sel45) gt half)
let onehot = onehot + (v(a_sel46) gt half)
let onehot = onehot + (v(a_sel47) gt half)
let onehot = onehot + (v(a_sel48) gt half)
let onehot = onehot + (v(a_sel49) gt half)
let onehot = onehot + (v(a_sel50) gt half)
let onehot = onehot + (v(a_sel51) gt half)
let onehot = onehot + (v(a_sel52) gt half)
let onehot = onehot + (v(a_sel53) gt half)
let onehot = onehot + (v(a_sel54) gt half)
let onehot = onehot + (v(a_sel55) gt half)
let onehot = onehot + (v(a_sel56) gt half)
let onehot = onehot + (v(a_sel57) gt half)
let onehot = onehot + (v(a_sel58) gt half)
let onehot = onehot + (v(a_sel59) gt half)
let onehot = onehot + (v(a_sel60) gt half)
let onehot = onehot + (v(a_sel61) gt half)
let onehot = onehot + (v(a_sel62) gt half)
let onehot = onehot + (v(a_sel63) gt half)
let onehot = onehot + (v(a_sel64) gt half)
let onehot = onehot + (v(a_sel65) gt half)
let onehot = onehot + (v(a_sel66) gt half)
let onehot = onehot + (v(a_sel67) gt half)
let onehot = onehot + (v(a_sel68) gt half)
let onehot = onehot + (v(a_sel69) gt half)
let onehot = onehot + (v(a_sel70) gt half)
let onehot = onehot + (v(a_sel71) gt half)
let onehot = onehot + (v(a_sel72) gt half)
let onehot = onehot + (v(a_sel73) gt half)
let onehot = onehot + (v(a_sel74) gt half)
let onehot = onehot + (v(a_sel75) gt half)
let onehot = onehot + (v(a_sel76) gt half)
let onehot = onehot + (v(a_sel77) gt half)
let onehot = onehot + (v(a_sel78) gt half)
let onehot = onehot + (v(a_sel79) gt half)
let onehot = onehot + (v(a_sel80) gt half)
let onehot = onehot + (v(a_sel81) gt half)
let onehot = onehot + (v(a_sel82) gt half)
let onehot = onehot + (v(a_sel83) gt half)
let onehot = onehot + (v(a_sel84) gt half)
let onehot = onehot + (v(a_sel85) gt half)
let onehot = onehot + (v(a_sel86) gt half)
let onehot = onehot + (v(a_sel87) gt half)
let onehot = onehot + (v(a_sel88) gt half)
let onehot = onehot + (v(a_sel89) gt half)
let onehot = onehot + (v(a_sel90) gt half)
let onehot = onehot + (v(a_sel91) gt half)
let onehot = onehot + (v(a_sel92) gt half)
let onehot = onehot + (v(a_sel93) gt half)
let onehot = onehot + (v(a_sel94) gt half)
let onehot = onehot + (v(a_sel95) gt half)
let onehot = onehot + (v(a_sel96) gt half)
let onehot = onehot + (v(a_sel97) gt half)
let onehot = onehot + (v(a_sel98) gt half)
let onehot = onehot + (v(a_sel99) gt half)
let onehot = onehot + (v(a_sel100) gt half)
let onehot = onehot + (v(a_sel101) gt half)
let onehot = onehot + (v(a_sel102) gt half)
let onehot = onehot + (v(a_sel103) gt half)
let onehot = onehot + (v(a_sel104) gt half)
let onehot = onehot + (v(a_sel105) gt half)
let onehot = onehot + (v(a_sel106) gt half)
let onehot = onehot + (v(a_sel107) gt half)
let onehot = onehot + (v(a_sel108) gt half)
let onehot = onehot + (v(a_sel109) gt half)
let onehot = onehot + (v(a_sel110) gt half)
let onehot = onehot + (v(a_sel111) gt half)
let onehot = onehot + (v(a_sel112) gt half)
let onehot = onehot + (v(a_sel113) gt half)
let onehot = onehot + (v(a_sel114) gt half)
let onehot = onehot + (v(a_sel115) gt half)
let onehot = onehot + (v(a_sel116) gt half)
let onehot = onehot + (v(a_sel117) gt half)
let onehot = onehot + (v(a_sel118) gt half)
let onehot = onehot + (v(a_sel119) gt half)
let onehot = onehot + (v(a_sel120) gt half)
let onehot = onehot + (v(a_sel121) gt half)
let onehot = onehot + (v(a_sel122) gt half)
let onehot = onehot + (v(a_sel123) gt half)
let onehot = onehot + (v(a_sel124) gt half)
let onehot = onehot + (v(a_sel125) gt half)
let onehot = onehot + (v(a_sel126) gt half)
let onehot = onehot + (v(a_sel127) gt half)
meas tran fine_preset find word at=5n
meas tran fine_positive_e find word at=32n
meas tran fine_negative_e find word at=60n
meas tran onehot_min min onehot from=1n to=61n
meas tran onehot_max max onehot from=1n to=61n
meas tran ldo_en_at_reset find a_ldo_en at=3n
meas tran bypass_at_reset find a_bypass at=3n
meas tran bypass_in_track find a_bypass at=20n
* first fine update after the e step, counted from the ref edge that sampled it
meas tran t_drop when word=fine_positive_e-30 fall=1 from=33n
let latency_cycles = (t_drop - 33n)/4n
print latency_cycles
let fine_rise = fine_positive_e - fine_preset
let fine_fall = fine_negative_e - fine_positive_e
print fine_rise fine_fall
echo lovat_run_complete
.endc
.end
