# Off tap switches pull the shared node at the top taps

## What failed

With the bypass's charge drained by the hold switch (regulator-bypass-injection.md), the top tap still missed at ss: one tap down from 127 left vref 0.14 tap below tap 126 four nanoseconds after the bypass opened, and 0.16 tap after the hold switch opened. At the hot fast crossing (ff, 0.665 V, 125 °C) it was 0.10 and 0.09 tap. The bypass's charge was no longer the cause, since vref sat that far off while the hold switch still tied it to the shared node.

## Cause

With one level of selection, all 128 tap switches sit on the shared node. An unselected switch holds its PMOS gate at vdd, and at the top taps its source, on the shared node, is only 0.12 V under vdd. At 125 °C that PMOS conducts in weak inversion, and the 126 taps below the selected one each draw a few nA out of the shared node through it. The selected switch and the string carry that current back, so the shared node sits below its tap. An operating point at tap 126, on a scratch copy of the ladder (1 to 10 CPU-seconds each), gave these offsets of the shared node from tap 126 (tap steps):

| ladder | tt | ss | ff, 0.665 V, 125 °C |
|---|---|---|---|
| one level, tap switch PMOS at 20 nm | -0.001 | -0.121 | -0.114 |
| one level, tap switch PMOS at 40 nm | -0.002 | -0.087 | -0.075 |
| sixteen groups of eight | 0.000 | -0.028 | -0.026 |

A longer PMOS helps too little and costs on-resistance that the 4 ns bypass can't spare.

## Fix

The taps are selected in two levels. Each group of eight tap switches shares a group node, and a group switch joins it to the shared node when one of its eight lines is high (an OR of the eight, built as two four-input NORs and a NAND). On the selected path only 15 group switches and 7 tap switches are off, and the 7 see at most 7 tap steps across them. The tap and group switches are each twice the old tap switch (192 and 96 fins), so a tap sees the old path resistance through the two in series, and the shared node carries 16 switches in place of 128.

An unselected group node has no dc path but through off switches, and the operating point then failed at tt and at -40 °C (gmin and source stepping both failed, and ngspice fell back to its transient operating point, which left vref 63 mV low). A 10 MΩ resistor from each group node to its first tap gives the node its level. Its current, at most 7 tap steps over 10 MΩ, runs through the selected path only, which moves the shared node by under 1 µV.
