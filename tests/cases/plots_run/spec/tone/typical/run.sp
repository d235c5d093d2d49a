* deck excerpt
.param vdd=1.2
