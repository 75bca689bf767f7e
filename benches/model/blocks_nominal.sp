* Model blocks at the corner: code by operating points, legs, threshold, supplies and drift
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
setcs sourcepath = ( $sourcepath $ROOT )

* SEARCH
set array = xblocks.xarray
set supply_sources = ( vsup ven vsettle vtmode )
source $ROOT/benches/dc_trim.script
echo "filter_ok = $filter_ok"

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

* THRESHOLD
* Shell variables carry the bracket, because every op starts a new plot.
set low = -0.01
set high = 0.01
repeat 10
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vpad_offset dc = $middle
  op
  let level = v(cmp)
  if level > 0.9
    set low = $middle
  else
    set high = $middle
  end
end
let value = ($low + $high)/2
echo "trip_offset = $&value"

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
dc vsup 1.62 1.98 0.18
foreach k 0 1 2 3 4 5 6 7
  let value = -i(vs$k)[0]*1e6
  echo "i_v162_$k = $&value"
end
let value = v(xblocks.xarray.vgm)[0]
echo "vgm_v162 = $&value"
let value = v(xblocks.xarray.vgf)[0]
echo "vgf_v162 = $&value"
foreach k 0 1 2 3 4 5 6 7
  let value = -i(vs$k)[1]*1e6
  echo "i_v180_$k = $&value"
end
let value = v(xblocks.xarray.vgm)[1]
echo "vgm_v180 = $&value"
let value = v(xblocks.xarray.vgf)[1]
echo "vgf_v180 = $&value"
foreach k 0 1 2 3 4 5 6 7
  let value = -i(vs$k)[2]*1e6
  echo "i_v198_$k = $&value"
end
let value = v(xblocks.xarray.vgm)[2]
echo "vgm_v198 = $&value"
let value = v(xblocks.xarray.vgf)[2]
echo "vgf_v198 = $&value"

* DRIFT AT THE TRIMMED CODE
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
option temp=-30
op
foreach k 0 1 2 3 4 5 6 7
  let value = -i(vs$k)*1e6
  echo "i_cold_$k = $&value"
end
let value = v(xblocks.xarray.vgm)
echo "vgm_cold = $&value"
let value = v(xblocks.xarray.vgf)
echo "vgf_cold = $&value"
option temp=85
op
foreach k 0 1 2 3 4 5 6 7
  let value = -i(vs$k)*1e6
  echo "i_hot_$k = $&value"
end
let value = v(xblocks.xarray.vgm)
echo "vgm_hot = $&value"
let value = v(xblocks.xarray.vgf)
echo "vgf_hot = $&value"
.endc
.end
