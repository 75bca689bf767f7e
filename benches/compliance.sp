* Fraquil output compliance: every output forced from 0.5 to 1.3 V at the trimmed code, at three trim words
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU takes about 40% off this deck's run time. The deck runs no .noise, which KLU breaks.
.options klu

* TRIM WORD
* The search runs at tc_applied = 0 (0000), as on the tester, and each word under test is
* applied to every channel after it.
.param tc_applied = 0

Vsup vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsettle settle_src 0 0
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
set wr_vecnames
set wr_singlescale
foreach word 0 8 7
  if $word = 0
    set figure = change_pct
  end
  if $word = 8
    set figure = change_tc_low_pct
  end
  if $word = 7
    set figure = change_tc_high_pct
  end
  alterparam tc_applied = $word
  reset
  op
  set filter_ok = $search_ok
  source $ROOT/benches/filter_check.script

  * word reaches the outputs within half a step
  let signed_tc = $word - 16*floor($word/8)
  let word_nominal = 1 + 0.025*signed_tc
  let word_ratio = -(i(vs0)+i(vs1)+i(vs2)+i(vs3)+i(vs4)+i(vs5)+i(vs6)+i(vs7))/8*1e6/$default_current
  echo "word_ratio_tc$word = $&word_ratio"
  set word_ok = 1
  if abs(word_ratio - word_nominal) > 0.0125
    set word_ok = 0
    echo "word check failed at tc $word: $&word_ratio of the trimmed current"
  end

  * OUTPUT SWEEP
  * Each sense source is set to its load's drop at the operating point, so that every output
  * sits at vload, and one sweep of vload moves all eight outputs from 0.5 to 1.3 V. The
  * outputs share only gate lines, which draw no DC current, so each output carries what it
  * would carry if it moved alone.
  set base_plot = $curplot
  let nominals = vector(8)
  foreach k 0 1 2 3 4 5 6 7
    let nominals[$k] = -i(vs$k)
    let drop = v(vload) - v(l$k)
    alter vs$k dc = $&drop
  end
  dc vload 0.5 1.3 0.05
  set worst = 0
  foreach k 0 1 2 3 4 5 6 7
    let current = -i(vs$k)
    wrdata compliance_tc{$word}_out{$k}.data v(out$k) current
    let span = v(out$k)
    let low_end = span[0]
    let high_end = span[length(span) - 1]
    if abs(low_end - 0.5) > 2m or abs(high_end - 1.3) > 2m
      set word_ok = 0
      echo "out$k swept from $&low_end to $&high_end V"
    end
    let change = (vecmax(current) - vecmin(current))/{$base_plot}.nominals[$k]*100
    echo "change{$k}_tc$word = $&change"
    if change > $worst
      set worst = $&change
    end
  end
  if $filter_ok = 1 and $word_ok = 1
    echo "$figure = $worst"
  end
end
.endc
.end
