* Main function at one 9 uA pulse
* ----------------------------------------------------------------------------
* function.sp  Wake-up, then one 9 uA pulse
* ----------------------------------------------------------------------------

.include $ROOT/benches/board.inc
.include $ROOT/build/netlist/bomlix_rx.spice
.include $ROOT/spice/rx_sequencer.spice

* pd released at 50 ns, pulse at 400 ns. The clock stops after 38 cycles,
* about 45 ns after the latest ready (333 ns at ss_hot).
xbench apd pd_src stop1 stop2 stop3 ready board_macro clk_cycles=38
vpd    pd_src 0 pwl(0 {vddd} 50n {vddd} 50.1n 0)
iapd   0 apd pulse(0 9u 400n 1.5n 1.5n 1.5n 1)

.control
set wr_singlescale
set wr_vecnames
save v(stop1) v(stop2) v(stop3) v(ready)
tran 0.1n 480n
wrdata function.txt v(stop1) v(stop2) v(stop3) v(ready)
echo "pulse_s = 400e-9" > function_values.txt
echo "release_s = 50e-9" >> function_values.txt
.endc

.end
