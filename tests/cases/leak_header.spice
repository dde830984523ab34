* corner tt as signoff writes it, less the models
.temp 25
.param vdd=1.2
