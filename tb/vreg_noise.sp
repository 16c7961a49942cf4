lovat regulator noise at the codes for 4.0 GHz, ladder and LDO with the held DCO as the load
.include header.spice
.include cells.spice
.include ring.params
.include ring.spice

* tap select and bypass from kit buffers; the ladder's other select lines sit at vss
vline_sel sel_level 0 {vdd}
vline_bypass bypass_level 0 0
xline_sel vss vdd sel_level sel_tap BUFx2_ASAP7_75t_L
xline_bypass vss vdd bypass_level bypass BUFx2_ASAP7_75t_L
* ngspice takes a node from the 100th token of an X line on for a parameter of the same name, so the
* ladder's supply node is not called vdd
vladder vdd vdd_ladder 0
.include ladder.spice

* regulator, enabled; the ring is held, and its ballast draws near the running ring's current
vline_ldo ldo_level 0 {vdd}
xline_ldo vss vdd ldo_level ldo_en BUFx2_ASAP7_75t_L
xldo vref ldo_en vreg vdd vss lovat_ldo
ven en_level 0 0

* KLU breaks .noise. A 100 pS shunt on every node lets source stepping through to a true operating point: with
* the held DCO's fine bank driven from vreg, 1 pS left gmin and source stepping failing at ss and the run fell
* back to a transient. Against the 33 Mohm filter resistor the shunt pulls vref down by 0.33% (about 1.7 mV
* at ss), which moves the regulator's bias, not its noise sources.
.options sparse rshunt=1e10

.control
set filetype=ascii
noise v(vreg) vsup dec 20 1e4 1.25e8 1
setplot previous
write vreg.raw
echo lovat_run_complete
.endc
.end
