* Single stops from the smallest pulse in input noise
* ----------------------------------------------------------------------------
* single_stops.sp  30 pulses of 1.8 uA at the walk code, seeded noise
* ----------------------------------------------------------------------------

.include $ROOT/benches/board.inc
.include $ROOT/build/netlist/bomlix_rx.spice
.include $ROOT/spice/rx_sequencer.spice

* Run 1 finds the code nearest 0.9 uA by the walk bench's ramps, run 2 sends
* the pulses with noise on the input.
.param search=1 code=9
.param ramp_a=215n ramp_b=340n switch=285n first=400n spacing=20n

* The upper threshold sits at code 63, far above the pulse: at code 30 a
* 1.8 uA pulse peaks near 110 mV at tt and gives a true stop3. The clock
* stops after 28 cycles, once ready has risen.
xbench apd pd_src stop1 stop2 stop3 ready board_macro thl={code} thl_next={search ? 15 : code} thu=63
+ thl_switch={switch} bias_cycles=2 amp_cycles=14 clk_cycles=28
vpd pd_src 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)

* search ramps, 20 nA/ns
iramp_a 0 apd pwl(0 0 {ramp_a} 0 {ramp_a+60n} {search*1.2u} {ramp_a+65n} 0)
iramp_b 0 apd pwl(0 0 {ramp_b} 0 {ramp_b+90n} {search*1.8u} {ramp_b+95n} 0)

* White input current, held 0.5 ns a sample, from 250 ns. 150 nA rms gave
* 4.25 mV rms at the chain output at ss_hot, against 4.84 mV from chain_noise;
* the post script prints the figure that each run measures.
inoise 0 apd dc 0 trrandom(2 0.5n 250n {(1-search)*150n} 0)
ipulse 0 apd pulse(0 {(1-search)*1.8u} {first} 1.5n 1.5n 1.5n {spacing})

.control
set wr_singlescale
set wr_vecnames
save v(stop1) v(ready)
tran 0.2n 440n
wrdata single_search.txt v(stop1) v(ready)
echo "slope_a_per_s = 20" > single_search_values.txt
echo "ramp_a_s = 215e-9" >> single_search_values.txt
echo "ramp_b_s = 340e-9" >> single_search_values.txt
echo "code_a = 9" >> single_search_values.txt
echo "code_b = 15" >> single_search_values.txt
shell tclsh $ROOT/benches/post/walk_code.tcl single_search.txt single_search_values.txt single_code.txt
fopen handle single_code.txt
fread code $handle length
fclose $handle
alterparam code = $code
alterparam search = 0
reset
save v(stop1) v(stop2) v(stop3) v(ready) v(xbench.xdut.vop) v(xbench.xdut.von)
tran 0.2n 1.0u
wrdata single_stops.txt v(stop1) v(stop2) v(stop3) v(ready) v(xbench.xdut.vop) v(xbench.xdut.von)
echo "code = $code" > single_values.txt
echo "quiet_from_s = 260e-9" >> single_values.txt
echo "first_s = 400e-9" >> single_values.txt
echo "spacing_s = 20e-9" >> single_values.txt
echo "pulses = 30" >> single_values.txt
.endc

.end
