# vref offset from leakage through the filter resistor

## What is seen

With the bypass open, vref settles 3.67 mV below its tap (tap 63 at tt, from the operating point of tb/ladder.sp). That is 2.4 tap steps. The 50 MΩ filter resistor carries about 73 pA. Only two things on vref can draw it: the gate leakage of the LDO's input pair (200 fins at l=40n) and the junction and GIDL leakage of the bypass switch. We have not yet separated the two.

## Why it matters

While the bypass is closed, vref is pulled onto the tap and the offset vanishes. After the bypass opens, vref drifts back to the offset with the filter's time constant (about 100 µs). A one-tap change therefore looks like a step of about 3.4 tap steps at the LDO (measured as `step_lsb` in the transient of tb/ladder.sp), followed by a slow drift of 2.4 steps the other way. The offset is a smooth function of the tap, so vreg stays monotonic, but the handover and its ratio calibration see this drift.

## Options, not yet taken

- A lower filter resistance with a larger capacitor for the same noise. 20 MΩ and 3 pF would keep the noise near 1.5 nV/√Hz at 1 MHz and halve the offset, but the settling time constant grows by half unless the tap switches grow too.
- A smaller input pair, which costs noise margin at 125 °C.
- Holding the bypass closed longer than one reference cycle does not help, because the drift comes back after it opens.
