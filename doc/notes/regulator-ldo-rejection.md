# LDO supply rejection at the top tap

## What failed

The first LDO cut, with a 5 kΩ bias resistor from vdd, an l=20n OTA and a mirror of 180 fins, rejected vdd by 46.6 dB at the middle tap but only 27.4 dB at 1 MHz with vref = 0.574 V (tap 127 at tt, 126 mV of dropout, 200 Ω load). The budget is 38 dB from 1 to 10 MHz.

## Cause

Two things added up. At 126 mV of dropout a pass device in moderate inversion (Vsg near 0.38 V) has gm/gds of only 2 to 3, so the loop must work hard against the current that vdd pushes through gds. Worse, the OTA did not hold the pass gate at a fixed Vsg. The mirror sat at Vsg = 0.31 V while the pass gate needed 0.25 V, so the two OTA branches were unbalanced. The feedback device ran at only 117 mV of Vds, and its gds turned the mirror node's vdd ripple into output current. Open loop, the pass gate moved about 1.6 times the vdd ripple, where 1.0 would have cancelled it.

## Fix

- The pass device runs in weak inversion (9600 fins at l=40n, Vsg near 0.25 V at 4 mA). There gm/gds stays above 20 at 120 mV of dropout.
- The mirror grew to 600 fins a side so that its Vsg matches the pass device's at the ring's current. The OTA is then balanced and the pass gate follows vdd.
- The pair and mirror use l=40n, which raises the OTA gain (it was 12 with l=20n at tap 127).
- The 20 pF compensation capacitor goes from the pass gate to vdd, not to vss, so the gate follows vdd above the loop bandwidth. A 10 Ω resistor in series with it adds a zero that keeps at least 50° of phase margin down to a 1 mA resistive load.

After these changes a scratch run at tt with a 200 Ω load gave 45.3 dB at 1 MHz and 40.3 dB at 10 MHz at tap 127. The rejection at the top tap still fell with load current, and with the DCO itself as the load the LDO dropped out at the top tap (regulator-ldo-dropout.md).
