* tt_025C_1v80 without the kit's models
.temp 25
.param vdd=1.8
