* Static code_in drivers for benches without the search, set by dc_trim.script
.param code = 32
.param round = 1
Vc0 c0_src 0 {(floor(code/1) - 2*floor(code/2))*vdd}
Vc1 c1_src 0 {(floor(code/2) - 2*floor(code/4))*vdd}
Vc2 c2_src 0 {(floor(code/4) - 2*floor(code/8))*vdd}
Vc3 c3_src 0 {(floor(code/8) - 2*floor(code/16))*vdd}
Vc4 c4_src 0 {(floor(code/16) - 2*floor(code/32))*vdd}
Vc5 c5_src 0 {(floor(code/32) - 2*floor(code/64))*vdd}
Vcrnd crnd_src 0 {round*vdd}
Rc0 c0_src c0 1k
Rc1 c1_src c1 1k
Rc2 c2_src c2 1k
Rc3 c3_src c3 1k
Rc4 c4_src c4 1k
Rc5 c5_src c5 1k
Rcrnd crnd_src crnd 1k

* TEMPERATURE PROBE
* ngspice keeps no variable with the run's .temp, so a behavioural source reports it for
* dc_trim.script, which trims at 27 C and then returns to it.
Btemp corner_temp 0 v=temper
