# Regulator noise deck: no operating point at ss with the reworked DCO

## What failed

The blocks bench at ss on commit 50d111c stopped in its jitter part: `vreg_noise.sp: ngspice printed 'Error'`. In `tb/vreg_noise.sp` (ladder, LDO and the held DCO as the load, `.options sparse rshunt=1e12`) dynamic gmin, true gmin and source stepping all failed, with singular matrices at the internal nodes of the fine bank's capacitors (`n.xdco.nfine_t6d#t` and others). ngspice then fell back to a transient operating point, which stopped with 'timestep too small', and the noise analysis did not run.

## Cause

The DCO of that commit drives every fine capacitor's gate or channel from an inverter on vreg, where the first cut had them on kit buffers on vdd behind RC filters. While the ring is held, the lower capacitors' gates and the upper capacitors' channels hang on vreg through the drivers, and vreg itself is what the operating point is solving for. The 1 pS shunt on every node was too weak to make those nodes well defined during the stepping. KLU, which finds this operating point in the ripple ac deck, does not run `.noise` in ngspice 45.

## Fix

`rshunt=1e10` (100 pS on every node). Source stepping then completes and the noise analysis runs from a true operating point (the log says 'Source stepping completed'). Against the ladder's 33 Mohm filter resistor the shunt pulls vref down by about 0.33%. On the ss deck of 50d111c, run by hand with ngspice in the bench's folder, vreg's noise with the held DCO's devices left out was 46.8 nV/rtHz at 100 kHz, of which 41.9 from the off bypass PMOS, against 48.6 and 46.6 on the first cut's DCO (`jitter-vreg-bypass` in signoff/pending).
