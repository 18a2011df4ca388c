* Comparator trips and DAC outputs for the model
* ----------------------------------------------------------------------------
* trip.sp  Lower comparator trips and both DAC outputs at their codes
* ----------------------------------------------------------------------------

.include $ROOT/benches/board.inc

* KLU stalls on the DAC trees; the shunt settles their floating nodes.
.option sparse rshunt=1e12

* The lower code comes from the characterisation script.
.param code=14 upper=30

xsup   vdda vssa vddd vssd board_supplies
xiref  iref board_iref
xbias  iref vddd ib_tia ib_pa1 ib_pa2 ib_off ib_cmpl ib_cmpu idac_l idac_u vdda vssa rx_bias
xcodel l5 l4 l3 l2 l1 l0 board_code6 code={code}
xcodeu u5 u4 u3 u2 u1 u0 board_code6 code={upper}
xdacl  l5 l4 l3 l2 l1 l0 thlp thln idac_l vdda vssa rx_dac
xdacu  u5 u4 u3 u2 u1 u0 thup thun idac_u vdda vssa rx_dac
xcmpl  vip vin thlp thln outl ib_cmpl vddd vdda vssa vddd vssd rx_comparator
xcmpu  vip vin thup thun outu ib_cmpu vddd vdda vssa vddd vssd rx_comparator

* other bias outputs into loads like their blocks
xltia  ib_tia ib_tia vdda vdda sg13_lv_pmos w=2.5u l=0.3u ng=1 m=1
xlpa1  ib_pa1 ib_pa1 vssa vssa sg13_lv_nmos w=5u l=0.5u ng=1 m=1
xlpa2  ib_pa2 ib_pa2 vssa vssa sg13_lv_nmos w=5u l=0.5u ng=1 m=1
xloff  ib_off ib_off vssa vssa sg13_lv_nmos w=4u l=1u ng=1 m=1

* chain output: 200 Ohm a side, common mode at vdda - 0.3 V, driven along
* the path p0 .. p3, a function of the swept source
bdiff  vd 0 v = v(sweep) < 0.5 ? v(p0) + (v(p1) - v(p0)) * 2 * v(sweep)
+ : v(sweep) < 1.5 ? v(p1) + (v(p2) - v(p1)) * (v(sweep) - 0.5)
+ : v(p2) + (v(p3) - v(p2)) * (v(sweep) - 1.5)
bsrc_p sp 0 v = {vdd-0.3} + v(vd)/2
bsrc_n sn 0 v = {vdd-0.3} - v(vd)/2
rsrc_p sp vip 200
rsrc_n sn vin 200
cload_p vip 0 0.3p
cload_n vin 0 0.3p

* corners of the path: 12 mV either side of the nominal threshold
vsweep sweep 0 dc 0
vp0    p0 0 dc -15m
vp1    p1 0 dc {code*3.016m - 12m}
vp2    p2 0 dc {code*3.016m + 12m}
vp3    p3 0 dc {code*3.016m - 12m}

* comparator loads as in the macro
xdlyl  dl outl vddd vssd sg13g2_dlygate4sd1_1
xdlyu  du outu vddd vssd sg13g2_dlygate4sd1_1
xrest  rest outl outu dl du vddd vssd sg13g2_nor4_1
cwirel outl 0 20f
cwireu outu 0 20f

* Every DC sweep begins with an operating point that costs more than the
* sweep, so one sweep runs up and back down, 0.4 mV a step across the
* window. It starts below the falling trip, where the state is unique, and
* the band keeps it on its branch. The DAC outputs are read at its first
* point. A trip outside the window leaves no crossing and the fit fails.
.control
set wr_singlescale
set wr_vecnames
save v(outl) v(vd) v(thlp) v(thln) v(thup) v(thun)
dc vsweep 0 2.5 0.01667
wrdata trip.txt v(vd) v(outl) v(thlp) v(thln) v(thup) v(thun)
.endc

.end
