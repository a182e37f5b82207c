FRAME-NULL rejection case
.param vcm_in=0.9
