# FD: a log2m write inside a window

## What failed

A write of FD.log2m from 8 to 9 or to 7 while a window ran dropped lock, and the same write during a re-entry's drift measurement sent a re-entry that belonged at the PI alone to the SAR. The logic bench's cases `fd_log2m_8_to_9_in_lock` and `fd_log2m_8_to_7_in_lock` lost lock once each, and `fd_log2m_8_to_9_in_measure` and `fd_log2m_8_to_7_in_measure` each ran one full search, on the RTL of a560994.

## Cause

`lovat_fd` loaded its timer from log2m at the window's start but compared the count with a target taken from the live log2m, and with the live deadzones in the sequencer. A 256-cycle count held against a target of 512 (or 128) reads a distance of 256 (or 128), far beyond `fd_outer`, so `lost_fd` ended lock in TRACK and the measurement took the SAR path. With the FD's reset duty cycle a write lands inside a window about one time in five.

## Fix

The FD latches log2m, `fd_deadzone` and `fd_outer` at the start of every window and takes its timer, its target and its comparisons from the latch. It hands the sequencer two flags, within the deadzone and past the outer deadzone, in place of the distance. A write to FD now takes effect at the next window. The search's own reading of `fd_deadzone` between its trials is unchanged.

On the RTL of 5724f82 the four cases hold lock or re-enter at the PI alone, and `fd_tb` reads 256 counts inside the deadzone for windows written from 8 to 9 and 8 to 7 after 100 cycles.
