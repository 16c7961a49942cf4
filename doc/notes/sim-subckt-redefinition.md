# Mismatch bench: which copy of a kit cell the runs take

## What was seen

Under signoff every run of the mismatch bench warns `redefinition of .subckt invx1_asap7_75t_l, ignored` and the same for dffhqnx1_asap7_75t_l. The netlist that signoff hands the bench defines both cells twice. Its first lines include the capacitance-only reductions that signoff/lovat.toml declares for the kit cells (`build/kit/cells/*.sp`, written by `sim/spice.py`). Below them, signoff writes the kit's own extracted netlists of the same cells, with their parasitic resistors, because lovat_div and lovat_tdc instantiate them.

## What was checked

`signoff sim signoff/lovat.toml mismatch --corner tt` on 76c3ba9 (206.7 CPU-s) gave the same figures as the bench's results table (offset 6.248 ps, nominal zero -4.353 ps, hysteresis 5.034 and 1.747 ps). In its run folder:

- ngspice reads the netlist in order, so the includes come first, and it ignores the later definitions. The runs therefore take the capacitance-only reductions, as every other bench does.
- The bench's own flattening (`cell_library` in `bench/mismatch.py`) appends each included file after the text that includes it, and the last definition of a name wins. It also takes the capacitance-only reductions. Flattened, the inverter gives its two devices and its three capacitors on the pins A, Y and VSS, although the reduction writes the capacitors' nets in lower case.

So the seed runs, the flop decks and the full TDC runs all see the same cells, the declared ones. The warnings remain and do not change a run.
