* Chain and comparator pulse responses for the model
* ----------------------------------------------------------------------------
* chain_pulses.sp  The 13 sweep pulses into the chain and both comparators
* ----------------------------------------------------------------------------

.include $ROOT/benches/board.inc

* Threshold outputs of the DACs at their codes come from the trip deck.
.param thl_p=0.92 thl_n=0.88 thu_p=0.95 thu_n=0.85 first=10n spacing=25n

xsup   vdda vssa vddd vssd board_supplies
xapd   apd inp inn board_apd
xiref  iref board_iref
xbias  iref vddd ib_tia ib_pa1 ib_pa2 ib_off ib_cmpl ib_cmpu idac_l idac_u vdda vssa rx_bias
xcore  inp inn inp inn vop von vop von ib_tia ib_pa1 ib_pa2 ib_off vddd acq vdda vssa rx_core
xcmpl  vop von thlp thln compl ib_cmpl vddd vdda vssa vddd vssd rx_comparator
xcmpu  vop von thup thun compu ib_cmpu vddd vdda vssa vddd vssd rx_comparator
xwire_p vop vssa cparasitic C=50f
xwire_n von vssa cparasitic C=50f

* The DACs cost most of a transient, so each threshold is a source at the
* DAC's own output levels behind its 3 kOhm a side, with its 0.94 pF across.
vthlp  thlp_s 0 {thl_p}
vthln  thln_s 0 {thl_n}
vthup  thup_s 0 {thu_p}
vthun  thun_s 0 {thu_n}
rthlp  thlp_s thlp 3k
rthln  thln_s thln 3k
rthup  thup_s thup 3k
rthun  thun_s thun 3k
cthl   thlp thln 0.94p
cthu   thup thun 0.94p
xldacl vdda idac_l vssa rppd w=2u l=300u m=1 b=0
xldacu vdda idac_u vssa rppd w=2u l=300u m=1 b=0

* comparator loads as in the macro
xdlyl  compl_d compl vddd vssd sg13g2_dlygate4sd1_1
xdlyu  compu_d compu vddd vssd sg13g2_dlygate4sd1_1
xrest  rest compl compu compl_d compu_d vddd vssd sg13g2_nor4_1
cwirel compl vssd 20f
cwireu compu vssd 20f

* Stop path of the macro: the lower comparator's delayed output through the
* gate and buffer into the TDC load, with the other gate input high
xgate1 s1 compl_d vddd vddd vssd sg13g2_and2_1
xbuf1  stop1 s1 vddd vssd sg13g2_buf_4
xload1 stop1 vddd vssd board_stop_load

* The loop settles at the operating point and holds from 2 ns on, as it
* does once the macro is ready.
vacq   acq 0 pwl(0 {vddd} 2n {vddd} 2.1n 0)

* sweep pulses, four amplitudes a decade
ip1  0 apd pulse(0 1.8u    {first+0*spacing}  1.5n 1.5n 1.5n 1)
ip2  0 apd pulse(0 3.2009u {first+1*spacing}  1.5n 1.5n 1.5n 1)
ip3  0 apd pulse(0 5.6921u {first+2*spacing}  1.5n 1.5n 1.5n 1)
ip4  0 apd pulse(0 10.122u {first+3*spacing}  1.5n 1.5n 1.5n 1)
ip5  0 apd pulse(0 18u     {first+4*spacing}  1.5n 1.5n 1.5n 1)
ip6  0 apd pulse(0 32.009u {first+5*spacing}  1.5n 1.5n 1.5n 1)
ip7  0 apd pulse(0 56.921u {first+6*spacing}  1.5n 1.5n 1.5n 1)
ip8  0 apd pulse(0 101.22u {first+7*spacing}  1.5n 1.5n 1.5n 1)
ip9  0 apd pulse(0 180u    {first+8*spacing}  1.5n 1.5n 1.5n 1)
ip10 0 apd pulse(0 320.09u {first+9*spacing}  1.5n 1.5n 1.5n 1)
ip11 0 apd pulse(0 569.21u {first+10*spacing} 1.5n 1.5n 1.5n 1)
ip12 0 apd pulse(0 1.0122m {first+11*spacing} 1.5n 1.5n 1.5n 1)
ip13 0 apd pulse(0 1.8m    {first+12*spacing} 1.5n 1.5n 1.5n 1)

* Steps are held to 0.1 ns: at 0.2 ns, as in the whole-macro decks, the
* ff_cold run stopped at the edge of the 32 uA pulse with "timestep too
* small" at the package node of vdda (model, ff_cold).
.control
set wr_singlescale
set wr_vecnames
save v(vop) v(von) v(compl) v(compu) v(compl_d) v(stop1)
tran 0.1n 340n
wrdata chain_pulses.txt v(vop) v(von) v(compl) v(compu) v(compl_d) v(stop1)
echo "first_s = 10e-9" > chain_pulses_values.txt
echo "spacing_s = 25e-9" >> chain_pulses_values.txt
.endc

.end
