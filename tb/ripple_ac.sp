lovat supply ripple, small signal: vdd to vreg through the ladder and the LDO, ring held
.include header.spice
.include cells.spice
.include loop.params

.include regulator.spice

* bench/ripple.py runs this deck with KLU, and with SPARSE where the held ring's operating point fails under KLU
.options sparse rshunt=1e12

.control
* An ac run from the transient fallback's end point has no loop gain in the LDO, so the runner refuses
* it. The fallback is cut to 20 ps so that a refused run costs little.
optran 1 1 1 10p 20p 0
* en is low at time 0, so the operating point and the ac run see the held ring
op
let held = v(clk_dco)
echo clk_dco_held = $&held
ac dec 20 1e6 1e8
wrdata ripple_ac.txt v(vreg)
echo lovat_run_complete
quit
.endc
.end
