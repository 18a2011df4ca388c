* ----------------------------------------------------------------------------
* board.inc  Board, package and sources shared by the benches
* ----------------------------------------------------------------------------

* Every supply and ground pin is fed through 1 nH and 0.2 Ohm of package.
* bounce is the 100 MHz amplitude on the supplies, in antiphase on the grounds.
.subckt board_supplies vdda vssa vddd vssd params: bounce=0
vboard_vdda bvdda 0 dc {vdd}  sin({vdd}  {bounce} 100meg 0 0 0)
vboard_vssa bvssa 0 dc 0      sin(0      {bounce} 100meg 0 0 180)
vboard_vddd bvddd 0 dc {vddd} sin({vddd} {bounce} 100meg 0 0 0)
vboard_vssd bvssd 0 dc 0      sin(0      {bounce} 100meg 0 0 180)
lpkg_vdda bvdda pvdda 1n
rpkg_vdda pvdda vdda  0.2
lpkg_vssa bvssa pvssa 1n
rpkg_vssa pvssa vssa  0.2
lpkg_vddd bvddd pvddd 1n
rpkg_vddd pvddd vddd  0.2
lpkg_vssd bvssd pvssd 1n
rpkg_vssd pvssd vssd  0.2
.ends board_supplies

* Photodiode (1.5 pF, 20 Ohm) and its board dummy, 0.2 pF of pad on each pin.
* The pulse current is pushed into node apd by the bench. skew detunes the dummy.
.subckt board_apd apd inp inn params: skew=0
capd    apd   0   1.5p
rapd    apd   inp 20
cpad_p  inp   0   0.2p
cdummy  dummy 0   {1.5p*(1+skew)}
rdummy  dummy inn 20
cpad_n  inn   0   0.2p
.ends board_apd

* 100 MHz clock, 100 ps edges, 50 Ohm; it stops after the given number of cycles
.subckt board_clock clk params: cycles=1e9
vboard_clk bclk 0 pulse(0 {vddd} 2n 100p 100p 4.9n 10n {cycles})
rsrc_clk   bclk clk 50
.ends board_clock

* 10 uA reference in parallel with 1 MOhm
.subckt board_iref iref
iboard_ref 0 iref 10u
rboard_ref iref 0 1meg
.ends board_iref

* Code pins, tied on the board through 1 kOhm; the code may change once, at tswitch
.subckt board_code6 b5 b4 b3 b2 b1 b0 params: code=0 code2=-1 tswitch=10u
.param next={code2 < 0 ? code : code2}
vb5 t5 0 pwl(0 {vddd*(floor(code/32) - 2*floor(code/64))} {tswitch} {vddd*(floor(code/32) - 2*floor(code/64))}
+ {tswitch+100p} {vddd*(floor(next/32) - 2*floor(next/64))})
vb4 t4 0 pwl(0 {vddd*(floor(code/16) - 2*floor(code/32))} {tswitch} {vddd*(floor(code/16) - 2*floor(code/32))}
+ {tswitch+100p} {vddd*(floor(next/16) - 2*floor(next/32))})
vb3 t3 0 pwl(0 {vddd*(floor(code/8) - 2*floor(code/16))} {tswitch} {vddd*(floor(code/8) - 2*floor(code/16))}
+ {tswitch+100p} {vddd*(floor(next/8) - 2*floor(next/16))})
vb2 t2 0 pwl(0 {vddd*(floor(code/4) - 2*floor(code/8))} {tswitch} {vddd*(floor(code/4) - 2*floor(code/8))}
+ {tswitch+100p} {vddd*(floor(next/4) - 2*floor(next/8))})
vb1 t1 0 pwl(0 {vddd*(floor(code/2) - 2*floor(code/4))} {tswitch} {vddd*(floor(code/2) - 2*floor(code/4))}
+ {tswitch+100p} {vddd*(floor(next/2) - 2*floor(next/4))})
vb0 t0 0 pwl(0 {vddd*(floor(code) - 2*floor(code/2))} {tswitch} {vddd*(floor(code) - 2*floor(code/2))}
+ {tswitch+100p} {vddd*(floor(next) - 2*floor(next/2))})
rb5 t5 b5 1k
rb4 t4 b4 1k
rb3 t3 b3 1k
rb2 t2 b2 1k
rb1 t1 b1 1k
rb0 t0 b0 1k
.ends board_code6

* TDC input: each stop drives an inverter and 50 fF
.subckt board_stop_load stop vddd vssd
xtdc  tdc stop vddd vssd sg13g2_inv_2
cstop stop 0 50f
ctdc  tdc  0 5f
.ends board_stop_load

* ----------------------------------------------------------------------------
* Macro on its board
* ----------------------------------------------------------------------------

* The bench drives apd with its pulse sources and pd through its own source.
.subckt board_macro apd pd_src stop1 stop2 stop3 ready
+ params: thl=9 thl_next=-1 thl_switch=10u thu=30 bias_cycles=4 amp_cycles=18 bounce=0 skew=0 clk_cycles=1e9
xsup  vdda vssa vddd vssd board_supplies bounce={bounce}
xapd  apd inp inn board_apd skew={skew}
xclk  clk board_clock cycles={clk_cycles}
xiref iref board_iref
rsrc_pd pd_src pd 50
xthl  thl5 thl4 thl3 thl2 thl1 thl0 board_code6 code={thl} code2={thl_next} tswitch={thl_switch}
xthu  thu5 thu4 thu3 thu2 thu1 thu0 board_code6 code={thu}
xbc   nc_bc5 nc_bc4 bc3 bc2 bc1 bc0 board_code6 code={bias_cycles}
xac   nc_ac5 ac4 ac3 ac2 ac1 ac0 board_code6 code={amp_cycles}
xdut  inp inn iref pd clk thl5 thl4 thl3 thl2 thl1 thl0 thu5 thu4 thu3 thu2 thu1 thu0
+     bc3 bc2 bc1 bc0 ac4 ac3 ac2 ac1 ac0 stop1 stop2 stop3 ready vdda vssa vddd vssd bomlix_rx
xload1 stop1 vddd vssd board_stop_load
xload2 stop2 vddd vssd board_stop_load
xload3 stop3 vddd vssd board_stop_load
xloadr ready vddd vssd board_stop_load
.ends board_macro

* ----------------------------------------------------------------------------
* Analog chain on its board, awake, for the small-signal benches
* ----------------------------------------------------------------------------

* rx_core with its bias cell and both comparators and DACs as loads. The loop
* nodes stay apart: the bench joins inp to fbp and vop to senp, or probes them.
* Enables are tied high; acquire follows the acq port.
.subckt board_chain apd inp fbp inn fbn vop von senp senn acq params: skew=0 thl=9 thu=30
xsup  vdda vssa vddd vssd board_supplies
xapd  apd inp inn board_apd skew={skew}
xiref iref board_iref
xbias iref vddd ib_tia ib_pa1 ib_pa2 ib_off ib_cmpl ib_cmpu idac_l idac_u vdda vssa rx_bias
xcore inp inn fbp fbn vop von senp senn ib_tia ib_pa1 ib_pa2 ib_off vddd acq vdda vssa rx_core
xthl  thl5 thl4 thl3 thl2 thl1 thl0 board_code6 code={thl}
xthu  thu5 thu4 thu3 thu2 thu1 thu0 board_code6 code={thu}
xdacl thl5 thl4 thl3 thl2 thl1 thl0 thlp thln idac_l vdda vssa rx_dac
xdacu thu5 thu4 thu3 thu2 thu1 thu0 thup thun idac_u vdda vssa rx_dac
xcmpl vop von thlp thln compl ib_cmpl vddd vdda vssa vddd vssd rx_comparator
xcmpu vop von thup thun compu ib_cmpu vddd vdda vssa vddd vssd rx_comparator
cout_l compl 0 20f
cout_u compu 0 20f
xwire_p vop vssa cparasitic C=50f
xwire_n von vssa cparasitic C=50f
.ends board_chain
