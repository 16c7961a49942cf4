lovat regulator and DCO tuning point
.include header.spice
.include cells.spice
.include loop.params

.include regulator.spice

.options klu
.tran 1p {p_tstop} 0 {p_tmax}

.meas tran clk_dco_held find v(clk_dco) at=0
.meas tran vreg_held find v(vreg) at=0
.meas tran vreg_avg avg v(vreg) from={p_tfrom} to={p_tstop}
.meas tran ivdd avg i(vsup) from={p_tfrom} to={p_tstop}
.control
* transient power-up: where gmin and source stepping fail, the supplies ramp over 2 ns with the ring held by en (doc/notes/op-fallback.md)
optran 1 1 1 20p 20n 2n
run
wrdata clock.txt v(clk_dco) v(vreg) v(fine_t0)
echo lovat_run_complete
* ends here, or batch mode runs the deck's analyses a second time for its .meas lines
quit
.endc
.end
