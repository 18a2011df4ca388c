rx_comparator block testbench
* ----------------------------------------------------------------------------
* rx_comparator_tb.sp  Comparator trip point, hysteresis and delay
* ----------------------------------------------------------------------------

.param vsup = 1.20
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/netlist/rx_comparator.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdda   vdda  0  {vsup}
vddd   vddd  0  {vsup}
ven    en    0  {vsup}
iib    0     ib 20u

* ----------------------------------------------------------------------------
* Chain output, 200 Ohm per side into the rest of the 0.45 pF load
* ----------------------------------------------------------------------------

vcm    cm     0  {vsup-0.3}
vdiff  diff   0  pwl(0 0 1u 0)
bsp    vip_s  0  v = v(cm) + v(diff)/2
bsn    vin_s  0  v = v(cm) - v(diff)/2
rsp    vip_s  vip  200
rsn    vin_s  vin  200
csp    vip    0    0.35p
csn    vin    0    0.35p

* ----------------------------------------------------------------------------
* Threshold from the string DAC
* ----------------------------------------------------------------------------

* 10 kOhm a side, above the tree's own resistance, for the kickback figure
vthp   thp_s  0    {vsup-0.3}
vthn   thn_s  0    {vsup-0.3}
rthp   thp_s  thp  10k
rthn   thn_s  thn  10k

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------

xdut   vip vin thp thn out ib en vdda 0 vddd 0 rx_comparator
xdly   dly out vddd 0 sg13g2_dlygate4sd1_1
xnor   nor out 0 0 0 vddd 0 sg13g2_nor4_1
cwire  out 0 20f

* differential input and threshold at the pins
edp    vd_pin 0 vip vin 1
edt    vt_pin 0 thp thn 1

.option method=gear reltol=1e-4

.control
set num_threads=1

* vsup is repeated here for the measurements
let vdd = 1.20
let vcm = vdd - 0.3
let vh  = vdd / 2
let lsb = 3.016m
let vt9 = 9 * lsb

* ----------------------------------------------------------------------------
* Supply current, input below a code 9 threshold
* ----------------------------------------------------------------------------

let vtp = vcm + vt9 / 2
let vtn = vcm - vt9 / 2
alter vthp dc = vtp
alter vthn dc = vtn
alter @vdiff[pwl] = [ 0 -20m 1u -20m ]
op
let idda_ma = -1000 * i(vdda)
let iddd_ua = -1e6 * i(vddd)
echo "idda_ma = $&idda_ma"
echo "iddd_ua = $&iddd_ua"

* ----------------------------------------------------------------------------
* Preamplifier gain at the trip, codes 9 and 63
* ----------------------------------------------------------------------------

* The latch holds its state across these short sweeps, so only the
* preamplifier output is read.
foreach code 9 63
  let vt = $code * lsb
  let vtp = vcm + vt / 2
  let vtn = vcm - vt / 2
  alter vthp dc = vtp
  alter vthn dc = vtn
  let v0 = vt - 1m
  let v1 = vt + 1m
  set high = "$&v1"
  alter @vdiff[pwl] = [ 0 $&v0 1u $&v0 ]
  op
  let out_low = v(xdut.xp) - v(xdut.xn)
  let in_low = v(vd_pin)
  set out_low = "$&out_low"
  set in_low = "$&in_low"
  alter @vdiff[pwl] = [ 0 $high 1u $high ]
  op
  let preamp_gain = (v(xdut.xp) - v(xdut.xn) - $out_low) / (v(vd_pin) - $in_low)
  echo "preamp_gain_code$code = $&preamp_gain"
end

* ----------------------------------------------------------------------------
* Trip point and hysteresis, slow triangle around each code
* ----------------------------------------------------------------------------

* 0.08 mV/ns keeps the delay error under 0.1 mV. Code 9 comes last, so
* its rising trip is the one left for the delay section.
foreach code 0 30 63 9
  let vt = $code * lsb
  let vtp = vcm + vt / 2
  let vtn = vcm - vt / 2
  alter vthp dc = vtp
  alter vthn dc = vtn
  let v0 = vt - 25m
  let v1 = vt + 25m
  alter @vdiff[pwl] = [ 0 $&v0 20n $&v0 620n $&v1 1220n $&v0 ]
  tran 0.1n 1220n 0 0.5n
  let up = -999
  let dn = -999
  meas tran tup when v(out)=$&vh rise=1
  meas tran tdn when v(out)=$&vh fall=1
  meas tran up find v(vd_pin) at=tup
  meas tran dn find v(vd_pin) at=tdn
  let trip_mv = 1000 * ((up + dn) / 2 - $code * lsb)
  let hyst_mv = 1000 * (up - dn)
  echo "trip_error_mv_code$code = $&trip_mv"
  echo "hysteresis_mv_code$code = $&hyst_mv"
end

* ----------------------------------------------------------------------------
* Delay, slow and fast crossing of the code 9 threshold
* ----------------------------------------------------------------------------

* The rising trip lies half the hysteresis above the code, so each delay is
* given from the code's own level and from the measured rising trip.
set trip_up = "$&up"
let vtp = vcm + vt9 / 2
let vtn = vcm - vt9 / 2
alter vthp dc = vtp
alter vthn dc = vtn

* smallest pulse, 25 mV/ns up to twice the threshold
alter @vdiff[pwl] = [ 0 -10m 5n -10m 7.56n 54m 20n 54m ]
tran 2p 20n 0 5p
let dly_slow = -999
let dly_slow_trip = -999
meas tran dly_slow trig v(vd_pin) val=$&vt9 rise=1 targ v(out) val=$&vh rise=1
meas tran dly_slow_trip trig v(vd_pin) val=$trip_up rise=1 targ v(out) val=$&vh rise=1
let dly_slow_ns = 1e9 * dly_slow
let dly_slow_trip_ns = 1e9 * dly_slow_trip
echo "delay_slow_ns = $&dly_slow_ns"
echo "delay_slow_trip_ns = $&dly_slow_trip_ns"
set slow_ns = "$&dly_slow_ns"
set slow_trip_ns = "$&dly_slow_trip_ns"

* largest pulse, 0.6 V in 1 ns
alter @vdiff[pwl] = [ 0 -10m 5n -10m 6n 600m 20n 600m ]
tran 2p 20n 0 5p
let dly_fast = -999
let dly_fast_trip = -999
meas tran dly_fast trig v(vd_pin) val=$&vt9 rise=1 targ v(out) val=$&vh rise=1
meas tran dly_fast_trip trig v(vd_pin) val=$trip_up rise=1 targ v(out) val=$&vh rise=1
let dly_fast_ns = 1e9 * dly_fast
let dly_fast_trip_ns = 1e9 * dly_fast_trip
let dly_spread_ns = $slow_ns - dly_fast_ns
let dly_spread_trip_ns = $slow_trip_ns - dly_fast_trip_ns
echo "delay_fast_ns = $&dly_fast_ns"
echo "delay_fast_trip_ns = $&dly_fast_trip_ns"
echo "delay_spread_ns = $&dly_spread_ns"
echo "delay_spread_trip_ns = $&dly_spread_trip_ns"

* ----------------------------------------------------------------------------
* Kickback onto the threshold, 0 to 500 mV step at the input
* ----------------------------------------------------------------------------

alter @vdiff[pwl] = [ 0 0 5n 0 5.1n 500m 20n 500m 20.1n 0 40n 0 ]
tran 2p 40n 0 5p
let kick = v(vt_pin) - v(vt_pin)[0]
meas tran kick_max max kick
meas tran kick_min min kick
let kick_mv = 1000 * max(abs(kick_max), abs(kick_min))
echo "kickback_mv = $&kick_mv"

* ----------------------------------------------------------------------------
* Falling edge after a 10 ns overload at 0.6 V
* ----------------------------------------------------------------------------

alter @vdiff[pwl] = [ 0 -20m 5n -20m 5.0305n 600m 15n 600m 16n -20m 30n -20m ]
tran 2p 30n 0 5p
let dly_rec = -999
meas tran dly_rec trig v(vd_pin) val=$&vt9 fall=1 targ v(out) val=$&vh fall=1
let dly_rec_ns = 1e9 * dly_rec
echo "delay_overload_fall_ns = $&dly_rec_ns"

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

alter ven dc = 0
alter iib dc = 0
op
let pd_out_mv = 1000 * v(out)
let pd_idda_na = -1e9 * i(vdda)
let pd_iddd_na = -1e9 * i(vddd)
echo "powerdown_out_mv = $&pd_out_mv"
echo "powerdown_idda_na = $&pd_idda_na"
echo "powerdown_iddd_na = $&pd_iddd_na"

.endc
.end
