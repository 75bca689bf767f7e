* Model blocks at the corner: one mismatch sample at the trimmed code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $FIXTURE
.include $ROOT/benches/model/blocks_fixture.spice
.param code = $CODE

* Every analysis here is an operating point or a .dc, which KLU solves several times faster
* than the default solver. These decks run no .noise, which KLU breaks.
.options klu

.control
set num_threads=1
set trim_code = $CODE

* TEST MODE, ROUNDING LEG OFF
* The pad sits 1% above the test current, so that the clamp holds the sense node.
option temp=27
alter vsup dc = 1.8
alter ven dc = 1.8
alter vtmode dc = 1.8
alter vsettle dc = 1.8
alter vcrnd dc = 0
alter vpad_on dc = 1
foreach k 0 1 2 3 4 5
  let level = (floor($trim_code/2^$k) - 2*floor($trim_code/2^($k+1)))*1.8
  alter vc$k dc = $&level
end
alter vpad_offset dc = 0.01
op
let value = i(vtest)*1e6
echo "test_ua = $&value"
let value = i(vim)*1e6
echo "dac_test_ua = $&value"
let value = v(cmp)
echo "cmp_above = $&value"
* leg and copy cascode fingers
$CURRENTS
foreach k 0 1 2 3 4 5 6 7
  let value = -i(vs$k)*1e6
  echo "i_test_$k = $&value"
end

* NORMAL MODE, ROUNDING LEG ON
alter vsup dc = 1.8
alter ven dc = 1.8
alter vtmode dc = 0
alter vsettle dc = 0
alter vcrnd dc = 1.8
alter vpad_on dc = 0
foreach k 0 1 2 3 4 5
  let level = (floor($trim_code/2^$k) - 2*floor($trim_code/2^($k+1)))*1.8
  alter vc$k dc = $&level
end
op
foreach k 0 1 2 3 4 5 6 7
  let value = -i(vs$k)*1e6
  echo "i_v180_$k = $&value"
end
let value = v(xblocks.xarray.vgm)
echo "vgm_v180 = $&value"
let value = v(xblocks.xarray.vgf)
echo "vgf_v180 = $&value"
.endc
.end
