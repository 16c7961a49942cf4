# Model: the bench's landing kick made the divider skip an edge at ss

## What failed

The blocks bench at ss on commit 50d111c stopped in its preset case: `preset_+0.1pct_-60ps: the restart landed at 189.8 ps, not -60`. The same case landed at -60.00 ps at tt and ff. 189.8 ps is -60 ps plus one DCO period at 4.004 GHz.

## Cause

The model's track-start case moves the first divided edge after the restart to its landing by a phase kick of the DCO (`model.dco.kick` in `model/lovat_model_tb.sv`). A negative kick was taken at up to 40% of a half period an edge, so for a few edges the DCO model ran up to 1.67 times fast: 6.7 GHz from 4.0 GHz. The divider model loses every other pulse above `div_fmax`, which is 5.23 GHz at ss (8.1 at tt, 12.7 at ff), so at ss it skipped one clock and counted its edge one DCO period late. The DCO files of the earlier commits needed a smaller kick at ss, which stayed under the limit.

## Fix

The DCO model takes a negative kick at most 10% of a half period an edge, so a period shortens by at most 10% and stays under the divider's limit, which the blocks bench writes at 1.2 times the top code's frequency or above. At N = 16 the 30 half periods before the counted edge still take up to 375 ps, against at most 219 ps that the landings need (the divider's measured spread at tt). With that change, `.venv/bin/python -m model.run --case preset_lock` on the parameter files of 50d111c gave lock within 20 ps by 72.0, 68.0 and 76.0 ns and 6.85, 6.19 and 4.32 ps after 160 ns at ss, tt and ff, every landing within 0.01 ps of its target.
