# Lock stayed asserted through a reference outage

## What failed

The loop core runs on ref_clk, so when the reference stops its lock flop keeps its last value. In the first `lovat_top` the lock pin was that flop, and STATUS took lock from the status snapshot, whose handshake also stops with ref_clk. Lock therefore read high for the whole outage. The first fix set STATUS lock_lost when ref_lost rose while the last snapshot showed lock. `tests/logic/top_tb.sv` then stopped the reference right after lock was asserted, and STATUS read 0x404615e4: ref_lost set, lock_lost clear. The snapshot that would have carried lock was still on its way when ref_clk stopped.

## Cause

Lock reached pclk only through the snapshot, which is refreshed every 80 ns at best and freezes with ref_clk.

## Fix

The lock pin of `lovat_top` is the core's lock gated by the watchdog's flag on div_clk, so it falls 37 div_clk cycles after the last reference edge in `top_tb`. In the register block, lock crosses into pclk through its own two flops, the STATUS lock bit reads 0 while ref_lost is set, and ref_lost rising while that synchronised lock is high sets lock_lost. The core still reports the loss itself when the reference returns and it leaves lock.
