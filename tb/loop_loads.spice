* logic inputs seen from the analog
* Each TDC bit drives the D pin of a kit DFFHQNx1, which is one 3-fin gate of each type: a kit INVx1
* presents the same gate, at a fortieth of the flop's devices. div_clk clocks the FD's first Gray flop.
xq_load0 vss vdd q0 q_load0 INVx1_ASAP7_75t_L
xq_load1 vss vdd q1 q_load1 INVx1_ASAP7_75t_L
xq_load2 vss vdd q2 q_load2 INVx1_ASAP7_75t_L
xq_load3 vss vdd q3 q_load3 INVx1_ASAP7_75t_L
xq_load4 vss vdd q4 q_load4 INVx1_ASAP7_75t_L
xq_load5 vss vdd q5 q_load5 INVx1_ASAP7_75t_L
xq_load6 vss vdd q6 q_load6 INVx1_ASAP7_75t_L
xq_load7 vss vdd q7 q_load7 INVx1_ASAP7_75t_L
xq_load8 vss vdd q8 q_load8 INVx1_ASAP7_75t_L
xq_load9 vss vdd q9 q_load9 INVx1_ASAP7_75t_L
xq_load10 vss vdd q10 q_load10 INVx1_ASAP7_75t_L
xq_load11 vss vdd q11 q_load11 INVx1_ASAP7_75t_L
xq_load12 vss vdd q12 q_load12 INVx1_ASAP7_75t_L
xq_load13 vss vdd q13 q_load13 INVx1_ASAP7_75t_L
xq_load14 vss vdd q14 q_load14 INVx1_ASAP7_75t_L
xq_load15 vss vdd q15 q_load15 INVx1_ASAP7_75t_L
xq_load16 vss vdd q16 q_load16 INVx1_ASAP7_75t_L
xq_load17 vss vdd q17 q_load17 INVx1_ASAP7_75t_L
xq_load18 vss vdd q18 q_load18 INVx1_ASAP7_75t_L
xq_load19 vss vdd q19 q_load19 INVx1_ASAP7_75t_L
xq_load20 vss vdd q20 q_load20 INVx1_ASAP7_75t_L
xq_load21 vss vdd q21 q_load21 INVx1_ASAP7_75t_L
xq_load22 vss vdd q22 q_load22 INVx1_ASAP7_75t_L
xq_load23 vss vdd q23 q_load23 INVx1_ASAP7_75t_L
xq_load24 vss vdd q24 q_load24 INVx1_ASAP7_75t_L
xq_load25 vss vdd q25 q_load25 INVx1_ASAP7_75t_L
xq_load26 vss vdd q26 q_load26 INVx1_ASAP7_75t_L
xq_load27 vss vdd q27 q_load27 INVx1_ASAP7_75t_L
xq_load28 vss vdd q28 q_load28 INVx1_ASAP7_75t_L
xq_load29 vss vdd q29 q_load29 INVx1_ASAP7_75t_L
xq_load30 vss vdd q30 q_load30 INVx1_ASAP7_75t_L
xq_load31 vss vdd q31 q_load31 INVx1_ASAP7_75t_L
xq_load32 vss vdd q32 q_load32 INVx1_ASAP7_75t_L
xq_load33 vss vdd q33 q_load33 INVx1_ASAP7_75t_L
xq_load34 vss vdd q34 q_load34 INVx1_ASAP7_75t_L
xq_load35 vss vdd q35 q_load35 INVx1_ASAP7_75t_L
xq_load36 vss vdd q36 q_load36 INVx1_ASAP7_75t_L
xq_load37 vss vdd q37 q_load37 INVx1_ASAP7_75t_L
xq_load38 vss vdd q38 q_load38 INVx1_ASAP7_75t_L
xq_load39 vss vdd q39 q_load39 INVx1_ASAP7_75t_L
xfd_load vss vdd div_clk vss fd_load DFFHQNx1_ASAP7_75t_L
