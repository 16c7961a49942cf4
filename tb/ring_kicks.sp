lovat ring kicks: small charges on ring3 at a new phase every few periods
.include header.spice
.include cells.spice
.include ring.params
.include ring.spice
.include kicks.spice

* A stiff vreg, so that a kick's phase shift is the ring's own and not the regulator's.
vreg_level vreg 0 {p_vreg}

* The ring is held through the operating point and released at 100 ps.
ven en_level 0 pwl(0 0 100p 0 120p {vdd})

.options klu
.tran 1p {p_tstop} 0 {p_tmax}

.control
* transient power-up: where gmin and source stepping fail, the supplies ramp over 2 ns with the ring held by en (doc/notes/op-fallback.md)
optran 1 1 1 20p 20n 2n
run
wrdata ring.txt v(xdco.ring1) v(xdco.ring2) v(xdco.ring3) v(xdco.ring4) v(xdco.ring5)
echo lovat_run_complete
quit
.endc
.end
