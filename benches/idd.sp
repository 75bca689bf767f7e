* Fraquil supply current in normal mode, outputs on their own supply, comparator off, at three trim words
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU speeds up the trim's operating points. The deck runs no .noise, which KLU breaks.
.options klu

* TRIM WORD
* The search runs at tc_applied = 0 (0000), as on the tester, and each word under test is
* applied to every channel after it.
.param tc_applied = 0

* The dc values put the trim's operating points in normal mode with the core enabled.
Vsup vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_src 0 dc {vdd} pwl(0 0 1u 0 1.002u {vdd})
Ren en_src en 1k
Vsettle settle_src 0 dc 0 pwl(0 {vdd} 11u {vdd} 11.002u 0)
Rsettle settle_src settle 1k
Vtmode tmode_src 0 0
Rtmode tmode_src tmode 1k
Rpad pad 0 10Meg

Xdut vdd 0 en settle tmode c0 c1 c2 c3 c4 c5 crnd pad out0 out1 out2 out3 out4 out5 out6 out7
+ fq_static tc={tc_applied}
.include $ROOT/benches/channel_loads.spice

.control
set num_threads=1
set array = xdut.xbias.xarray
set supply_sources = ( vsup vload ven )
source $ROOT/benches/dc_trim.script

* WORDS UNDER TEST
* mean_ua is the trim's last point, every output at 0000 at the corner. A bad filter point
* during the search voids every word, and a word's own checks void that word alone.
set default_current = $&mean_ua
set search_ok = $filter_ok
foreach word 0 8 7
  if $word = 0
    set figure = normal_ua
  end
  if $word = 8
    set figure = normal_tc_low_ua
  end
  if $word = 7
    set figure = normal_tc_high_ua
  end
  alterparam tc_applied = $word
  reset

  * An operating point could settle the start-up latch either way, so the idle
  * current is read from a transient after power-up.
  tran 20n 60u 0 100n
  meas tran supply avg i(vsup) from=40u to=60u
  meas tran vgm avg v(xdut.xbias.xarray.vgm) from=40u to=60u
  meas tran vgf avg v(xdut.xbias.xarray.vgf) from=40u to=60u
  meas tran rail avg v(vdd) from=40u to=60u
  let outputs = -(i(vs0)+i(vs1)+i(vs2)+i(vs3)+i(vs4)+i(vs5)+i(vs6)+i(vs7))/8*1e6
  meas tran word_ua avg outputs from=40u to=60u
  let normal_ua = -supply*1e6
  let offset_mv = (vgf - vgm)*1000
  echo "filter_offset_mv = $&offset_mv"
  set filter_ok = $search_ok
  if abs(offset_mv) > 1 or vgf < 0 or vgf > rail or vgm < 0 or vgm > rail
    echo "idd: filter node outside its range at tc $word, no figure"
    set filter_ok = 0
  end

  * word reaches the outputs within half a step
  let signed_tc = $word - 16*floor($word/8)
  let word_nominal = 1 + 0.025*signed_tc
  let word_ratio = word_ua/$default_current
  echo "word_ratio_tc$word = $&word_ratio"
  set word_ok = 1
  if abs(word_ratio - word_nominal) > 0.0125
    set word_ok = 0
    echo "word check failed at tc $word: $&word_ratio of the trimmed current"
  end

  if $filter_ok = 1 and $word_ok = 1
    echo "$figure = $&normal_ua"
  end
end
.endc
.end
