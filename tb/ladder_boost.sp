lovat bypass gate boosted above vdd
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* the bypass and hold switches (192 fins) at tap 127, with 1 mV across to read their off resistance
vtap tap 0 {0.8205*vdd}
vacross vref tap 1m
Nswitch vref gate tap vdd pmos_lvt l=20n nfin=8 nf=24

* gate precharged to vdd while pre is low, then lifted by a capacitor whose plate steps from vss to vdd
* The precharge PMOS has its body on the gate node, so that its drain junction is never forward biased.
vpre pre 0 pwl(0 0 1n 0 1.02n {vdd})
vkick kick 0 pwl(0 0 1.5n 0 1.52n {vdd})
Npre gate pre vdd gate pmos_lvt l=20n nfin=2
cboost gate kick {100f*cfac}
cw_gate gate vss {cw*cfac}

.control
set noaskquit
option abstol=1e-14
tran 10p 20u 0 5n
foreach at 1.2n 3n 100n 1u 10u 20u
  meas tran gate_v find v(gate) at=$at
  meas tran switch_i find i(vacross) at=$at
  let boost_mv = (gate_v - v(vdd)[0])*1000
  let off_mohm = 1m/abs(switch_i)/1e6
  echo boost_mv_at_$at = $&boost_mv
  echo off_mohm_at_$at = $&off_mohm
end
echo lovat_run_complete
.endc
.end
