lovat bypass gate boosted above vdd
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* the bypass and hold switches (192 fins) at tap 127, one with 1 mV across and one with none, so that their
* difference is the off conductance and the second alone is the current that the boosted gate puts into vref
vtap tap 0 {0.8205*vdd}
vacross vref tap 1m
Nswitch vref gate tap vdd pmos_lvt l=20n nfin=8 nf=24
vacross0 vref0 tap 0
Nswitch0 vref0 gate tap vdd pmos_lvt l=20n nfin=8 nf=24

* gate charged from vdd through a PMOS whose gate and body are the gate node, then lifted by a capacitor whose
* plate steps from vss to vdd; once lifted the PMOS holds the node with no gate drive, so only its off current
* (and the switch's own gate current) discharges it
vkick kick 0 pwl(0 0 1.5n 0 1.52n {vdd})
Npre gate gate vdd gate pmos_lvt l=20n nfin=2
cboost gate kick {100f*cfac}
cw_gate gate vss {cw*cfac}

.control
set noaskquit
option abstol=1e-13
tran 10p 20u 0 20n
foreach at 1.2n 3n 10n 100n 1u 10u 20u
  meas tran gate_v find v(gate) at=$at
  meas tran switch_i find i(vacross) at=$at
  meas tran switch_i0 find i(vacross0) at=$at
  let boost_mv = (gate_v - v(vdd)[0])*1000
  let off_mohm = 1m/(abs(switch_i - switch_i0)+1e-24)/1e6
  let into_vref_pa = switch_i0*1e12
  echo at $at boost_mv = $&boost_mv off_mohm = $&off_mohm into_vref_pa = $&into_vref_pa
end
echo lovat_run_complete
.endc
.end
