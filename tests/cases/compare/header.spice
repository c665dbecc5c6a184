* header of a corner run, as signoff writes it
.lib cornerMOSlv.lib mos_ff
.temp 0
.param vdd=1.32
.param dvdd=1.32
