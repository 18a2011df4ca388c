rx_comparator corner testbench
* ----------------------------------------------------------------------------
* rx_comparator_corner.sp  Gain, trips and delay at one corner
* ----------------------------------------------------------------------------

* corner from rx_comparator_corner.tcl
.include corner.inc
.include sg13g2_stdcell.spice

* The iteration limits are those of the signoff header. At the defaults of
* 100 and 50 a trip on the code 0 path defeated gmin and source stepping,
* and only the transient operating point carried the sweep on (tt).
.option sparse rshunt=1e12 method=gear reltol=1e-4 itl1=500 itl2=200

* ----------------------------------------------------------------------------
* Supplies, bias and threshold
* ----------------------------------------------------------------------------

vdda   vdda   0  {vdd}
vddd   vddd   0  {vdd}
ven    en     0  {vdd}
iib    0      ib 20u

vthp   thp_s  0  {vdd - 0.3}
vthn   thn_s  0  {vdd - 0.3}
rthp   thp_s  thp 3k
rthn   thn_s  thn 3k

* ----------------------------------------------------------------------------
* Chain output, 200 Ohm a side into 0.35 pF
* ----------------------------------------------------------------------------

* DC path: p0 up to p2 and back down to p4, one segment per unit of sweep
bpath vpath 0 v = v(sweep) < 1 ? v(p0) + (v(p1) - v(p0)) * v(sweep)
+ : v(sweep) < 2 ? v(p1) + (v(p2) - v(p1)) * (v(sweep) - 1)
+ : v(sweep) < 3 ? v(p2) + (v(p3) - v(p2)) * (v(sweep) - 2)
+ : v(p3) + (v(p4) - v(p3)) * (v(sweep) - 3)
vsweep sweep 0 dc 0
vp0 p0 0 dc 0
vp1 p1 0 dc 0
vp2 p2 0 dc 0
vp3 p3 0 dc 0
vp4 p4 0 dc 0

* transient input, added to the path
vstep  step   0  pwl(0 0 1u 0)
bsp    vip_s  0  v = {vdd - 0.3} + (v(vpath) + v(step)) / 2
bsn    vin_s  0  v = {vdd - 0.3} - (v(vpath) + v(step)) / 2
rsp    vip_s  vip 200
rsn    vin_s  vin 200
csp    vip    0   0.35p
csn    vin    0   0.35p

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------

xdut   vip vin thp thn out ib en vdda 0 vddd 0 rx_comparator
xdly   dly out vddd 0 sg13g2_dlygate4sd1_1
xnor   nor out 0 0 0 vddd 0 sg13g2_nor4_1
cwire  out 0 20f

edp    vd_pin 0 vip vin 1
ex1    x1 0 xdut.xp xdut.xn 1
ex2    x2 0 xdut.ya xdut.yb 1

.control
set num_threads=1
* the direct Newton solve diverges from its zero start, so gmin stepping
* comes first
optran 0 1 1 1n 2u 0

* vectors belong to the plot of their analysis, so every block recomputes
* what it needs from the supply source and the code

* ----------------------------------------------------------------------------
* Supply current, below a code 9 threshold
* ----------------------------------------------------------------------------

let vdd = @vdda[dc]
alter vthp dc = vdd - 0.3 + 4.5 * 3.016m
alter vthn dc = vdd - 0.3 - 4.5 * 3.016m
alter vp0 dc = -20m
op
let idda_ma = -1000 * i(vdda)
echo "idda_ma = $&idda_ma"
let xn_v = v(xdut.xn)
let t1_v = v(xdut.t1)
let ya_v = v(xdut.ya)
echo "xn_v = $&xn_v"
echo "t1_v = $&t1_v"
echo "ya_v = $&ya_v"

* ----------------------------------------------------------------------------
* Trips, hysteresis and gain near the trip at four codes
* ----------------------------------------------------------------------------

foreach code 0 9 30 63
  let vdd = @vdda[dc]
  let vt = $code * 3.016m
  alter vthp dc = vdd - 0.3 + vt / 2
  alter vthn dc = vdd - 0.3 - vt / 2
  alter vp0 dc = vt - 60m
  alter vp1 dc = vt
  alter vp2 dc = vt + 60m
  alter vp3 dc = vt
  alter vp4 dc = vt - 60m
  dc vsweep 0 4 0.002
  let vh = @vdda[dc] / 2
  let vt = $code * 3.016m
  let up = -9
  let dn = -9
  meas dc up find v(vpath) when v(out)=$&vh rise=1
  meas dc dn find v(vpath) when v(out)=$&vh fall=1
  let trip_mv = 1000 * ((up + dn) / 2 - vt)
  let hyst_mv = 1000 * (up - dn)
  echo "trip_error_mv_code$code = $&trip_mv"
  echo "hysteresis_mv_code$code = $&hyst_mv"
  * gain on the way up, 2 mV below the rising trip
  let at = up - 2m
  let g1 = 0
  let g2 = 0
  let d1 = deriv(v(x1)) / deriv(v(vpath))
  let d2 = deriv(v(x2)) / deriv(v(vpath))
  meas dc g1 find d1 when v(vpath)=$&at rise=1
  meas dc g2 find d2 when v(vpath)=$&at rise=1
  echo "gain1_code$code = $&g1"
  echo "gain12_code$code = $&g2"
end

* ----------------------------------------------------------------------------
* Delay, slow and fast crossing of the code 9 threshold
* ----------------------------------------------------------------------------

let vdd = @vdda[dc]
alter vthp dc = vdd - 0.3 + 4.5 * 3.016m
alter vthn dc = vdd - 0.3 - 4.5 * 3.016m
alter vp0 dc = -10m
alter vp1 dc = -10m
alter vp2 dc = -10m
alter vp3 dc = -10m
alter vp4 dc = -10m

* smallest pulse, 30 mV/ns up to 60 mV
alter @vstep[pwl] = [ 0 0 5n 0 7.333n 70m 20n 70m ]
tran 2p 20n 0 5p
let vh = @vdda[dc] / 2
let vt9 = 9 * 3.016m
let dly = -1
meas tran dly trig v(vd_pin) val=$&vt9 rise=1 targ v(out) val=$&vh rise=1
let delay_slow_ns = 1e9 * dly
echo "delay_slow_ns = $&delay_slow_ns"
set slow_ns = "$&delay_slow_ns"

* largest pulse, 20 V/ns up to 0.6 V
alter @vstep[pwl] = [ 0 0 5n 0 5.0305n 610m 20n 610m ]
tran 2p 20n 0 5p
let vh = @vdda[dc] / 2
let vt9 = 9 * 3.016m
let dly = -1
meas tran dly trig v(vd_pin) val=$&vt9 rise=1 targ v(out) val=$&vh rise=1
let delay_fast_ns = 1e9 * dly
let delay_spread_ns = $slow_ns - delay_fast_ns
echo "delay_fast_ns = $&delay_fast_ns"
echo "delay_spread_ns = $&delay_spread_ns"

* falling edge after 10 ns at 0.6 V
alter @vstep[pwl] = [ 0 0 5n 0 5.0305n 610m 15n 610m 16n 0 30n 0 ]
tran 2p 30n 0 5p
let vh = @vdda[dc] / 2
let vt9 = 9 * 3.016m
let dly = -1
meas tran dly trig v(vd_pin) val=$&vt9 fall=1 targ v(out) val=$&vh fall=1
let delay_overload_fall_ns = 1e9 * dly
echo "delay_overload_fall_ns = $&delay_overload_fall_ns"
.endc

.end
