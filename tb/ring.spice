* DCO at its codes with its control lines and next stages, for the ring's noise decks
vsup vdd 0 {vdd} ac 0
vgnd vss 0 0

* control lines from kit buffers
vline_b0 b0_level 0 {p_band0}
vline_b1 b1_level 0 {p_band1}
vline_t0 t0_level 0 {p_ft0}
vline_t1 t1_level 0 {p_ft1}
vline_t2 t2_level 0 {p_ft2}
vline_t3 t3_level 0 {p_ft3}
vline_t4 t4_level 0 {p_ft4}
vline_t5 t5_level 0 {p_ft5}
vline_t6 t6_level 0 {p_ft6}
vline_f0 f0_level 0 {p_fb0}
vline_f1 f1_level 0 {p_fb1}
vline_f2 f2_level 0 {p_fb2}
vline_f3 f3_level 0 {p_fb3}
xline_en vss vdd en_level en BUFx2_ASAP7_75t_L
xline_b0 vss vdd b0_level band0 BUFx2_ASAP7_75t_L
xline_b1 vss vdd b1_level band1 BUFx2_ASAP7_75t_L
xline_t0 vss vdd t0_level fine_t0 BUFx2_ASAP7_75t_L
xline_t1 vss vdd t1_level fine_t1 BUFx2_ASAP7_75t_L
xline_t2 vss vdd t2_level fine_t2 BUFx2_ASAP7_75t_L
xline_t3 vss vdd t3_level fine_t3 BUFx2_ASAP7_75t_L
xline_t4 vss vdd t4_level fine_t4 BUFx2_ASAP7_75t_L
xline_t5 vss vdd t5_level fine_t5 BUFx2_ASAP7_75t_L
xline_t6 vss vdd t6_level fine_t6 BUFx2_ASAP7_75t_L
xline_f0 vss vdd f0_level fine_b0 BUFx2_ASAP7_75t_L
xline_f1 vss vdd f1_level fine_b1 BUFx2_ASAP7_75t_L
xline_f2 vss vdd f2_level fine_b2 BUFx2_ASAP7_75t_L
xline_f3 vss vdd f3_level fine_b3 BUFx2_ASAP7_75t_L

xdco vreg en band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 clk_dco vdd vss lovat_dco

* next stages: the spine buffer's and the prescaler's inputs
xload vss vdd clk_dco buffer_1 INVx2_ASAP7_75t_L
cbuffer_1 buffer_1 vss {4f*cfac}
cprescaler clk_dco vss {3f*cfac}
