lovat spine buffer driven by a recorded clk_dco
.include header.spice
.include cells.spice
.include buffer.params

vsup vdd 0 {vdd}
vss vss 0 0

* clk_dco as a regulator and DCO run recorded it, with the spine buffer's input as its load
.include clk_dco.spice

xbuf clk_dco clk_out vdd vss lovat_buf
cspine clk_out vss {100f*cfac}

.tran 1p {p_tstop} 0 {p_tmax}

.control
run
wrdata spine.txt v(clk_dco) v(clk_out)
echo lovat_run_complete
quit
.endc
.end
