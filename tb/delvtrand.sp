lovat delvtrand check on one device of each type
.include header.spice
.include cells.spice

* The gate voltage at 1 uA with Vds at the supply, with and without a 10 mV offset. The two differ by the
* offset wherever the offset acts on the threshold alone.
.param offset=0
vdn dn 0 {vdd}
vgn gn 0 0
vdp dp 0 {-vdd}
vgp gp 0 0
Nproben dn gn 0 0 nmos_lvt l=20n nfin=2 delvtrand={offset}
Nprobep dp gp 0 0 pmos_lvt l=20n nfin=2 delvtrand={offset}

.control
let gates = vector(4)*0
let k = 0
foreach planned 0 0.01
  alterparam offset = $planned
  reset
  dc vgn 0 0.7 0.0005
  let current = -i(vdn)
  meas dc vgate when current=1e-6
  let gates[k] = vgate
  dc vgp 0 -0.7 -0.0005
  let current = i(vdp)
  meas dc vgate when current=1e-6
  let gates[k + 1] = vgate
  let k = k + 2
end
let n_shift_mv = (gates[0] - gates[2])*1e3
let p_shift_mv = (gates[3] - gates[1])*1e3
foreach figure n_shift_mv p_shift_mv
  let shown = $figure
  echo $figure = $&shown
end
echo lovat_run_complete
quit
.endc
.end
