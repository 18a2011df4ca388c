* Stop1 walk over the amplitude sweep
* ----------------------------------------------------------------------------
* walk.sp  Code search, then 13 pulses from 1.8 uA to 1.8 mA
* ----------------------------------------------------------------------------

.include $ROOT/benches/board.inc
.include $ROOT/build/netlist/bomlix_rx.spice
.include $ROOT/spice/rx_sequencer.spice

* Run 1 ramps the input at codes 9 and 15; benches/post/walk_code.tcl fits
* the trip current against the code and picks the code nearest 0.9 uA.
* Run 2 ramps at that code, to print its trip, then sends the pulses.
* Steps are held to 0.2 ns, as in every whole-macro deck: at 0.5 ns gear
* stalled on pulse and ramp edges (design failures, entry 8).
* The clock stops after 28 cycles, once ready has risen (212 to 233 ns).
.param search=1 code=9
.param ramp_a=215n ramp_b=340n switch=285n ramp_c=215n first=310n spacing=60n

* The sweep holds 13 amplitudes, four a decade. The model bench sets fewer,
* equally spaced in log from 1.8 uA to 1.8 mA, and the run ends after them.
.param pulses=13
.param ratio={1000**(1/(pulses-1))}
.csparam sweep_end={first+pulses*spacing+10n}
.csparam sweep_pulses={pulses}

xbench apd pd_src stop1 stop2 stop3 ready board_macro thl={code} thl_next={search ? 15 : code}
+ thl_switch={switch} bias_cycles=2 amp_cycles=14 clk_cycles=28
vpd pd_src 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)

* search ramps, 20 nA/ns
iramp_a 0 apd pwl(0 0 {ramp_a} 0 {ramp_a+60n} {search*1.2u} {ramp_a+65n} 0)
iramp_b 0 apd pwl(0 0 {ramp_b} 0 {ramp_b+90n} {search*1.8u} {ramp_b+95n} 0)

* trip ramp and the sweep
iramp_c 0 apd pwl(0 0 {ramp_c} 0 {ramp_c+75n} {(1-search)*1.5u} {ramp_c+80n} 0)
ip1  0 apd pulse(0 {(1-search)*(0<pulses)*1.8u*ratio**0} {first+0*spacing} 1.5n 1.5n 1.5n 1)
ip2  0 apd pulse(0 {(1-search)*(1<pulses)*1.8u*ratio**1} {first+1*spacing} 1.5n 1.5n 1.5n 1)
ip3  0 apd pulse(0 {(1-search)*(2<pulses)*1.8u*ratio**2} {first+2*spacing} 1.5n 1.5n 1.5n 1)
ip4  0 apd pulse(0 {(1-search)*(3<pulses)*1.8u*ratio**3} {first+3*spacing} 1.5n 1.5n 1.5n 1)
ip5  0 apd pulse(0 {(1-search)*(4<pulses)*1.8u*ratio**4} {first+4*spacing} 1.5n 1.5n 1.5n 1)
ip6  0 apd pulse(0 {(1-search)*(5<pulses)*1.8u*ratio**5} {first+5*spacing} 1.5n 1.5n 1.5n 1)
ip7  0 apd pulse(0 {(1-search)*(6<pulses)*1.8u*ratio**6} {first+6*spacing} 1.5n 1.5n 1.5n 1)
ip8  0 apd pulse(0 {(1-search)*(7<pulses)*1.8u*ratio**7} {first+7*spacing} 1.5n 1.5n 1.5n 1)
ip9  0 apd pulse(0 {(1-search)*(8<pulses)*1.8u*ratio**8} {first+8*spacing} 1.5n 1.5n 1.5n 1)
ip10 0 apd pulse(0 {(1-search)*(9<pulses)*1.8u*ratio**9} {first+9*spacing} 1.5n 1.5n 1.5n 1)
ip11 0 apd pulse(0 {(1-search)*(10<pulses)*1.8u*ratio**10} {first+10*spacing} 1.5n 1.5n 1.5n 1)
ip12 0 apd pulse(0 {(1-search)*(11<pulses)*1.8u*ratio**11} {first+11*spacing} 1.5n 1.5n 1.5n 1)
ip13 0 apd pulse(0 {(1-search)*(12<pulses)*1.8u*ratio**12} {first+12*spacing} 1.5n 1.5n 1.5n 1)

.control
set wr_singlescale
set wr_vecnames
save v(stop1) v(stop2) v(stop3) v(ready)
tran 0.2n 440n
wrdata walk_search.txt v(stop1) v(ready)
echo "slope_a_per_s = 20" > walk_search_values.txt
echo "ramp_a_s = 215e-9" >> walk_search_values.txt
echo "ramp_b_s = 340e-9" >> walk_search_values.txt
echo "code_a = 9" >> walk_search_values.txt
echo "code_b = 15" >> walk_search_values.txt
shell tclsh $ROOT/benches/post/walk_code.tcl walk_search.txt walk_search_values.txt walk_code.txt
fopen handle walk_code.txt
fread code $handle length
fclose $handle
alterparam code = $code
alterparam search = 0
reset
save v(stop1) v(stop2) v(stop3) v(ready) v(xbench.vdda) v(xbench.vssa) v(xbench.inp) v(xbench.inn) v(xbench.xdut.xcore.tp) v(xbench.xdut.xcore.tn) v(xbench.xdut.xcore.xtia_xa) v(xbench.xdut.xcore.xtia_xb) v(xbench.xdut.xcore.xtia_sa) v(xbench.xdut.xcore.xtia_sb) v(xbench.xdut.xcore.o1p) v(xbench.xdut.xcore.o1n) v(xbench.xdut.xcore.xpa1_s) v(xbench.xdut.xcore.xpa2_s) v(xbench.xdut.vop) v(xbench.xdut.von)
tran 0.2n $&sweep_end
wrdata walk.txt v(stop1) v(stop2) v(stop3) v(ready) v(xbench.vdda) v(xbench.vssa) v(xbench.inp) v(xbench.inn) v(xbench.xdut.xcore.tp) v(xbench.xdut.xcore.tn) v(xbench.xdut.xcore.xtia_xa) v(xbench.xdut.xcore.xtia_xb) v(xbench.xdut.xcore.xtia_sa) v(xbench.xdut.xcore.xtia_sb) v(xbench.xdut.xcore.o1p) v(xbench.xdut.xcore.o1n) v(xbench.xdut.xcore.xpa1_s) v(xbench.xdut.xcore.xpa2_s) v(xbench.xdut.vop) v(xbench.xdut.von)
echo "code = $code" > walk_values.txt
echo "slope_a_per_s = 20" >> walk_values.txt
echo "ramp_s = 215e-9" >> walk_values.txt
echo "first_s = 310e-9" >> walk_values.txt
echo "spacing_s = 60e-9" >> walk_values.txt
echo "pulses = $&sweep_pulses" >> walk_values.txt
.endc

.end
