* estimated wire load on every local net
.param cw=0.15f
