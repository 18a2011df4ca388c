* Supply current of each analog block, awake, at its operating point
* ----------------------------------------------------------------------------
* block_current.sp  Supply current by block
* ----------------------------------------------------------------------------

.include $ROOT/benches/board.inc
.include $ROOT/build/netlist/rx_bias.spice
.include $ROOT/build/netlist/rx_dac.spice
.include $ROOT/build/netlist/rx_comparator.spice

* The blocks of board_chain, each fed from vdda through its own 0 V sense
* source; loops closed, offset loop acquiring, thresholds at codes 9 and 30.
xsup  vdda vssa vddd vssd board_supplies
xapd  apd inp inn board_apd
xiref iref board_iref
iapd  0 apd dc 0

vs_bias  vdda a_bias  0
vs_core  vdda a_core  0
vs_dacl  vdda a_dacl  0
vs_dacu  vdda a_dacu  0
vs_cmpl  vdda a_cmpl  0
vs_cmpu  vdda a_cmpu  0

xbias iref vddd ib_tia ib_pa1 ib_pa2 ib_off ib_cmpl ib_cmpu idac_l idac_u a_bias vssa rx_bias
xcore inp inn inp inn vop von vop von ib_tia ib_pa1 ib_pa2 ib_off vddd vddd a_core vssa rx_core
xthl  thl5 thl4 thl3 thl2 thl1 thl0 board_code6 code=9
xthu  thu5 thu4 thu3 thu2 thu1 thu0 board_code6 code=30
xdacl thl5 thl4 thl3 thl2 thl1 thl0 thlp thln idac_l a_dacl vssa rx_dac
xdacu thu5 thu4 thu3 thu2 thu1 thu0 thup thun idac_u a_dacu vssa rx_dac
xcmpl vop von thlp thln compl ib_cmpl vddd a_cmpl vssa vddd vssd rx_comparator
xcmpu vop von thup thun compu ib_cmpu vddd a_cmpu vssa vddd vssd rx_comparator
cout_l compl 0 20f
cout_u compu 0 20f

.control
op
let bias_ma = vs_bias#branch * 1e3
let core_ma = vs_core#branch * 1e3
let dac_ma  = (vs_dacl#branch + vs_dacu#branch) * 1e3
let comp_ma = (vs_cmpl#branch + vs_cmpu#branch) * 1e3
let vddd_ma = v.xsup.vboard_vddd#branch * -1e3
echo "bias_ma = $&bias_ma" > block_current_values.txt
echo "core_ma = $&core_ma" >> block_current_values.txt
echo "dac_ma = $&dac_ma" >> block_current_values.txt
echo "comparator_ma = $&comp_ma" >> block_current_values.txt
echo "vddd_static_ma = $&vddd_ma" >> block_current_values.txt
.endc

.end
