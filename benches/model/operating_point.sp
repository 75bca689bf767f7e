* Model operating point: the bias blocks in normal mode at the trimmed code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $FIXTURE
.include $ROOT/benches/model/blocks.spice
.include $ROOT/benches/code_sources.spice
.param code = $CODE
.param round = 1

* SUPPLIES AND PINS
Vsup vdd 0 {vdd}
Vload vload vdd 0
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsettle settle_src 0 0
Rsettle settle_src settle 1k
Vtmode tmode_src 0 0
Rtmode tmode_src tmode 1k
Rpad pad 0 10Meg

* BLOCKS
Xblocks vdd 0 en settle tmode c0 c1 c2 c3 c4 c5 crnd pad cmp im_dac im_array icas_dac
+ icas_array tout tin out0 out1 out2 out3 out4 out5 out6 out7 fq_model_blocks
Vim im_dac im_array 0
Vicas icas_dac icas_array 0
Vtest tin tout 0
.include $ROOT/benches/channel_loads.spice

* R_F COPY
* The same segments between two sources near vgm give R_f at the corner.
$RF_COPY
Xrf_copy rf_a rf_b 0 fq_rf_copy
Vrf_a rf_a 0 0.9
Vrf_b rf_b 0 0.89

* Every analysis here is an operating point or a .dc, which KLU solves several times faster
* than the default solver. These decks run no .noise, which KLU breaks.
.options klu

.control
set num_threads=1
set transistors = ( $TRANSISTORS )
set resistors = ( $RESISTORS )
set nodes = ( $NODES )
set ports = ( $PORTS )
op
let level = v(xblocks.xarray.vgm)
let high = level + 0.05
let low = level - 0.05
alter vrf_a dc = $&high
alter vrf_b dc = $&low
op

* FILTER AND FEEDS
let value = (v(rf_a) - v(rf_b))/i(vrf_b)
echo "rf_ohm = $&value"
let value = v(xblocks.xarray.vgm)
echo "vgm_normal = $&value"
let value = v(xblocks.xarray.vgf)
echo "vgf_normal = $&value"
let value = v(im_array)
echo "im_v = $&value"
let value = i(vim)
echo "im_a = $&value"
let value = v(icas_array)
echo "icas_v = $&value"
let value = i(vicas)
echo "icas_a = $&value"
let value = v(tin)
echo "tin_v = $&value"
foreach k 0 1 2 3 4 5 6 7
  let value = -i(vs$k)*1e6
  echo "i_normal_$k = $&value"
end

* DEVICES
foreach node $nodes
  let value = v(xblocks.xarray.{$node})
  echo "v_{$node} = $&value"
end
foreach node $ports
  let value = v({$node})
  echo "v_{$node} = $&value"
end
foreach device $transistors
  foreach quantity gm gmbs gds id vgs vds vbs css cdd cgg capbs capbd
    let value = @m.xblocks.xarray.{$device}.msky130_fd_pr__nfet_01v8[{$quantity}]
    echo "{$quantity}_{$device} = $&value"
  end
end
foreach strip $resistors
  let head = @r.xblocks.xarray.{$strip}.rhead[resistance]
  let body = @r.xblocks.xarray.{$strip}.rbody[resistance]
  let value = head + body
  echo "r_{$strip} = $&value"
end
.endc
.end
