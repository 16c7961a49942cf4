# LDO out of regulation at the top tap with the DCO as load

## What failed

Loaded by lovat_dco in place of the old stand-in ring, the LDO fell out of regulation at the top tap. The figures come from tb/ldo.sp with the old LDO (`.venv/bin/python -m sim.deck tb/ldo.sp --corner ss --out build/runs/regulator/ldo-ss-2`, and the same at tt).

| figure at tap 127 | ss, band 0 | tt, band 3 |
|---|---|---|
| ring current (mA) | 9.94 | 15.9 |
| vreg minus vref (mV) | −5.3 | −4.9 |
| gain of a 10 mV vref step | 0.75 | 0.84 |
| rejection at 10 MHz, ring running (dB) | 19.0 | 20.6 |
| pair gm (mS) | 5.2 | 7.6 |

vreg met the 545 mV headroom limit at ss only because the pass device had dropped out of saturation.

## Cause

The stand-in drew 3.9 mA at the top tap, while the DCO draws 10 mA at ss and 16 mA at tt in band 3, which is the band nearest 4 GHz at that tap. At that current the 9600-fin pass device leaves weak inversion, and 120 mV of dropout no longer saturates it. Its gds then carries vdd straight to vreg, and the loop has no gain left to fight it. The pair's gm at ss was short as well, because the pair ran in moderate inversion at 125 °C.

## Fix

- The pass device is 51200 fins at 40 nm, so it stays in weak inversion up to 16 mA.
- The mirror grew to 1500 fins a side to keep its Vsg near the pass device's.
- The pair is 300 fins at 30 nm, with a tail of 540 fins (about 1.1 mA at ss). Its gate area stays near the old pair's, because its gate current flows through the vref filter resistor.
- The feedback device has 320 fins against 300 for the reference device. That puts vreg about 2 mV below vref at the top tap at ss and leaves room under the 545 mV limit.
- The gate capacitor to vdd went from 20 pF to 2 pF. The pass device's own gate capacitance, mostly to its source at vdd, now does most of that job, and the smaller total raises the loop gain at 10 MHz.

After the fix the top tap at ss gives vreg = 543.5 mV, a step gain of 0.99 and 41.0 dB of rejection at 10 MHz with the ring running (build/runs/regulator/ldo-ss-6). The other figures are in regulator-design.md.
