mod_dc: whole modulator from power-up, DC input, trim at midscale
* run at ss, 3 V, -40 C, cut to the lines that plasd2.partial reads
.temp -40
.param vdd=3.0
.param vddd=1.08
.param xin=-0.3
.include cells.spice
.param settle     = 32
.param counted    = 8
.param xin        = 0
.end
