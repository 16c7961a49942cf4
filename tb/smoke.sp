lovat smoke bench
.include header.spice
.include cells.spice
vsup vdd 0 {vdd}
vss vss 0 0
vin a 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)
xinv vss vdd a y INVx1_ASAP7_75t_L
cl y 0 {1f*cfac}
.tran 1p 2n 0 1p
.meas tran tpd trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.control
run
echo lovat_run_complete
* ends here, or batch mode runs the deck's analyses a second time for its .meas lines
quit
.endc
.end
