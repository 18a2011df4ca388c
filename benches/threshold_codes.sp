* Threshold span of DAC and comparator
* ----------------------------------------------------------------------------
* threshold_codes.sp  Trip points at codes 0, 9, 30 and 63
* ----------------------------------------------------------------------------

.include $ROOT/benches/board.inc

* KLU stalls on this circuit, with 30 iterations a point. The shunt of
* 1 TOhm on every node settles the floating switch-tree nodes.
.option sparse rshunt=1e12

* Each code gets a DC sweep up and one back down through its nominal trip
* point; the hysteresis keeps each sweep on its branch. The mean of the two
* trips is the threshold.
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
vdiff vd 0 dc 0
bsrc_p sp 0 v = {vdd-0.3} + v(vd)/2
bsrc_n sn 0 v = {vdd-0.3} - v(vd)/2
rsrc_p sp vip 200
rsrc_n sn vin 200
cload_p vip 0 0.3p
cload_n vin 0 0.3p

* comparator load
xload1 ld1 out vddd vssd sg13g2_dlygate4sd1_1
xload2 ld2 out 0 0 0 vddd vssd sg13g2_nor4_1
cwire out 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(out)

* Code 9 is found by coarse sweeps and then swept finely across both trips.
* A trip outside the coarse sweep ends the run, so its tables are missing
* and the post script fails. A sweep starts outside the hysteresis band,
* where the state is unique, and the band keeps it on its branch. Codes 30
* and 63 are swept around code 9's threshold scaled by the code. Each window
* spans the widest hysteresis (about 35 mV at ff_hot) with margin.
alterparam code=9
reset
dc vdiff -15m 70m 1m
meas dc coarse_up when v(out)=0.6 rise=1
if (coarse_up < -15e-3) | (coarse_up > 70e-3)
  echo "threshold: no rising trip inside the coarse sweep"
  quit
end
set coarse_up = "$&coarse_up"
dc vdiff 70m -15m -1m
meas dc coarse_down when v(out)=0.6 fall=1
if (coarse_down < -15e-3) | (coarse_down > 70e-3)
  echo "threshold: no falling trip inside the coarse sweep"
  quit
end
set coarse_down = "$&coarse_down"
let low = $coarse_down - 1.5e-3
let high = $coarse_up + 1.5e-3
let step = ($coarse_up + $coarse_down)/18
set low = "$&low"
set high = "$&high"
set step = "$&step"
dc vdiff $low $high 0.1m
wrdata threshold_9_up.txt v(out)
dc vdiff $high $low -0.1m
wrdata threshold_9_down.txt v(out)

alterparam code=0
reset
dc vdiff -40m 40m 0.5m
wrdata threshold_0_up.txt v(out)
dc vdiff 40m -40m -0.5m
wrdata threshold_0_down.txt v(out)

alterparam code=30
reset
let low = 30*$step - 40e-3
let high = 30*$step + 40e-3
set low = "$&low"
set high = "$&high"
dc vdiff $low $high 0.5m
wrdata threshold_30_up.txt v(out)
dc vdiff $high $low -0.5m
wrdata threshold_30_down.txt v(out)

alterparam code=63
reset
let low = 63*$step - 50e-3
let high = 63*$step + 50e-3
set low = "$&low"
set high = "$&high"
dc vdiff $low $high 0.5m
wrdata threshold_63_up.txt v(out)
dc vdiff $high $low -0.5m
wrdata threshold_63_down.txt v(out)
.endc

.end
