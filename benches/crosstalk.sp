* Fraquil crosstalk from a change of channel 3's trim word into the other outputs
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* STEP TIMES
* Channel 3's word steps 0000, 0111, 1000, 0000 with settle raised for 10 us at each step, then
* the same three steps again with settle held low.
.param first = 2u
.param spacing = 12u
.param hold = 10u
.param edge = 2n
.param t1 = {first}
.param t2 = {first + spacing}
.param t3 = {first + 2*spacing}
.param t4 = {first + 3*spacing}
.param t5 = {first + 4*spacing}
.param t6 = {first + 5*spacing}
.csparam first = {first}
.csparam spacing = {spacing}
.csparam hold = {hold}

* SUPPLIES AND PINS
Vsup vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsettle settle_src 0 dc 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd} {t1 + hold} {vdd} {t1 + hold + edge} 0
+ {t2} 0 {t2 + edge} {vdd} {t2 + hold} {vdd} {t2 + hold + edge} 0
+ {t3} 0 {t3 + edge} {vdd} {t3 + hold} {vdd} {t3 + hold + edge} 0)
Rsettle settle_src settle 1k

* CHANNEL 3 TRIM WORD
* Bits 0 to 2 are high for 0111, bit 3 for 1000. Each bit reaches its pin through a kit buffer.
Vword_low word_low 0 dc 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd} {t2} {vdd} {t2 + edge} 0
+ {t4} 0 {t4 + edge} {vdd} {t5} {vdd} {t5 + edge} 0)
Vword_high word_high 0 dc 0 pwl(0 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} 0
+ {t5} 0 {t5 + edge} {vdd} {t6} {vdd} {t6 + edge} 0)
Rword0 word_low word0 1k
Rword1 word_low word1 1k
Rword2 word_low word2 1k
Rword3 word_high word3 1k
Xbuf0 word0 0 0 vdd vdd tc3_0 sky130_fd_sc_hd__buf_2
Xbuf1 word1 0 0 vdd vdd tc3_1 sky130_fd_sc_hd__buf_2
Xbuf2 word2 0 0 vdd vdd tc3_2 sky130_fd_sc_hd__buf_2
Xbuf3 word3 0 0 vdd vdd tc3_3 sky130_fd_sc_hd__buf_2

* DUT
* Every other channel stays at tc = 0000.
Xdut vdd 0 en settle c0 c1 c2 c3 c4 c5 crnd out0 out1 out2 out3 out4 out5 out6 out7
+ 0 0 0 0 0 0 0 0 0 0 0 0 tc3_0 tc3_1 tc3_2 tc3_3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fq_static_top
.include $ROOT/benches/channel_loads.spice

.control
set num_threads=1
set array = xdut.xarray
set supply_sources = ( vsup vload ven )
source $ROOT/benches/dc_trim.script

* TRANSIENT
* It starts from the operating point at the trimmed code, where R_f carries no current, so the
* line is settled without the millisecond that the filter would take from enable.
let stop_time = first + 5*spacing + hold
set stop = $&stop_time
save vs0#branch vs1#branch vs2#branch vs3#branch vs4#branch vs5#branch vs6#branch vs7#branch
+ xdut.xarray.vgf xdut.xarray.vgm
tran 20n $stop 0 50n

* STEPS
* Each output is averaged over 0.5 us before its step and over 0.5 us before settle falls, which
* is also 10 us after the step when settle stays low.
compose expected values 1.175 0.8 1 1.175 0.8 1
set word_ok = 1
let settle_worst = 0
let bare_worst = 0
let peak_worst = 0
foreach step 1 2 3 4 5 6
  let step_time = first + ($step - 1)*spacing
  let before_from = step_time - 0.5e-6
  let after_to = step_time + hold
  let after_from = after_to - 0.5e-6
  let step_worst = 0
  foreach k 0 1 2 4 5 6 7
    meas tran base avg i(vs$k) from=$&before_from to=$&step_time
    meas tran judged avg i(vs$k) from=$&after_from to=$&after_to
    let change = abs(judged - base)/abs(base)*100
    if change > step_worst
      let step_worst = change
    end
    if $step > 3
      meas tran high max i(vs$k) from=$&step_time to=$&after_to
      meas tran low min i(vs$k) from=$&step_time to=$&after_to
      let peak = max(abs(high - base), abs(low - base))/abs(base)*100
      if peak > peak_worst
        let peak_worst = peak
      end
    end
  end
  echo "step{$step}_pct = $&step_worst"
  if $step > 3
    if step_worst > bare_worst
      let bare_worst = step_worst
    end
  else
    if step_worst > settle_worst
      let settle_worst = step_worst
    end
  end

  * Channel 3 must follow its word within a step, or the bench has judged nothing.
  meas tran own avg i(vs3) from=$&after_from to=$&after_to
  if $step = 1
    meas tran own_default avg i(vs3) from=$&before_from to=$&step_time
  end
  let ratio = own/own_default
  echo "channel3_ratio{$step} = $&ratio"
  if abs(ratio - expected[$step - 1]) > 0.025
    set word_ok = 0
    echo "channel 3 at $&ratio of its default after step $step"
  end
end

* FILTER AT THE END
let end_from = $stop - 0.5e-6
meas tran vgf_end avg v(xdut.xarray.vgf) from=$&end_from to=$stop
meas tran vgm_end avg v(xdut.xarray.vgm) from=$&end_from to=$stop
let end_offset_mv = (vgf_end - vgm_end)*1000
if abs(end_offset_mv) > 1
  set filter_ok = 0
end
let line_low = min(vecmin(v(xdut.xarray.vgf)), vecmin(v(xdut.xarray.vgm)))
let line_high = max(vecmax(v(xdut.xarray.vgf)), vecmax(v(xdut.xarray.vgm)))
if line_low < 0 or line_high > $corner_supply
  set filter_ok = 0
  echo "filter node outside the rails in the transient"
end
echo "end_offset_mv = $&end_offset_mv"

if $filter_ok = 1 and $word_ok = 1
  echo "settle_pct = $&settle_worst"
  echo "bare_pct = $&bare_worst"
  echo "bare_peak_pct = $&peak_worst"
end
.endc
.end
