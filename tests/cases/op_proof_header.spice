* stand-in header: no kit models
.param vdd=1.2
