rx_offset wake-up settling and hold step
* ----------------------------------------------------------------------------
* rx_offset_tb.sp  Offset loop acquisition and hold at ss_cold
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and corner
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd  = 1.14
.param vddd = 1.14
.temp -40
.option method=gear reltol=1e-3 rshunt=1e12 itl1=500 itl2=200

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

* rx_core is the extracted one, so make layout must have run
.include ../../benches/board.inc
.include ../../build/extracted/rx_core_merged.spice
.include ../../build/netlist/rx_bias.spice
.include ../../build/netlist/rx_comparator.spice
.include ../../build/netlist/rx_dac.spice

* The sequencer is replaced by its edges at the default counts: bias_en at
* 42 ns, amp_en and acquire at 82 ns, hold at 262 ns (thold) or later. With
* -1 uA at the input the chain starts about 38 mV off, and comp L stays low,
* so no freeze is armed.
.param offset=-1u thold=262.05n

xsup  vdda vssa vddd vssd board_supplies
xapd  apd inp inn board_apd
xiref iref board_iref
ioff  0 apd dc {offset}

vbias bias_en 0 pwl(0 0 42.05n 0 42.15n {vddd})
vamp  amp_en  0 pwl(0 0 82.05n 0 82.15n {vddd})
vacq  acquire 0 pwl(0 0 82.05n 0 82.06n {vddd} {thold} {vddd} {thold+10p} 0)

xcore inp inn inp inn vop von vop von ib_tia ib_pa1 ib_pa2 ib_off amp_en acquire vdda vssa rx_core
xbias iref bias_en ib_tia ib_pa1 ib_pa2 ib_off ib_cmpl ib_cmpu idac_l idac_u vdda vssa rx_bias
xthl  thl5 thl4 thl3 thl2 thl1 thl0 board_code6 code=9
xthu  thu5 thu4 thu3 thu2 thu1 thu0 board_code6 code=30
xdacl thl5 thl4 thl3 thl2 thl1 thl0 thlp thln idac_l vdda vssa rx_dac
xdacu thu5 thu4 thu3 thu2 thu1 thu0 thup thun idac_u vdda vssa rx_dac
xcmpl vop von thlp thln compl ib_cmpl amp_en vdda vssa vddd vssd rx_comparator
xcmpu vop von thup thun compu ib_cmpu amp_en vdda vssa vddd vssd rx_comparator
cout_l compl vssd 20f
cout_u compu vssd 20f
xcda  vdda vssa cap_cmim w=25.8u l=25.8u m=20
xcdd  vddd vssd cap_cmim w=25.8u l=25.8u m=10
xwire_p vop vssa cparasitic C=50f
xwire_n von vssa cparasitic C=50f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vop) v(von) v(acquire) v(xcore.xoff_vc) v(xcore.xoff_vr) v(xcore.xoff_ota) v(xcore.xoff_d1) v(xcore.xoff_d1_filtered)
+ v(xcore.o1p) v(xcore.o1n) v(xcore.xoff_sc) v(xcore.xoff_st) v(compl)

* hold at the default count
tran 0.2n 300n
wrdata offset_main.txt v(vop) v(von) v(acquire) v(xcore.xoff_vc) v(xcore.xoff_vr) v(xcore.xoff_ota) v(xcore.xoff_d1) v(xcore.xoff_d1_filtered) v(xcore.o1p) v(xcore.o1n) v(xcore.xoff_sc) v(compl)
let out = (v(vop) - v(von))*1e3
let hold = (v(xcore.xoff_vc) - v(xcore.xoff_vr))*1e3
meas tran before_mv find out at=261n
meas tran held_mv   find out at=282.9n
meas tran hold_before_mv find hold at=261n
meas tran hold_after_mv  find hold at=282.9n
let step_mv = held_mv - before_mv
let hold_step_mv = hold_after_mv - hold_before_mv
print step_mv hold_step_mv

* settled reference, 13 cycles more; the error compares the held output at
* ready with it, as the wakeup bench does
alterparam thold=392.05n
reset
tran 0.2n 400n
wrdata offset_ref.txt v(vop) v(von) v(acquire) v(xcore.xoff_vc) v(xcore.xoff_vr) v(xcore.xoff_ota) v(xcore.xoff_d1) v(xcore.xoff_d1_filtered) v(xcore.o1p) v(xcore.o1n) v(xcore.xoff_sc) v(compl)
let out = (v(vop) - v(von))*1e3
meas tran early_mv   find out at=261n
meas tran settled_mv find out at=387n
let settling_mv = early_mv - settled_mv
let error_mv = tran1.held_mv - settled_mv
print settling_mv error_mv
.endc

.end
