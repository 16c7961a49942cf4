lovat ring frozen at one instant of its cycle: noise current into each node
.include header.spice
.include cells.spice
.include ring.params
.include ring.spice
.include frozen.params

vreg_level vreg 0 {p_vreg}
ven en_level 0 {vdd}

* Every ring node is held at its level of the instant, so each device's noise current flows into the
* holding source of its own node. The sense sources turn those currents into volts, 1 V an ampere.
vhold1 xdco.ring1 0 dc {p_hold1} ac 1
vhold2 xdco.ring2 0 dc {p_hold2}
vhold3 xdco.ring3 0 dc {p_hold3}
vhold4 xdco.ring4 0 dc {p_hold4}
vhold5 xdco.ring5 0 dc {p_hold5}
hsense1 sense1 0 vhold1 1
hsense2 sense2 0 vhold2 1
hsense3 sense3 0 vhold3 1
hsense4 sense4 0 vhold4 1
hsense5 sense5 0 vhold5 1

* KLU breaks .noise
.options sparse

.control
set filetype=ascii
* The last argument keeps each device's own spectra in the plot.
foreach node 1 2 3 4 5
  noise v(sense$node) vhold1 dec 2 1e4 1e10 1
  setplot previous
  write node{$node}.raw
end
echo lovat_run_complete
.endc
.end
