* Fraquil function: trim search by the tester, then normal mode with the found code
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vsup vdd 0 {vdd}
Vload vload 0 {vdd}

* PIN DRIVERS
* The tester drops settle with tmode, so the outputs are read as test mode leaves them.
Ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
Vsettle settle_src 0 pwl(0 {vdd} 80u {vdd} 80.002u 0)
Vtmode tmode_src 0 pwl(0 0 2u 0 2.002u {vdd} 80u {vdd} 80.002u 0)
Vtrst trst_src 0 pwl(0 0 5u 0 5.002u {vdd})
Vtclk tclk_src 0 pulse(0 {vdd} 10u 2n 2n 5u 10u)
Ren en_src en 1k
Rsettle settle_src settle 1k
Rtmode tmode_src tmode 1k
Rtrst trst_src trst_n 1k
Rtclk tclk_src tclk 1k

* TESTER ON THE PAD
* The tester lets go of the pad before tmode falls.
Ipad pad 0 pwl(0 0 3u 0 4u 20u 77u 20u 78u 0)
Cpad pad 0 50p
Rpad pad 0 10Meg

* CONFIGURATION REGISTER
* The found code is copied back to code_in, as the chip's register will hold it.
Xreg0 code_out0 0 0 vdd vdd code_in0 sky130_fd_sc_hd__buf_1
Xreg1 code_out1 0 0 vdd vdd code_in1 sky130_fd_sc_hd__buf_1
Xreg2 code_out2 0 0 vdd vdd code_in2 sky130_fd_sc_hd__buf_1
Xreg3 code_out3 0 0 vdd vdd code_in3 sky130_fd_sc_hd__buf_1
Xreg4 code_out4 0 0 vdd vdd code_in4 sky130_fd_sc_hd__buf_1
Xreg5 code_out5 0 0 vdd vdd code_in5 sky130_fd_sc_hd__buf_1

* DUT
Xtop vdd 0 en settle tmode tclk trst_n code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 done pad
+ out0 out1 out2 out3 out4 out5 out6 out7 fraquil

.include $ROOT/benches/channel_loads.spice

.control
set num_threads=1
save v(vdd) v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(done) v(xtop.xbias.xarray.vgm) v(xtop.xbias.xarray.vgf) v(out0) v(out7) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)
tran 50n 140u

* FOUND CODE
meas tran supply find v(vdd) at=130u
let code = 0
foreach bit 0 1 2 3 4 5
  meas tran level find v(code_out$bit) at=130u
  if level > supply/2
    let code = code + 2^$bit
  end
end
meas tran done_level find v(done) at=130u
print code

* OUTPUTS
let worst = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran current avg i(vs$k) from=130u to=140u
  let ua = -current*1e6
  echo "i$k = $&ua"
  let error = abs(ua - 20)/20*100
  if error > worst
    let worst = error
  end
end

* FILTER CHECK
meas tran vgm avg v(xtop.xbias.xarray.vgm) from=130u to=140u
meas tran vgf avg v(xtop.xbias.xarray.vgf) from=130u to=140u
let offset_mv = (vgf - vgm)*1000
print offset_mv
if done_level < supply/2
  echo "function: the search did not finish"
else
  if abs(offset_mv) > 1 or vgf < 0 or vgf > supply or vgm < 0 or vgm > supply
    echo "function: filter node outside its range, no figure"
  else
    echo "error_pct = $&worst"
  end
end
.endc
.end
