rx_core overload recovery testbench
* ----------------------------------------------------------------------------
* rx_overload_tb.sp  Chain recovery after overload pulses
* ----------------------------------------------------------------------------

.param vdd  = 1.20
.param vddd = 1.20
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* The drawn core is simulated as extracted, so make layout must run first.
.include ../../benches/board.inc
.include ../../build/netlist/rx_bias.spice
.include ../../build/netlist/rx_dac.spice
.include ../../build/netlist/rx_comparator.spice
.include ../../build/extracted/rx_core_merged.spice

* ----------------------------------------------------------------------------
* Chain on its board, offset loop held
* ----------------------------------------------------------------------------

* As in chain_ac, the loop sets the operating point and the 1 GH and 1 F pair
* holds the sense inputs through the transient.
xchain apd inp inp inn inn vop von senp senn acq board_chain
vacq    acq  0    {vddd}
lhold_p vop  senp 1g
chold_p senp 0    1
lhold_n von  senn 1g
chold_n senn 0    1

* ----------------------------------------------------------------------------
* Overload pulses, shaped as in the walk bench
* ----------------------------------------------------------------------------

ip1 0 apd pulse(0 57u  20n  1.5n 1.5n 1.5n 1)
ip2 0 apd pulse(0 300u 80n  1.5n 1.5n 1.5n 1)
ip3 0 apd pulse(0 1.8m 140n 1.5n 1.5n 1.5n 1)

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(vop) v(von) v(xchain.xcore.tp) v(xchain.xcore.tn)
+ v(xchain.xcore.o1p) v(xchain.xcore.o1n) v(xchain.compl) v(xchain.thlp) v(xchain.thln)
tran 50p 200n
let vout = v(vop) - v(von)
let vth = v(xchain.thlp) - v(xchain.thln)
let ttia = v(xchain.xcore.tn) - v(xchain.xcore.tp)
wrdata rx_overload.txt vout vth ttia v(inp) v(xchain.compl)

* ----------------------------------------------------------------------------
* Rebound after each pulse
* ----------------------------------------------------------------------------

* The window opens 3 ns after each pulse has fallen, past the clamped recovery.
let start = vector(3)
let start[0] = 20n
let start[1] = 80n
let start[2] = 140n
let k = 0
while k < 3
  let t1 = start[k] + 7.5n
  let t2 = start[k] + 40n
  let rebound = 0
  let trip = 0
  meas tran rebound max vout from=$&t1 to=$&t2
  meas tran trip avg vth from=$&t1 to=$&t2
  let idx = k + 1
  let rebound_mv = 1000 * rebound
  let trip_mv = 1000 * trip
  echo "rebound_$&idx = $&rebound_mv mV against $&trip_mv mV"
  let k = k + 1
end
.endc

.end
