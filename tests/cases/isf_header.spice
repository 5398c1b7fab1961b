* isf_header: the stand-in cells' corner (no kit)
.option method=trap
.temp 25
.param vdd=0.7
.param kr=1.0
.param kc=1.0
.param cw=0.15f
.param cspine=50f
