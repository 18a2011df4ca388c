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

vthp   thp_s  0    {vsup-0.3}
vthn   thn_s  0    {vsup-0.3}
rthp   thp_s  thp  3k
rthn   thn_s  thn  3k

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------

xdut   vip vin thp thn out ib en vdda 0 vddd 0 rx_comparator
xdly   dly out vddd 0 sg13g2_dlygate4sd1_1
xnor   nor out 0 0 0 vddd 0 sg13g2_nor4_1
cwire  out 0 20f

* differential input at the pins
edp    vd_pin 0 vip vin 1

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
* Trip point and hysteresis, slow triangle around each code
* ----------------------------------------------------------------------------

* 0.05 mV/ns keeps the delay error under 0.05 mV
foreach code 0 9 30 63
  let vt = $code * lsb
  let vtp = vcm + vt / 2
  let vtn = vcm - vt / 2
  alter vthp dc = vtp
  alter vthn dc = vtn
  let v0 = vt - 15m
  let v1 = vt + 15m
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

let vtp = vcm + vt9 / 2
let vtn = vcm - vt9 / 2
alter vthp dc = vtp
alter vthn dc = vtn

* smallest pulse, 30 mV/ns up to 60 mV
alter @vdiff[pwl] = [ 0 -10m 5n -10m 7.333n 60m 20n 60m ]
tran 2p 20n 0 5p
let dly_slow = -999
meas tran dly_slow trig v(vd_pin) val=$&vt9 rise=1 targ v(out) val=$&vh rise=1
let dly_slow_ns = 1e9 * dly_slow
echo "delay_slow_ns = $&dly_slow_ns"
set slow_ns = "$&dly_slow_ns"

* largest pulse, 20 V/ns up to 0.6 V
alter @vdiff[pwl] = [ 0 -10m 5n -10m 5.0305n 600m 20n 600m ]
tran 2p 20n 0 5p
let dly_fast = -999
meas tran dly_fast trig v(vd_pin) val=$&vt9 rise=1 targ v(out) val=$&vh rise=1
let dly_fast_ns = 1e9 * dly_fast
let dly_spread_ns = $slow_ns - dly_fast_ns
echo "delay_fast_ns = $&dly_fast_ns"
echo "delay_spread_ns = $&dly_spread_ns"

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
