* wire-load study: every local net at twice its estimate
.param cw=0.30f
