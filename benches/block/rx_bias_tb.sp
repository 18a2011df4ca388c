Bias cell output currents, compliance and power-down leakage
* ----------------------------------------------------------------------------
* rx_bias_tb.sp  Bias cell DC currents and leakage
* ----------------------------------------------------------------------------

* Run from the repository root with PDK=ihp-sg13g2. For another corner, change
* the three .lib lines, .temp and vdd together (ss: res_wcs and cap_wcs,
* ff: res_bcs and cap_bcs).

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.option method=gear reltol=1e-4
.include ../../build/netlist/rx_bias.spice

* ============================================================================
* Supplies and reference
* ============================================================================

Vdd       vdda    0       {vdd}
Ven       en      0       {vdd}
Iref      0       iref    10u
Rref      iref    0       1meg

X1 iref en ib_tia ib_pa1 ib_pa2 ib_off ib_cmpl ib_cmpu idac_l idac_u vdda 0 rx_bias

* ============================================================================
* Output pins held by sources
* ============================================================================

* ib_tia sits a set drop below vdda
Etia      tia_top  0        vdda  0  1
Vtiadrop  tia_top  tia_pin  0.65
Vtia      tia_pin  ib_tia   0

* sourced outputs share one pin voltage
Vsrc      src_pin  0        0.55
Vpa1      ib_pa1   src_pin  0
Vpa2      ib_pa2   src_pin  0
Voff      ib_off   src_pin  0
Vcmpl     ib_cmpl  src_pin  0
Vcmpu     ib_cmpu  src_pin  0

* DAC sinks
Vdac      dac_pin  0        0.75
Vdacl     dac_pin  idac_l   0
Vdacu     dac_pin  idac_u   0

* ============================================================================
* Wake-up from bias_en, second cell with loads
* ============================================================================

* bias_en rises at 20 ns with a 100 ps edge through 50 Ohm. Each output feeds
* the diode its block presents, through a zero-volt source that reads it.
Vwen      wen_src  0        pulse(0 {vdd} 20n 100p 100p 10u 20u)
Rwen      wen_src  wen      50
Iwref     0        wiref    10u
Rwref     wiref    0        1meg

X2 wiref wen wtia wpa1 wpa2 woff wcmpl wcmpu wdacl wdacu vdda 0 rx_bias

Vwtia     wtia_l   wtia     0
XLwtia    wtia_l   wtia_l   vdda  vdda  sg13_lv_pmos  w=20u   l=0.5u  ng=4  m=1
Vwpa1     wpa1     wpa1_l   0
XLwpa1    wpa1_l   wpa1_l   0     0     sg13_lv_nmos  w=3.2u  l=0.5u  ng=1  m=1
Vwpa2     wpa2     wpa2_l   0
XLwpa2    wpa2_l   wpa2_l   0     0     sg13_lv_nmos  w=3.2u  l=0.5u  ng=1  m=1
Vwoff     woff     woff_l   0
XLwoff    woff_l   woff_l   0     0     sg13_lv_nmos  w=2u    l=0.5u  ng=1  m=1
Vwcmpl    wcmpl    wcmpl_l  0
XLwcmpl   wcmpl_l  wcmpl_l  0     0     sg13_lv_nmos  w=2u    l=0.5u  ng=1  m=1
Vwcmpu    wcmpu    wcmpu_l  0
XLwcmpu   wcmpu_l  wcmpu_l  0     0     sg13_lv_nmos  w=2u    l=0.5u  ng=1  m=1

* DAC strings, 15 kOhm from vdda to the sink pin at its working voltage
Vwdacl    wdacl_l  wdacl    0
RLwdacl   vdda     wdacl_l  15k
Vwdacu    wdacu_l  wdacu    0
RLwdacu   vdda     wdacu_l  15k

.control
set num_threads=1

* currents at the nominal pin voltages
op
let tia_ua    = i(vtia)*1e6
let pa1_ua    = i(vpa1)*1e6
let pa2_ua    = i(vpa2)*1e6
let off_ua    = i(voff)*1e6
let cmpl_ua   = i(vcmpl)*1e6
let cmpu_ua   = i(vcmpu)*1e6
let dacl_ua   = i(vdacl)*1e6
let dacu_ua   = i(vdacu)*1e6
let own_ua    = -i(vdd)*1e6 - pa1_ua - pa2_ua - off_ua - cmpl_ua - cmpu_ua
print tia_ua pa1_ua pa2_ua off_ua cmpl_ua cmpu_ua dacl_ua dacu_ua own_ua

* compliance over each pin range
dc Vsrc 0.4 0.7 0.01
let pa_lo   = i(vpa1)[5]
let pa_hi   = i(vpa1)[20]
let off_lo  = i(voff)[0]
let off_hi  = i(voff)[30]
let pa_compliance_pct  = 100*(pa_lo - pa_hi)/pa_lo
let off_compliance_pct = 100*(off_lo - off_hi)/off_lo
print pa_compliance_pct off_compliance_pct
dc Vtiadrop 0.55 0.75 0.01
let tia_compliance_pct = 100*(i(vtia)[0] - i(vtia)[20])/i(vtia)[0]
print tia_compliance_pct
dc Vdac 0.7 1.0 0.01
let dac_compliance_pct = 100*(i(vdacl)[30] - i(vdacl)[0])/i(vdacl)[0]
print dac_compliance_pct

* power-down
alter Ven dc=0
op
let leak_vdda_na = -i(vdd)*1e9
let leak_tia_na  = i(vtia)*1e9
let leak_dac_na  = (i(vdacl) + i(vdacu))*1e9
print leak_vdda_na leak_tia_na leak_dac_na
* ----------------------------------------------------------------------------
* Settling of every output after bias_en
* ----------------------------------------------------------------------------

* Each figure is the last time the current lies outside 1 % of its value at
* 300 ns, from bias_en at 20.05 ns.
save i(vwtia) i(vwpa1) i(vwpa2) i(vwoff) i(vwcmpl) i(vwcmpu) i(vwdacl) i(vwdacu)
tran 0.1n 300n 0 0.1n
let start = 20.05e-9
let current = i(vwtia)
let outside = abs(current - current[length(current) - 1]) gt 0.01 * abs(current[length(current) - 1])
let settle_tia_ns = (vecmax(time * outside) - start) * 1e9
let current = i(vwpa1)
let outside = abs(current - current[length(current) - 1]) gt 0.01 * abs(current[length(current) - 1])
let settle_pa1_ns = (vecmax(time * outside) - start) * 1e9
let current = i(vwpa2)
let outside = abs(current - current[length(current) - 1]) gt 0.01 * abs(current[length(current) - 1])
let settle_pa2_ns = (vecmax(time * outside) - start) * 1e9
let current = i(vwoff)
let outside = abs(current - current[length(current) - 1]) gt 0.01 * abs(current[length(current) - 1])
let settle_off_ns = (vecmax(time * outside) - start) * 1e9
let current = i(vwcmpl)
let outside = abs(current - current[length(current) - 1]) gt 0.01 * abs(current[length(current) - 1])
let settle_cmpl_ns = (vecmax(time * outside) - start) * 1e9
let current = i(vwcmpu)
let outside = abs(current - current[length(current) - 1]) gt 0.01 * abs(current[length(current) - 1])
let settle_cmpu_ns = (vecmax(time * outside) - start) * 1e9
let current = i(vwdacl)
let outside = abs(current - current[length(current) - 1]) gt 0.01 * abs(current[length(current) - 1])
let settle_dacl_ns = (vecmax(time * outside) - start) * 1e9
let current = i(vwdacu)
let outside = abs(current - current[length(current) - 1]) gt 0.01 * abs(current[length(current) - 1])
let settle_dacu_ns = (vecmax(time * outside) - start) * 1e9
let settle_worst_ns = vecmax(vector(8) * 0 + settle_tia_ns)
let settle_worst_ns = max(settle_worst_ns, settle_pa1_ns)
let settle_worst_ns = max(settle_worst_ns, settle_pa2_ns)
let settle_worst_ns = max(settle_worst_ns, settle_off_ns)
let settle_worst_ns = max(settle_worst_ns, settle_cmpl_ns)
let settle_worst_ns = max(settle_worst_ns, settle_cmpu_ns)
let settle_worst_ns = max(settle_worst_ns, settle_dacl_ns)
let settle_worst_ns = max(settle_worst_ns, settle_dacu_ns)
print settle_tia_ns settle_pa1_ns settle_pa2_ns settle_off_ns
print settle_cmpl_ns settle_cmpu_ns settle_dacl_ns settle_dacu_ns settle_worst_ns
.endc

.end
