* corner tt as signoff writes it, less the models and the temperature
.param vdd=1.2
