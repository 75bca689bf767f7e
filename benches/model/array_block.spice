* The array alone at the corner, fed from a reference, with a load on every output
* SUPPLIES AND PINS
Vsup vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsettle settle_src 0 0
Rsettle settle_src settle 1k

* MASTER AND CASCODE BIAS FEED
* As in the array's own noise bench: a reference into a PMOS diode, copied by cascoded PMOS
* pairs, 20 uA into iin and 5 uA into icas. The reference also carries the ac probe of the
* filter's transfer and names the input of .noise.
Iref pg 0 dc 20u ac 1
Ibias pcas 0 2u
XMR pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF pm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMFC iin_feed pcas pm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMI pi pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIC icas_feed pcas pi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Viin iin_feed iin 0
Vicas icas_feed icas 0

Xarray vdd 0 en settle iin icas out0 out1 out2 out3 out4 out5 out6 out7 tout fq_array

* TEST UNIT LOAD
* The deck adds the channel loads with their sense sources.
Xtload tout vload fq_channel

* Each sense current becomes a voltage of 1 V per ampere for .noise.
Hsense0 sense0 0 vs0 1
Hsense1 sense1 0 vs1 1
Hsense2 sense2 0 vs2 1
Hsense3 sense3 0 vs3 1
Hsense4 sense4 0 vs4 1
Hsense5 sense5 0 vs5 1
Hsense6 sense6 0 vs6 1
Hsense7 sense7 0 vs7 1
