* header for the mux bench on mux_resistors.spice, which needs no models
.param vdd=1.2
