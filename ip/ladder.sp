* lovat_ladder: 128-tap reference ladder from vdd with a bypassed RC filter on vref

* one tap switch with its own select inverter
.subckt lovat_ladder_tap sel tap common vdd vss
Ninv_p selb sel vdd vdd pmos_lvt l=20n nfin=2 $ drives one 192-fin switch gate
Ninv_n selb sel vss vss nmos_lvt l=20n nfin=2 $ drives one 192-fin switch gate
Npass_p common selb tap vdd pmos_lvt l=20n nfin=8 nf=24 $ twice the size of a single-level switch, since the group switch is in series
Npass_n common sel tap vss nmos_lvt l=20n nfin=8 nf=12 $ helps at the lower taps, sized as the PMOS
Cw_selb selb vss {cw*cfac}
.ends lovat_ladder_tap

* eight tap switches on a group node, and the group's switch to the shared node
.subckt lovat_ladder_group sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ common vdd vss
Xtap0 sel0 tap0 group vdd vss lovat_ladder_tap
Xtap1 sel1 tap1 group vdd vss lovat_ladder_tap
Xtap2 sel2 tap2 group vdd vss lovat_ladder_tap
Xtap3 sel3 tap3 group vdd vss lovat_ladder_tap
Xtap4 sel4 tap4 group vdd vss lovat_ladder_tap
Xtap5 sel5 tap5 group vdd vss lovat_ladder_tap
Xtap6 sel6 tap6 group vdd vss lovat_ladder_tap
Xtap7 sel7 tap7 group vdd vss lovat_ladder_tap

* group select, the OR of its eight lines
Nlow_p1 low_s1 sel0 vdd vdd pmos_lvt l=20n nfin=2 $ four-high stack
Nlow_p2 low_s2 sel1 low_s1 vdd pmos_lvt l=20n nfin=2
Nlow_p3 low_s3 sel2 low_s2 vdd pmos_lvt l=20n nfin=2
Nlow_p4 low_none sel3 low_s3 vdd pmos_lvt l=20n nfin=2
Nlow_n1 low_none sel0 vss vss nmos_lvt l=20n nfin=1
Nlow_n2 low_none sel1 vss vss nmos_lvt l=20n nfin=1
Nlow_n3 low_none sel2 vss vss nmos_lvt l=20n nfin=1
Nlow_n4 low_none sel3 vss vss nmos_lvt l=20n nfin=1
Nhigh_p1 high_s1 sel4 vdd vdd pmos_lvt l=20n nfin=2 $ four-high stack
Nhigh_p2 high_s2 sel5 high_s1 vdd pmos_lvt l=20n nfin=2
Nhigh_p3 high_s3 sel6 high_s2 vdd pmos_lvt l=20n nfin=2
Nhigh_p4 high_none sel7 high_s3 vdd pmos_lvt l=20n nfin=2
Nhigh_n1 high_none sel4 vss vss nmos_lvt l=20n nfin=1
Nhigh_n2 high_none sel5 vss vss nmos_lvt l=20n nfin=1
Nhigh_n3 high_none sel6 vss vss nmos_lvt l=20n nfin=1
Nhigh_n4 high_none sel7 vss vss nmos_lvt l=20n nfin=1
Nen_p1 enable low_none vdd vdd pmos_lvt l=20n nfin=2 $ drives the 96-fin NMOS gate
Nen_p2 enable high_none vdd vdd pmos_lvt l=20n nfin=2
Nen_n1 enable low_none enable_s vss nmos_lvt l=20n nfin=2
Nen_n2 enable_s high_none vss vss nmos_lvt l=20n nfin=2
Nenb_p enableb enable vdd vdd pmos_lvt l=20n nfin=2 $ drives the 192-fin PMOS gate
Nenb_n enableb enable vss vss nmos_lvt l=20n nfin=2

* group switch
Ngroup_p common enableb group vdd pmos_lvt l=20n nfin=8 nf=24 $ as the tap switch, so a tap sees the old path resistance
Ngroup_n common enable group vss nmos_lvt l=20n nfin=8 nf=12
* An unselected group node has no other dc path, and without this resistor the operating point failed at tt
* and at -40 C (gmin and source stepping both). Its current runs through the selected path only.
Rgroup group tap0 {10meg*rfac}

* wire loads
Cw_group group vss {cw*cfac}
Cw_low_s1 low_s1 vss {cw*cfac}
Cw_low_s2 low_s2 vss {cw*cfac}
Cw_low_s3 low_s3 vss {cw*cfac}
Cw_low_none low_none vss {cw*cfac}
Cw_high_s1 high_s1 vss {cw*cfac}
Cw_high_s2 high_s2 vss {cw*cfac}
Cw_high_s3 high_s3 vss {cw*cfac}
Cw_high_none high_none vss {cw*cfac}
Cw_enable_s enable_s vss {cw*cfac}
Cw_enable enable vss {cw*cfac}
Cw_enableb enableb vss {cw*cfac}
.ends lovat_ladder_group

.subckt lovat_ladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63
+ sel64 sel65 sel66 sel67 sel68 sel69 sel70 sel71 sel72 sel73 sel74 sel75 sel76 sel77 sel78 sel79
+ sel80 sel81 sel82 sel83 sel84 sel85 sel86 sel87 sel88 sel89 sel90 sel91 sel92 sel93 sel94 sel95
+ sel96 sel97 sel98 sel99 sel100 sel101 sel102 sel103 sel104 sel105 sel106 sel107 sel108 sel109 sel110 sel111
+ sel112 sel113 sel114 sel115 sel116 sel117 sel118 sel119 sel120 sel121 sel122 sel123 sel124 sel125 sel126 sel127
+ bypass vref vdd vss

* string, 800 ohm from vdd to vss, taps from 0.5394 to 0.8205 of vdd
* The ends sit outside 0.54 and 0.82 because at ss the filter's leakage holds vref up to 0.0005 of vdd
* above its tap at the bottom, and the off switches pull it a little below at the top.
Rbottom vss t0 {431.52*rfac}
Rstep1 t0 t1 {1.7707*rfac}
Rstep2 t1 t2 {1.7707*rfac}
Rstep3 t2 t3 {1.7707*rfac}
Rstep4 t3 t4 {1.7707*rfac}
Rstep5 t4 t5 {1.7707*rfac}
Rstep6 t5 t6 {1.7707*rfac}
Rstep7 t6 t7 {1.7707*rfac}
Rstep8 t7 t8 {1.7707*rfac}
Rstep9 t8 t9 {1.7707*rfac}
Rstep10 t9 t10 {1.7707*rfac}
Rstep11 t10 t11 {1.7707*rfac}
Rstep12 t11 t12 {1.7707*rfac}
Rstep13 t12 t13 {1.7707*rfac}
Rstep14 t13 t14 {1.7707*rfac}
Rstep15 t14 t15 {1.7707*rfac}
Rstep16 t15 t16 {1.7707*rfac}
Rstep17 t16 t17 {1.7707*rfac}
Rstep18 t17 t18 {1.7707*rfac}
Rstep19 t18 t19 {1.7707*rfac}
Rstep20 t19 t20 {1.7707*rfac}
Rstep21 t20 t21 {1.7707*rfac}
Rstep22 t21 t22 {1.7707*rfac}
Rstep23 t22 t23 {1.7707*rfac}
Rstep24 t23 t24 {1.7707*rfac}
Rstep25 t24 t25 {1.7707*rfac}
Rstep26 t25 t26 {1.7707*rfac}
Rstep27 t26 t27 {1.7707*rfac}
Rstep28 t27 t28 {1.7707*rfac}
Rstep29 t28 t29 {1.7707*rfac}
Rstep30 t29 t30 {1.7707*rfac}
Rstep31 t30 t31 {1.7707*rfac}
Rstep32 t31 t32 {1.7707*rfac}
Rstep33 t32 t33 {1.7707*rfac}
Rstep34 t33 t34 {1.7707*rfac}
Rstep35 t34 t35 {1.7707*rfac}
Rstep36 t35 t36 {1.7707*rfac}
Rstep37 t36 t37 {1.7707*rfac}
Rstep38 t37 t38 {1.7707*rfac}
Rstep39 t38 t39 {1.7707*rfac}
Rstep40 t39 t40 {1.7707*rfac}
Rstep41 t40 t41 {1.7707*rfac}
Rstep42 t41 t42 {1.7707*rfac}
Rstep43 t42 t43 {1.7707*rfac}
Rstep44 t43 t44 {1.7707*rfac}
Rstep45 t44 t45 {1.7707*rfac}
Rstep46 t45 t46 {1.7707*rfac}
Rstep47 t46 t47 {1.7707*rfac}
Rstep48 t47 t48 {1.7707*rfac}
Rstep49 t48 t49 {1.7707*rfac}
Rstep50 t49 t50 {1.7707*rfac}
Rstep51 t50 t51 {1.7707*rfac}
Rstep52 t51 t52 {1.7707*rfac}
Rstep53 t52 t53 {1.7707*rfac}
Rstep54 t53 t54 {1.7707*rfac}
Rstep55 t54 t55 {1.7707*rfac}
Rstep56 t55 t56 {1.7707*rfac}
Rstep57 t56 t57 {1.7707*rfac}
Rstep58 t57 t58 {1.7707*rfac}
Rstep59 t58 t59 {1.7707*rfac}
Rstep60 t59 t60 {1.7707*rfac}
Rstep61 t60 t61 {1.7707*rfac}
Rstep62 t61 t62 {1.7707*rfac}
Rstep63 t62 t63 {1.7707*rfac}
Rstep64 t63 t64 {1.7707*rfac}
Rstep65 t64 t65 {1.7707*rfac}
Rstep66 t65 t66 {1.7707*rfac}
Rstep67 t66 t67 {1.7707*rfac}
Rstep68 t67 t68 {1.7707*rfac}
Rstep69 t68 t69 {1.7707*rfac}
Rstep70 t69 t70 {1.7707*rfac}
Rstep71 t70 t71 {1.7707*rfac}
Rstep72 t71 t72 {1.7707*rfac}
Rstep73 t72 t73 {1.7707*rfac}
Rstep74 t73 t74 {1.7707*rfac}
Rstep75 t74 t75 {1.7707*rfac}
Rstep76 t75 t76 {1.7707*rfac}
Rstep77 t76 t77 {1.7707*rfac}
Rstep78 t77 t78 {1.7707*rfac}
Rstep79 t78 t79 {1.7707*rfac}
Rstep80 t79 t80 {1.7707*rfac}
Rstep81 t80 t81 {1.7707*rfac}
Rstep82 t81 t82 {1.7707*rfac}
Rstep83 t82 t83 {1.7707*rfac}
Rstep84 t83 t84 {1.7707*rfac}
Rstep85 t84 t85 {1.7707*rfac}
Rstep86 t85 t86 {1.7707*rfac}
Rstep87 t86 t87 {1.7707*rfac}
Rstep88 t87 t88 {1.7707*rfac}
Rstep89 t88 t89 {1.7707*rfac}
Rstep90 t89 t90 {1.7707*rfac}
Rstep91 t90 t91 {1.7707*rfac}
Rstep92 t91 t92 {1.7707*rfac}
Rstep93 t92 t93 {1.7707*rfac}
Rstep94 t93 t94 {1.7707*rfac}
Rstep95 t94 t95 {1.7707*rfac}
Rstep96 t95 t96 {1.7707*rfac}
Rstep97 t96 t97 {1.7707*rfac}
Rstep98 t97 t98 {1.7707*rfac}
Rstep99 t98 t99 {1.7707*rfac}
Rstep100 t99 t100 {1.7707*rfac}
Rstep101 t100 t101 {1.7707*rfac}
Rstep102 t101 t102 {1.7707*rfac}
Rstep103 t102 t103 {1.7707*rfac}
Rstep104 t103 t104 {1.7707*rfac}
Rstep105 t104 t105 {1.7707*rfac}
Rstep106 t105 t106 {1.7707*rfac}
Rstep107 t106 t107 {1.7707*rfac}
Rstep108 t107 t108 {1.7707*rfac}
Rstep109 t108 t109 {1.7707*rfac}
Rstep110 t109 t110 {1.7707*rfac}
Rstep111 t110 t111 {1.7707*rfac}
Rstep112 t111 t112 {1.7707*rfac}
Rstep113 t112 t113 {1.7707*rfac}
Rstep114 t113 t114 {1.7707*rfac}
Rstep115 t114 t115 {1.7707*rfac}
Rstep116 t115 t116 {1.7707*rfac}
Rstep117 t116 t117 {1.7707*rfac}
Rstep118 t117 t118 {1.7707*rfac}
Rstep119 t118 t119 {1.7707*rfac}
Rstep120 t119 t120 {1.7707*rfac}
Rstep121 t120 t121 {1.7707*rfac}
Rstep122 t121 t122 {1.7707*rfac}
Rstep123 t122 t123 {1.7707*rfac}
Rstep124 t123 t124 {1.7707*rfac}
Rstep125 t124 t125 {1.7707*rfac}
Rstep126 t125 t126 {1.7707*rfac}
Rstep127 t126 t127 {1.7707*rfac}
Rtop t127 vdd {143.6*rfac}

* tap switches, sixteen groups of eight
* At 125 C a switch held off with its gate at vdd conducts near the top of the range, so a single level of
* 128 switches pulled the shared node 0.12 tap below tap 126 at ss. Two levels leave 22 off switches on the
* path and 0.03 tap.
Xgroup0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 t0 t1 t2 t3 t4 t5 t6 t7 common vdd vss lovat_ladder_group
Xgroup1 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 t8 t9 t10 t11 t12 t13 t14 t15 common vdd vss lovat_ladder_group
Xgroup2 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 t16 t17 t18 t19 t20 t21 t22 t23 common vdd vss lovat_ladder_group
Xgroup3 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 t24 t25 t26 t27 t28 t29 t30 t31 common vdd vss lovat_ladder_group
Xgroup4 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 t32 t33 t34 t35 t36 t37 t38 t39 common vdd vss lovat_ladder_group
Xgroup5 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 t40 t41 t42 t43 t44 t45 t46 t47 common vdd vss lovat_ladder_group
Xgroup6 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 t48 t49 t50 t51 t52 t53 t54 t55 common vdd vss lovat_ladder_group
Xgroup7 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 t56 t57 t58 t59 t60 t61 t62 t63 common vdd vss lovat_ladder_group
Xgroup8 sel64 sel65 sel66 sel67 sel68 sel69 sel70 sel71 t64 t65 t66 t67 t68 t69 t70 t71 common vdd vss lovat_ladder_group
Xgroup9 sel72 sel73 sel74 sel75 sel76 sel77 sel78 sel79 t72 t73 t74 t75 t76 t77 t78 t79 common vdd vss lovat_ladder_group
Xgroup10 sel80 sel81 sel82 sel83 sel84 sel85 sel86 sel87 t80 t81 t82 t83 t84 t85 t86 t87 common vdd vss lovat_ladder_group
Xgroup11 sel88 sel89 sel90 sel91 sel92 sel93 sel94 sel95 t88 t89 t90 t91 t92 t93 t94 t95 common vdd vss lovat_ladder_group
Xgroup12 sel96 sel97 sel98 sel99 sel100 sel101 sel102 sel103 t96 t97 t98 t99 t100 t101 t102 t103 common vdd vss lovat_ladder_group
Xgroup13 sel104 sel105 sel106 sel107 sel108 sel109 sel110 sel111 t104 t105 t106 t107 t108 t109 t110 t111 common vdd vss lovat_ladder_group
Xgroup14 sel112 sel113 sel114 sel115 sel116 sel117 sel118 sel119 t112 t113 t114 t115 t116 t117 t118 t119 common vdd vss lovat_ladder_group
Xgroup15 sel120 sel121 sel122 sel123 sel124 sel125 sel126 sel127 t120 t121 t122 t123 t124 t125 t126 t127 common vdd vss lovat_ladder_group

* bypass
* The bypass is PMOS alone. An NMOS switch held off with its gate at vss and its drain on vref draws
* gate tunnelling current of 1 to 4 pA a fin out of vref, which was most of the 73 pA that pulled vref
* below its tap. The PMOS pushes 2 to 5 pA into vref, against the LDO input's 1 to 11 pA out of it.
Nbyp_inv_p bypassb bypass vdd vdd pmos_lvt l=20n nfin=2 $ drives the 168-fin switch gate
Nbyp_inv_n bypassb bypass vss vss nmos_lvt l=20n nfin=2 $ drives the 168-fin switch gate
Nbyp_p vref bypassb common vdd pmos_lvt l=20n nfin=8 nf=21 $ with the hold switch the old 192 fins, 45 to 140 ohm; larger pushes more leakage into vref at the bottom taps

* bypass compensation
* The switch's charge lands on vref when it opens and then drains through the hold switch, so this only
* keeps the kick small. An inverter supplied from the tap node swings it from the tap voltage to vss.
Ncomp_p comp bypassb common vdd pmos_lvt l=20n nfin=1 $ 5 fF load only
Ncomp_n comp bypassb vss vss nmos_lvt l=20n nfin=1 $ 5 fF load only
Ccomp vref comp {5.25f*cfac} $ the bypass's charge at tt

* hold switch
* A small switch stays on for 5 to 12 ns after the bypass opens, so that the bypass's charge, which no
* capacitor or dummy on vref tracks over process and temperature without leaking, drains back to the tap.
* Only the hold switch's own charge, an eighth of the total, stays on vref.
Nhold_up hold_rc bypassb vdd vdd pmos_lvt l=20n nfin=2 $ charges the timing node within the bypass's first 100 ps
Rhold hold_rc vss {2meg*rfac} $ with 5 fF, opens the hold switch 8 ns after the bypass at tt and 11.6 ns at ss
Chold hold_rc vss {5f*cfac}
Nhold_a_p hold_a hold_rc vdd vdd pmos_lvt l=20n nfin=1 $ slow input, small shoot-through
Nhold_a_n hold_a hold_rc vss vss nmos_lvt l=20n nfin=1
Nhold_c_p hold_c hold_a vdd vdd pmos_lvt l=20n nfin=1
Nhold_c_n hold_c hold_a vss vss nmos_lvt l=20n nfin=1
Nholdb_p holdb hold_c vdd vdd pmos_lvt l=20n nfin=2 $ drives the 24-fin switch gate
Nholdb_n holdb hold_c vss vss nmos_lvt l=20n nfin=2
Nhold_p vref holdb common vdd pmos_lvt l=20n nfin=8 nf=3 $ drains the bypass's charge within a few ns; larger leaves more charge of its own

* hold compensation
* The hold switch's charge is 0.07 to 0.18 tap over the corners and nearly flat over the taps, so a fixed
* swing from vdd takes back its middle.
Nhcomp_p hcomp holdb vdd vdd pmos_lvt l=20n nfin=1 $ 0.55 fF load only
Nhcomp_n hcomp holdb vss vss nmos_lvt l=20n nfin=1 $ 0.55 fF load only
Chcomp vref hcomp {0.55f*cfac}

* filter
Rfilter common vref {33meg*rfac} $ with 2.3 pF, under 2 nV/rtHz at 1 MHz and a pole under 10 kHz at ff
Cfilter vref vss {2.3p*cfac} $ the most that settles through 400 to 550 ohm in the 4 ns bypass

* wire loads
Cw_t0 t0 vss {cw*cfac}
Cw_t1 t1 vss {cw*cfac}
Cw_t2 t2 vss {cw*cfac}
Cw_t3 t3 vss {cw*cfac}
Cw_t4 t4 vss {cw*cfac}
Cw_t5 t5 vss {cw*cfac}
Cw_t6 t6 vss {cw*cfac}
Cw_t7 t7 vss {cw*cfac}
Cw_t8 t8 vss {cw*cfac}
Cw_t9 t9 vss {cw*cfac}
Cw_t10 t10 vss {cw*cfac}
Cw_t11 t11 vss {cw*cfac}
Cw_t12 t12 vss {cw*cfac}
Cw_t13 t13 vss {cw*cfac}
Cw_t14 t14 vss {cw*cfac}
Cw_t15 t15 vss {cw*cfac}
Cw_t16 t16 vss {cw*cfac}
Cw_t17 t17 vss {cw*cfac}
Cw_t18 t18 vss {cw*cfac}
Cw_t19 t19 vss {cw*cfac}
Cw_t20 t20 vss {cw*cfac}
Cw_t21 t21 vss {cw*cfac}
Cw_t22 t22 vss {cw*cfac}
Cw_t23 t23 vss {cw*cfac}
Cw_t24 t24 vss {cw*cfac}
Cw_t25 t25 vss {cw*cfac}
Cw_t26 t26 vss {cw*cfac}
Cw_t27 t27 vss {cw*cfac}
Cw_t28 t28 vss {cw*cfac}
Cw_t29 t29 vss {cw*cfac}
Cw_t30 t30 vss {cw*cfac}
Cw_t31 t31 vss {cw*cfac}
Cw_t32 t32 vss {cw*cfac}
Cw_t33 t33 vss {cw*cfac}
Cw_t34 t34 vss {cw*cfac}
Cw_t35 t35 vss {cw*cfac}
Cw_t36 t36 vss {cw*cfac}
Cw_t37 t37 vss {cw*cfac}
Cw_t38 t38 vss {cw*cfac}
Cw_t39 t39 vss {cw*cfac}
Cw_t40 t40 vss {cw*cfac}
Cw_t41 t41 vss {cw*cfac}
Cw_t42 t42 vss {cw*cfac}
Cw_t43 t43 vss {cw*cfac}
Cw_t44 t44 vss {cw*cfac}
Cw_t45 t45 vss {cw*cfac}
Cw_t46 t46 vss {cw*cfac}
Cw_t47 t47 vss {cw*cfac}
Cw_t48 t48 vss {cw*cfac}
Cw_t49 t49 vss {cw*cfac}
Cw_t50 t50 vss {cw*cfac}
Cw_t51 t51 vss {cw*cfac}
Cw_t52 t52 vss {cw*cfac}
Cw_t53 t53 vss {cw*cfac}
Cw_t54 t54 vss {cw*cfac}
Cw_t55 t55 vss {cw*cfac}
Cw_t56 t56 vss {cw*cfac}
Cw_t57 t57 vss {cw*cfac}
Cw_t58 t58 vss {cw*cfac}
Cw_t59 t59 vss {cw*cfac}
Cw_t60 t60 vss {cw*cfac}
Cw_t61 t61 vss {cw*cfac}
Cw_t62 t62 vss {cw*cfac}
Cw_t63 t63 vss {cw*cfac}
Cw_t64 t64 vss {cw*cfac}
Cw_t65 t65 vss {cw*cfac}
Cw_t66 t66 vss {cw*cfac}
Cw_t67 t67 vss {cw*cfac}
Cw_t68 t68 vss {cw*cfac}
Cw_t69 t69 vss {cw*cfac}
Cw_t70 t70 vss {cw*cfac}
Cw_t71 t71 vss {cw*cfac}
Cw_t72 t72 vss {cw*cfac}
Cw_t73 t73 vss {cw*cfac}
Cw_t74 t74 vss {cw*cfac}
Cw_t75 t75 vss {cw*cfac}
Cw_t76 t76 vss {cw*cfac}
Cw_t77 t77 vss {cw*cfac}
Cw_t78 t78 vss {cw*cfac}
Cw_t79 t79 vss {cw*cfac}
Cw_t80 t80 vss {cw*cfac}
Cw_t81 t81 vss {cw*cfac}
Cw_t82 t82 vss {cw*cfac}
Cw_t83 t83 vss {cw*cfac}
Cw_t84 t84 vss {cw*cfac}
Cw_t85 t85 vss {cw*cfac}
Cw_t86 t86 vss {cw*cfac}
Cw_t87 t87 vss {cw*cfac}
Cw_t88 t88 vss {cw*cfac}
Cw_t89 t89 vss {cw*cfac}
Cw_t90 t90 vss {cw*cfac}
Cw_t91 t91 vss {cw*cfac}
Cw_t92 t92 vss {cw*cfac}
Cw_t93 t93 vss {cw*cfac}
Cw_t94 t94 vss {cw*cfac}
Cw_t95 t95 vss {cw*cfac}
Cw_t96 t96 vss {cw*cfac}
Cw_t97 t97 vss {cw*cfac}
Cw_t98 t98 vss {cw*cfac}
Cw_t99 t99 vss {cw*cfac}
Cw_t100 t100 vss {cw*cfac}
Cw_t101 t101 vss {cw*cfac}
Cw_t102 t102 vss {cw*cfac}
Cw_t103 t103 vss {cw*cfac}
Cw_t104 t104 vss {cw*cfac}
Cw_t105 t105 vss {cw*cfac}
Cw_t106 t106 vss {cw*cfac}
Cw_t107 t107 vss {cw*cfac}
Cw_t108 t108 vss {cw*cfac}
Cw_t109 t109 vss {cw*cfac}
Cw_t110 t110 vss {cw*cfac}
Cw_t111 t111 vss {cw*cfac}
Cw_t112 t112 vss {cw*cfac}
Cw_t113 t113 vss {cw*cfac}
Cw_t114 t114 vss {cw*cfac}
Cw_t115 t115 vss {cw*cfac}
Cw_t116 t116 vss {cw*cfac}
Cw_t117 t117 vss {cw*cfac}
Cw_t118 t118 vss {cw*cfac}
Cw_t119 t119 vss {cw*cfac}
Cw_t120 t120 vss {cw*cfac}
Cw_t121 t121 vss {cw*cfac}
Cw_t122 t122 vss {cw*cfac}
Cw_t123 t123 vss {cw*cfac}
Cw_t124 t124 vss {cw*cfac}
Cw_t125 t125 vss {cw*cfac}
Cw_t126 t126 vss {cw*cfac}
Cw_t127 t127 vss {cw*cfac}
Cw_common common vss {cw*cfac}
Cw_bypassb bypassb vss {cw*cfac}
Cw_comp comp vss {cw*cfac}
Cw_hold_rc hold_rc vss {cw*cfac}
Cw_hold_a hold_a vss {cw*cfac}
Cw_hold_c hold_c vss {cw*cfac}
Cw_holdb holdb vss {cw*cfac}
Cw_hcomp hcomp vss {cw*cfac}
Cw_vref vref vss {cw*cfac}
.ends lovat_ladder
