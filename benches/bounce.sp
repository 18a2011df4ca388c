* No false stops under supply bounce
* ----------------------------------------------------------------------------
* bounce.sp  Quiet input, 30 mV of 100 MHz bounce, 1 us awake
* ----------------------------------------------------------------------------

.include $ROOT/benches/board.inc
.include $ROOT/build/netlist/bomlix_rx.spice
.include $ROOT/spice/rx_sequencer.spice

* 30 mV on vdda and vddd, in antiphase on vssa and vssd, from the start
xbench apd pd_src stop1 stop2 stop3 ready board_macro bounce=30m bias_cycles=2 amp_cycles=14
vpd  pd_src 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)
iapd 0 apd dc 0

.control
set wr_singlescale
set wr_vecnames
save v(stop1) v(stop2) v(stop3) v(ready) v(xbench.xdut.vop) v(xbench.xdut.von)
tran 0.2n 1.32u
wrdata bounce.txt v(stop1) v(stop2) v(stop3) v(ready) v(xbench.xdut.vop) v(xbench.xdut.von)
echo "window_s = 1e-6" > bounce_values.txt
.endc

.end
