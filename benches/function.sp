* Fraquil function: trim search by the tester, then normal mode with the found code
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vsup vdd 0 {vdd}
Vload vload 0 {vdd}

* SCHEDULE
* The first of seven rising tclk edges comes at 10 us and done rises on the seventh. The
* configuration register is loaded 5 us after done, test mode is left 10 us after done, and
* the outputs are read 20 us later. The tester lets go of the pad 3 us after the exit.
.param tclk_period = 8u    $ 125 kHz, the highest tclk that the datasheet states
.param t_done = {10u + 6*tclk_period}
.param t_load = {t_done + 5u}
.param t_exit = {t_done + 10u}
.param t_release = {t_exit + 3u}
.param t_read = {t_exit + 20u}
.csparam t_done = {t_done}
.csparam t_exit = {t_exit}
.csparam t_read = {t_read}
.csparam t_stop = {t_read + 10u}

* PIN DRIVERS
* The tester drops settle with tmode, so the outputs are read as test mode leaves them.
Ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
Vsettle settle_src 0 pwl(0 {vdd} {t_exit} {vdd} {t_exit + 2n} 0)
Vtmode tmode_src 0 pwl(0 0 2u 0 2.002u {vdd} {t_exit} {vdd} {t_exit + 2n} 0)
Vtrst trst_src 0 pwl(0 0 5u 0 5.002u {vdd})
Vtclk tclk_src 0 pulse(0 {vdd} 10u 2n 2n {tclk_period/2} {tclk_period})
Ren en_src en 1k
Rsettle settle_src settle 1k
Rtmode tmode_src tmode 1k
Rtrst trst_src trst_n 1k
Rtclk tclk_src tclk 1k

* TESTER ON THE PAD
* The tester still draws its current as tmode falls, and lets go 3 us later. ipad = 0 is a
* probe that never touched the pad.
.param ipad = 20u
.csparam ipad = {ipad}
Ipad pad 0 pwl(0 0 3u 0 4u {ipad} {t_release} {ipad} {t_release + 1u} 0)
Cpad pad 0 50p
Rpad pad 0 10Meg

* CONFIGURATION REGISTER
* The chip's register, reset at power-up to code 32, takes code_out on the controller's load
* strobe between done and the exit, so leaving test mode changes no code.
Vpor por_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
Vload_code load_src 0 pwl(0 0 {t_load} 0 {t_load + 2n} {vdd} {t_load + 1u} {vdd}
+ {t_load + 1.002u} 0)
Rpor por_src por_n 1k
Rload_code load_src load 1k
Xreg0 load code_out0 por_n 0 0 vdd vdd code_in0 sky130_fd_sc_hd__dfrtp_1
Xreg1 load code_out1 por_n 0 0 vdd vdd code_in1 sky130_fd_sc_hd__dfrtp_1
Xreg2 load code_out2 por_n 0 0 vdd vdd code_in2 sky130_fd_sc_hd__dfrtp_1
Xreg3 load code_out3 por_n 0 0 vdd vdd code_in3 sky130_fd_sc_hd__dfrtp_1
Xreg4 load code_out4 por_n 0 0 vdd vdd code_in4 sky130_fd_sc_hd__dfrtp_1
Xreg5 load code_out5 por_n 0 0 vdd vdd code_in5 sky130_fd_sc_hd__dfstp_1

* CONTROLLER INPUTS
* done and valid each drive one kit input of the chip's controller.
Xdone_load done 0 0 vdd vdd done_b sky130_fd_sc_hd__inv_1
Xvalid_load valid 0 0 vdd vdd valid_b sky130_fd_sc_hd__inv_1

* DUT
Xtop vdd 0 en settle tmode tclk trst_n code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 done valid pad
+ out0 out1 out2 out3 out4 out5 out6 out7
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fraquil

* TRIM WORDS
* Every channel at tc = 0000, the master's own fingers.
Xword vdd 0
+ tc0_0 tc0_1 tc0_2 tc0_3 tc1_0 tc1_1 tc1_2 tc1_3 tc2_0 tc2_1 tc2_2 tc2_3 tc3_0 tc3_1 tc3_2 tc3_3
+ tc4_0 tc4_1 tc4_2 tc4_3 tc5_0 tc5_1 tc5_2 tc5_3 tc6_0 tc6_1 tc6_2 tc6_3 tc7_0 tc7_1 tc7_2 tc7_3
+ fq_tc_word

.include $ROOT/benches/channel_loads.spice

.control
set num_threads=1
* KLU takes about 40% off the search transient here, with the same figures. The deck runs
* no .noise, which KLU breaks.
option klu

* The search needs no tighter tolerance than the simulator's default, and the project-wide
* 1e-4 doubles its CPU time.
option reltol=1e-3
save v(vdd) v(pad) v(code_in0) v(code_in1) v(code_in2) v(code_in3) v(code_in4) v(code_in5) v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(done) v(valid) v(xtop.xbias.xarray.vgm) v(xtop.xbias.xarray.vgf) v(out0) v(out7) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)
tran 50n $&t_stop

* FOUND CODE
meas tran supply find v(vdd) at=$&t_read
let code = 0
foreach bit 0 1 2 3 4 5
  meas tran level find v(code_out$bit) at=$&t_read
  if level > supply/2
    let code = code + 2^$bit
  end
end
meas tran done_level find v(done) at=$&t_read
meas tran valid_level find v(valid) at=$&t_read
print code
if valid_level > supply/2
  echo "valid = 1"
else
  echo "valid = 0"
end

* REGISTER
* The register holds its reset code at done and the found code at the exit.
let reset_code = 0
let loaded = 0
foreach bit 0 1 2 3 4 5
  meas tran level find v(code_in$bit) at=$&t_done
  if level > supply/2
    let reset_code = reset_code + 2^$bit
  end
  meas tran level find v(code_in$bit) at=$&t_exit
  if level > supply/2
    let loaded = loaded + 2^$bit
  end
end
print reset_code
print loaded

* OUTPUTS
* Each output is judged against the tester's current, which the search copies.
let target_ua = ipad*1e6
let worst = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran current avg i(vs$k) from=$&t_read to=$&t_stop
  let ua = -current*1e6
  echo "i$k = $&ua"
  if target_ua > 0.001
    let error = abs(ua - target_ua)/target_ua*100
    if error > worst
      let worst = error
    end
  end
end

* EXIT WITH THE PAD HELD
meas tran pad_low min v(pad) from=$&t_exit to=$&t_stop
let pad_min_mv = pad_low*1000
echo "pad_min_mv = $&pad_min_mv"
let departure = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran final avg i(vs$k) from=$&t_read to=$&t_stop
  meas tran highest max i(vs$k) from=$&t_exit to=$&t_read
  meas tran lowest min i(vs$k) from=$&t_exit to=$&t_read
  let above = abs(highest - final)/abs(final)*100
  let below = abs(lowest - final)/abs(final)*100
  if above > departure
    let departure = above
  end
  if below > departure
    let departure = below
  end
end
echo "exit_departure_pct = $&departure"

* FILTER CHECK
meas tran vgm avg v(xtop.xbias.xarray.vgm) from=$&t_read to=$&t_stop
meas tran vgf avg v(xtop.xbias.xarray.vgf) from=$&t_read to=$&t_stop
let offset_mv = (vgf - vgm)*1000
print offset_mv
if done_level < supply/2
  echo "function: the search did not finish"
else
  if abs(loaded - code) > 0.5
    echo "function: the register holds $&loaded at the exit, not the found code"
  else
    if abs(offset_mv) > 1 or vgf < 0 or vgf > supply or vgm < 0 or vgm > supply
      echo "function: filter node outside its range, no figure"
    else
      if target_ua < 0.001
        echo "function: no pad current, so no target and no error figure"
      else
        echo "error_pct = $&worst"
      end
    end
  end
end
.endc
.end
