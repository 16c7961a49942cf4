# Wide ports in the d_cosim shim

## What failed

The first build of `lovat_cosim` with ngspice's `vlnggen` stopped in the C++ compile of the stock `verilator_shim.cpp`. Verilator declares `din[143:0]` and `dout[168:0]` as wide ports (`VL_DATA(W, din, 143, 0, 5)` in the generated `inputs.h`), and the stock shim's macros take four arguments and shift a plain `int`. A port of 33 to 64 bits would compile, but the shift of a plain `int` cannot reach its bits above 31.

## Cause

The stock shim was written for ports of at most 32 bits. Our wrapper must keep one input and one output vector, because vlnggen orders several ports by Verilator's header, not by the source.

## Fix

`rtl/cosim/verilator_shim.cpp` replaces the stock shim. Its macros take the optional word count and read and write bits through helpers for every Verilator port type, including `VlWide`. `rtl/build_cosim.sh` copies it, with ngspice's headers, into `build/cosim/work/shim` and puts that folder first on ngspice's `sourcepath` through a `.spiceinit`, so vlnggen itself still drives Verilator and the link. Two other changes come with it. Bit k of a port is position k on the instance line (the stock shim counts from the most significant bit), and every output is reported at the first step, so that no `dac_bridge` starts at `out_undef`. The context is also kept for the whole run, where the stock shim frees it at the end of set-up.
