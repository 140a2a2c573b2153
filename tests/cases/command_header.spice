* a header as signoff writes it, without models
.temp 27
.param vdd=1.2
