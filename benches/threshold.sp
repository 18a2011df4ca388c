* Lower threshold accuracy of DAC and comparator
* ----------------------------------------------------------------------------
* threshold.sp  Trip point at code 9 from slow sweeps
* ----------------------------------------------------------------------------

.include $ROOT/benches/board.inc

* KLU stalls on this circuit, with 30 iterations a point. The shunt of
* 1 TOhm on every node settles the floating switch-tree nodes.
.option sparse rshunt=1e12

* One DC path up and back down through both trips; the mean of the two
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
bdiff vd 0 v = v(sweep) < 1 ? v(p0) + (v(p1) - v(p0)) * v(sweep)
+ : v(sweep) < 2 ? v(p1) + (v(p2) - v(p1)) * (v(sweep) - 1)
+ : v(sweep) < 3 ? v(p2) + (v(p3) - v(p2)) * (v(sweep) - 2)
+ : v(p3) + (v(p4) - v(p3)) * (v(sweep) - 3)
bsrc_p sp 0 v = {vdd-0.3} + v(vd)/2
bsrc_n sn 0 v = {vdd-0.3} - v(vd)/2
rsrc_p sp vip 200
rsrc_n sn vin 200
cload_p vip 0 0.3p
cload_n vin 0 0.3p

* corners of the input path, one segment for each unit of the sweep
vsweep sweep 0 dc 0
vp0 p0 0 dc -15m
vp1 p1 0 dc 27.5m
vp2 p2 0 dc 70m
vp3 p3 0 dc 27.5m
vp4 p4 0 dc -15m

* comparator load
xload1 ld1 out vddd vssd sg13g2_dlygate4sd1_1
xload2 ld2 out 0 0 0 vddd vssd sg13g2_nor4_1
cwire out 0 20f

.control
* The direct Newton solve of the operating point diverges from its zero
* start, so it is skipped and gmin stepping runs first, at the first point
* and at each trip that Newton alone cannot follow. Source stepping alone is
* cheaper where it works, but at ss_cold it failed at a trip in 10 of 19
* samples, which then fell back to the transient operating point. That
* finds the point in 1 ns steps over 2 us (the default 100 ns step gave
* "timestep too small" at the package node of vdda: threshold, ss_cold,
* sample 20).
optran 0 1 1 1n 2u 0
set wr_singlescale
set wr_vecnames
save v(out) v(vd)

* Every DC sweep begins with an operating point that costs more than the
* sweep itself, so one sweep runs up and back down in 0.5 mV steps: the
* path p0 .. p4 is a function of the swept source. It starts below the
* falling trip, where the state is unique, and the band keeps it on its
* branch. A trip outside the path ends the run, so the post script fails.
dc vsweep 0 4 0.0117647
meas dc trip_up find v(vd) when v(out)=0.6 rise=1
meas dc trip_down find v(vd) when v(out)=0.6 fall=1
if (trip_up < -14e-3) | (trip_up > 69e-3) | (trip_down < -14e-3) | (trip_down > 69e-3)
  echo "threshold: a trip lies outside the sweep"
  quit
end
setscale vd
wrdata threshold_9.txt v(out)
.endc

.end
