* Channel loads on out0..out7 from the channel supply vload, with current sense sources
Vs0 out0 l0 0
Vs1 out1 l1 0
Vs2 out2 l2 0
Vs3 out3 l3 0
Vs4 out4 l4 0
Vs5 out5 l5 0
Vs6 out6 l6 0
Vs7 out7 l7 0
Xl0 l0 vload fq_channel
Xl1 l1 vload fq_channel
Xl2 l2 vload fq_channel
Xl3 l3 vload fq_channel
Xl4 l4 vload fq_channel
Xl5 l5 vload fq_channel
Xl6 l6 vload fq_channel
Xl7 l7 vload fq_channel
