FRAME-NULL offset test deck
.param reset_length=0.6e-6 cm_step=0
.temp -40.0
.param vdd=1.71
.param cm_step=0.3
.param reset_length=3e-07
