* test header
.temp 27
.param vdd=1.2
.param vddb=1.2
