* Chain transimpedance and bandwidth
* ----------------------------------------------------------------------------
* chain_ac.sp  Differential transimpedance with the offset loop holding
* ----------------------------------------------------------------------------

.include $ROOT/benches/board.inc

* Under the drawn core's own configuration these cells come from here.
.include $ROOT/build/netlist/rx_bias.spice
.include $ROOT/build/netlist/rx_dac.spice
.include $ROOT/build/netlist/rx_comparator.spice

* The loop settles the operating point, then the 1 GH and 1 F pair opens it
* above a few microhertz, which is the held state seen by a pulse.
xchain apd inp inp inn inn vop von senp senn acq board_chain
vacq   acq 0 {vddd}
lhold_p vop senp 1g
chold_p senp 0 1
lhold_n von senn 1g
chold_n senn 0 1
iapd 0 apd dc 0 ac 1

* At tt gmin and source stepping failed from the configuration's 1 TOhm
* shunt, and the transient fallback cannot close the loop through the 1 F
* hold, so it left the sense inputs at 0 V. A 10 GOhm shunt lets dynamic
* gmin stepping converge, and gives the figures of the 1 TOhm shunt to the
* last digit at the four other corners (chain_ac).
.option rshunt=1e10

.control
* The transient fallback takes steps of 10 ns over 10 us where both kinds
* of stepping fail. It cannot settle the loop through the hold, so a run
* that needs it is flagged by signoff and its figures are not trusted.
optran 1 1 1 10n 10u 0
set wr_singlescale
set wr_vecnames
ac dec 40 1e5 1e10
let zt_db = db(v(vop) - v(von))
wrdata chain_ac.txt zt_db
.endc

.end
