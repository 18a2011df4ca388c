* Threshold span of DAC and comparator
* ----------------------------------------------------------------------------
* threshold_codes.sp  Trip points at codes 0, 9, 30 and 63
* ----------------------------------------------------------------------------

.include $ROOT/benches/board.inc

* KLU stalls on this circuit, with 30 iterations a point. The shunt of
* 1 TOhm on every node settles the floating switch-tree nodes.
.option sparse rshunt=1e12

* Each code gets one DC sweep along a path up through its nominal trip point
* and back down; the hysteresis keeps each half on its branch. The mean of
* the two trips is the threshold. One sweep means one operating point a code,
* taken at the low end where the state is unique: an operating point at the
* high end, above the trip of code 63, failed at ss_cold (threshold_codes,
* ss_cold).
.param code=9

xsup  vdda vssa vddd vssd board_supplies
xiref iref board_iref
xbias iref vddd ib_tia ib_pa1 ib_pa2 ib_off ib_cmpl ib_cmpu idac_l idac_u vdda vssa rx_bias
xcode c5 c4 c3 c2 c1 c0 board_code6 code={code}
xdac  c5 c4 c3 c2 c1 c0 thp thn idac_l vdda vssa rx_dac
xcmp  vip vin thp thn out ib_cmpl vddd vdda vssa vddd vssd rx_comparator

* other bias outputs into loads like their blocks
xltia ib_tia ib_tia vdda vdda sg13_lv_pmos w=2.5u l=0.3u ng=1 m=1
xlpa1 ib_pa1 ib_pa1 vssa vssa sg13_lv_nmos w=5u l=0.5u ng=1 m=1
xlpa2 ib_pa2 ib_pa2 vssa vssa sg13_lv_nmos w=5u l=0.5u ng=1 m=1
xloff ib_off ib_off vssa vssa sg13_lv_nmos w=4u l=1u ng=1 m=1
xlcmu ib_cmpu ib_cmpu vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xldac vdda idac_u vssa rppd w=2u l=300u m=1 b=0

* chain output: 200 Ohm a side and the chain's load, common mode at vdda - 0.3 V
bdiff vd 0 v = v(sweep) < 1 ? v(plow) + (v(phigh) - v(plow)) * v(sweep)
+ : v(phigh) - (v(phigh) - v(plow)) * (v(sweep) - 1)
bsrc_p sp 0 v = {vdd-0.3} + v(vd)/2
bsrc_n sn 0 v = {vdd-0.3} - v(vd)/2
rsrc_p sp vip 200
rsrc_n sn vin 200
cload_p vip 0 0.3p
cload_n vin 0 0.3p

* ends of the path, set for each code; the sweep runs 0 .. 1 up and 1 .. 2 down
vsweep sweep 0 dc 0
vplow  plow  0 dc -15m
vphigh phigh 0 dc 70m

* comparator load
xload1 ld1 out vddd vssd sg13g2_dlygate4sd1_1
xload2 ld2 out 0 0 0 vddd vssd sg13g2_nor4_1
cwire out 0 20f

.control
* A point of the sweep near the trip can defeat gmin and source stepping;
* the transient operating point then finds it, in steps of 1 ns over 2 us,
* as in the threshold bench.
optran 1 1 1 1n 2u 0
set wr_singlescale
set wr_vecnames
save v(out) v(vd)

* Code 9 is found by a coarse path and then swept finely across both trips.
* A trip outside the coarse path ends the run, so its tables are missing
* and the post script fails. Each path starts below the falling trip, where
* the state is unique. Codes 30 and 63 are swept around code 9's threshold
* scaled by the code. Each window spans the widest hysteresis with margin.
* At code 63 the threshold pair takes about 74 mV more common mode than the
* signal pair, and at ss_cold the rising trip lies 61 mV above the DAC's
* 207 mV (84 mV of hysteresis), so that window reaches 100 mV above.
alterparam code=9
reset
alter vplow dc = -15m
alter vphigh dc = 70m
dc vsweep 0 2 0.0117647
meas dc coarse_up find v(vd) when v(out)=0.6 rise=1
meas dc coarse_down find v(vd) when v(out)=0.6 fall=1
if (coarse_up < -14e-3) | (coarse_up > 69e-3) | (coarse_down < -14e-3) | (coarse_down > 69e-3)
  echo "threshold: a trip lies outside the coarse path"
  quit
end
set coarse_up = "$&coarse_up"
set coarse_down = "$&coarse_down"
let low = $coarse_down - 1.5e-3
let high = $coarse_up + 1.5e-3
let step = ($coarse_up + $coarse_down)/18
let du = 0.1e-3/(high - low)
set low = "$&low"
set high = "$&high"
set step = "$&step"
set du = "$&du"
alter vplow dc = $low
alter vphigh dc = $high
dc vsweep 0 2 $du
setscale vd
wrdata threshold_9.txt v(out)

alterparam code=0
reset
alter vplow dc = -40m
alter vphigh dc = 40m
dc vsweep 0 2 0.00625
setscale vd
wrdata threshold_0.txt v(out)

alterparam code=30
reset
let low = 30*$step - 40e-3
let high = 30*$step + 40e-3
set low = "$&low"
set high = "$&high"
alter vplow dc = $low
alter vphigh dc = $high
dc vsweep 0 2 0.00625
setscale vd
wrdata threshold_30.txt v(out)

alterparam code=63
reset
let low = 63*$step - 50e-3
let high = 63*$step + 100e-3
set low = "$&low"
set high = "$&high"
alter vplow dc = $low
alter vphigh dc = $high
dc vsweep 0 2 0.00333
setscale vd
wrdata threshold_63.txt v(out)
.endc

.end
