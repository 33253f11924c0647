replica column alone: RBL capacitance at rest at each TM setting
* precharge off and RWL low; RBL is pulled from VDD to VDD/2 in 1 ns and the charge is averaged
* over that swing

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vpreb preb 0 {vdd}
vrwl rwl 0 0
vrbl00 rbl00 0 pwl(0 {vdd} 1n {vdd} 2n {vdd/2})
vrbl01 rbl01 0 pwl(0 {vdd} 1n {vdd} 2n {vdd/2})
vrbl10 rbl10 0 pwl(0 {vdd} 1n {vdd} 2n {vdd/2})
vrbl11 rbl11 0 pwl(0 {vdd} 1n {vdd} 2n {vdd/2})

xtm00 rbl00 rwl preb 0 vdd 0 vdd vdda vdd 0 replica
xtm01 rbl01 rwl preb vdd 0 0 vdd vdda vdd 0 replica
xtm10 rbl10 rwl preb 0 vdd vdd 0 vdda vdd 0 replica
xtm11 rbl11 rwl preb vdd 0 vdd 0 vdda vdd 0 replica

.tran 1p 3n

.meas tran q00 integ i(vrbl00) from=0.5n to=2.5n
.meas tran q01 integ i(vrbl01) from=0.5n to=2.5n
.meas tran q10 integ i(vrbl10) from=0.5n to=2.5n
.meas tran q11 integ i(vrbl11) from=0.5n to=2.5n
.meas tran c_ff_tm00 param='1e15*q00/(vdd/2)'
.meas tran c_ff_tm01 param='1e15*q01/(vdd/2)'
.meas tran c_ff_tm10 param='1e15*q10/(vdd/2)'
.meas tran c_ff_tm11 param='1e15*q11/(vdd/2)'
.end
