rx_comparator mismatch testbench
* ----------------------------------------------------------------------------
* rx_comparator_mc.sp  Comparator offset at code 9, one mismatch sample
* ----------------------------------------------------------------------------

* corner, seed and netlist from rx_comparator_mc.tcl
.include sample.inc
.include sg13g2_stdcell.spice

.option sparse rshunt=1e12 method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies, bias and threshold
* ----------------------------------------------------------------------------

vdda   vdda   0  {vdd}
vddd   vddd   0  {vdd}
ven    en     0  {vdd}
iib    0      ib 20u

* DAC lines at code 9, no DAC error
vthp   thp_s  0  {vdd - 0.3 + 9 * 3.016m / 2}
vthn   thn_s  0  {vdd - 0.3 - 9 * 3.016m / 2}
rthp   thp_s  thp 3k
rthn   thn_s  thn 3k

* ----------------------------------------------------------------------------
* Chain output, one path up and back down as in the threshold bench
* ----------------------------------------------------------------------------

bdiff vd 0 v = v(sweep) < 1 ? v(p0) + (v(p1) - v(p0)) * v(sweep)
+ : v(sweep) < 2 ? v(p1) + (v(p2) - v(p1)) * (v(sweep) - 1)
+ : v(sweep) < 3 ? v(p2) + (v(p3) - v(p2)) * (v(sweep) - 2)
+ : v(p3) + (v(p4) - v(p3)) * (v(sweep) - 3)
bsrc_p sp 0 v = {vdd - 0.3} + v(vd) / 2
bsrc_n sn 0 v = {vdd - 0.3} - v(vd) / 2
rsrc_p sp vip 200
rsrc_n sn vin 200

vsweep sweep 0 dc 0
vp0 p0 0 dc -15m
vp1 p1 0 dc 27.5m
vp2 p2 0 dc 70m
vp3 p3 0 dc 27.5m
vp4 p4 0 dc -15m

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------

xdut   vip vin thp thn out ib en vdda 0 vddd 0 rx_comparator
xdly   dly out vddd 0 sg13g2_dlygate4sd1_1
xnor   nor out 0 0 0 vddd 0 sg13g2_nor4_1

.control
set num_threads=1
optran 1 1 1 1n 2u 0
save v(out) v(vd) v(vdda) v(xdut.xn) v(xdut.xp) v(xdut.ya) v(xdut.yb)
dc vsweep 0 4 0.00588235
let vh = 0.5 * vecmax(v(vdda))
let up = -1
let dn = -1
meas dc up find v(vd) when v(out)=$&vh rise=1
meas dc dn find v(vd) when v(out)=$&vh fall=1
if (up > -0.9) & (dn > -0.9)
  let err_mv  = 500 * (up + dn) - 9 * 3.016
  let hyst_mv = 1000 * (up - dn)
  echo "vth_error_mv = $&err_mv"
  echo "hysteresis_mv = $&hyst_mv"
end
.endc

.end
