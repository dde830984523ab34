* corner tt as signoff writes it, less the models and the supply
.temp 27
