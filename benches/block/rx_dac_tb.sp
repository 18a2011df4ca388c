rx_dac code sweep
* ----------------------------------------------------------------------------
* rx_dac_tb.sp  Threshold DAC transfer, linearity and leakage
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and corner
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd  = 1.20
.param vddd = 1.20
.temp 27
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

.include ../../build/netlist/rx_dac.spice
.include ../../build/netlist/rx_bias.spice
.include ../../build/netlist/rx_comparator.spice

Xdac code[5] code[4] code[3] code[2] code[1] code[0] thp thn idac vdda 0 rx_dac

* supplies and bias
Vvdda  vdda  0  {vdd}
Vvddd  vddd  0  {vddd}
Iidac  idac  0  20u

* comparator threshold pair
Cthp   thp   0  100f
Cthn   thn   0  100f

* ----------------------------------------------------------------------------
* Wake-up and kick, both DACs with the bias cell and comparators
* ----------------------------------------------------------------------------

* On supplies of their own, so that the code sweep checks its own current.
* bias_en rises at 20 ns and amp_en 38 ns later, as the sequencer does at the
* default counts. The comparator inputs sit at the chain common mode behind
* 330 Ohm (the stage 2 load) and step by 500 mV differentially at 260 ns.
Vtdda  tvdda  0  {vdd}
Vtddd  tvddd  0  {vddd}
Vben   ben_src  0  pulse(0 {vddd} 20n 100p 100p 10u 20u)
Rben   ben_src  ben  50
Vaen   aen_src  0  pulse(0 {vddd} 58n 100p 100p 10u 20u)
Raen   aen_src  aen  50
Itref  0  tiref  10u
Rtref  tiref  0  1meg

Xtbias tiref ben ttia tpa1 tpa2 toff tcmpl tcmpu tdacl tdacu tvdda 0 rx_bias
XLttia  ttia  ttia  tvdda  tvdda  sg13_lv_pmos  w=20u   l=0.5u  ng=4  m=1
XLtpa1  tpa1  tpa1  0      0      sg13_lv_nmos  w=3.2u  l=0.5u  ng=1  m=1
XLtpa2  tpa2  tpa2  0      0      sg13_lv_nmos  w=3.2u  l=0.5u  ng=1  m=1
XLtoff  toff  toff  0      0      sg13_lv_nmos  w=2u    l=0.5u  ng=1  m=1

* lower DAC at code 9, upper at code 30
Xtdacl 0 0 tvddd 0 0 tvddd tthlp tthln tdacl tvdda 0 rx_dac
Xtdacu 0 tvddd tvddd tvddd tvddd 0 tthup tthun tdacu tvdda 0 rx_dac
Xtcmpl vip vin tthlp tthln tcompl tcmpl aen tvdda 0 tvddd 0 rx_comparator
Xtcmpu vip vin tthup tthun tcompu tcmpu aen tvdda 0 tvddd 0 rx_comparator

Vchain chain  0  {vdd - 0.30}
Vstep  step   0  pwl(0 0 260n 0 261.5n 0.25)
Evip   chainp chain  step  0  1
Evin   chainn chain  step  0  -1
Rvip   chainp vip  330
Rvin   chainn vin  330

* code bits, set from the control loop
Vcode5 code[5] 0 0
Vcode4 code[4] 0 0
Vcode3 code[3] 0 0
Vcode2 code[2] 0 0
Vcode1 code[1] 0 0
Vcode0 code[0] 0 0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

* results live in their own plot, because every op opens a new one
op
set first = $curplot
set curplot = new
set results = $curplot
let logic_high = {$first}.vddd
let supply     = {$first}.vdda
let failures   = 0
let difference = vector(64) * 0
let centre     = vector(64) * 0
let powerdown_code0_na  = -1
let powerdown_code63_na = -1

let code = 0
dowhile code < 64
  let level = logic_high * (floor(code / 32) % 2)
  alter vcode5 dc = $&level
  let level = logic_high * (floor(code / 16) % 2)
  alter vcode4 dc = $&level
  let level = logic_high * (floor(code / 8) % 2)
  alter vcode3 dc = $&level
  let level = logic_high * (floor(code / 4) % 2)
  alter vcode2 dc = $&level
  let level = logic_high * (floor(code / 2) % 2)
  alter vcode1 dc = $&level
  let level = logic_high * (code % 2)
  alter vcode0 dc = $&level

  op

  * a failed op leaves an empty plot, so the check cannot be assigned and stays 0
  set point = $curplot
  setplot $results
  let solved = 0
  let solved = abs({$point}.vvdda#branch + 20e-6) lt 50e-9
  let failures = failures + 1 - solved
  let difference[code] = {$point}.thp - {$point}.thn
  let centre[code]     = ({$point}.thp + {$point}.thn) / 2
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let lsb_mv           = 1000 * (difference[63] - difference[0]) / 63
let lsb_error_pct    = 100 * (lsb_mv / 3.016 - 1)
let span_mv          = 1000 * difference[63]
let offset_mv        = 1000 * difference[0]
let code9_mv         = 1000 * difference[9]
let code30_mv        = 1000 * difference[30]
let centre_v         = mean(centre)
let centre_error_mv  = 1000 * (centre_v - (supply - 0.30))
let centre_spread_mv = 1000 * (vecmax(centre) - vecmin(centre))
let centre9_error_mv = 1000 * (centre[9] - (supply - 0.30))

let ideal     = vector(64) * lsb_mv / 1000 + difference[0]
let inl       = (difference - ideal) / (lsb_mv / 1000)
let steps     = difference[1,63] - difference[0,62]
let dnl       = steps / (lsb_mv / 1000) - 1
let inl_lsb   = vecmax(abs(inl))
let dnl_lsb   = vecmax(abs(dnl))
let monotonic = vecmin(steps) gt 0

* ----------------------------------------------------------------------------
* Power-down leakage
* ----------------------------------------------------------------------------

* the string floats up to vdda with idac at 0 A, so only inverter and gate leakage remain
alter iidac dc = 0
op
set point = $curplot
setplot $results
let solved = 0
let solved = abs({$point}.idac - supply) lt 1e-3
let failures = failures + 1 - solved
let powerdown_code63_na = -1e9 * {$point}.vvdda#branch

alter vcode5 dc = 0
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
op
set point = $curplot
setplot $results
let solved = 0
let solved = abs({$point}.idac - supply) lt 1e-3
let failures = failures + 1 - solved
let powerdown_code0_na = -1e9 * {$point}.vvdda#branch

print failures
print lsb_mv lsb_error_pct span_mv offset_mv code9_mv code30_mv
print inl_lsb dnl_lsb monotonic
print centre_v centre_error_mv centre_spread_mv centre9_error_mv
print powerdown_code0_na powerdown_code63_na

* ----------------------------------------------------------------------------
* Wake-up settling and kick of the code 9 output
* ----------------------------------------------------------------------------

* wake_settle_ns is the last time the output lies 0.3 mV or more from its
* value at 255 ns, from bias_en at 20.05 ns, and wake_settle_bias_ns the same
* before amp_en rises. enable_kick_mv is the largest error after amp_en,
* when the comparator input pairs draw their channel charge. kick_peak_mv is
* the largest move after the step starts, kick_3ns_mv the move 3 ns after it
* ends.
save v(tthlp) v(tthln)
tran 0.1n 275n 0 0.1n
let thl = v(tthlp) - v(tthln)
meas tran final_v   find thl at=255n
meas tran before_v  find thl at=259.9n
meas tran at40_v    find thl at=60.05n
meas tran after3_v  find thl at=264.5n
meas tran kick_max  max thl from=260n to=275n
meas tran kick_min  min thl from=260n to=275n
let wake_outside    = (abs(thl - final_v) ge 0.3e-3) * (time le 255e-9)
let wake_settle_ns  = (vecmax(time * wake_outside) - 20.05e-9) * 1e9
let wake_error40_mv = 1000 * (at40_v - final_v)
let bias_outside    = wake_outside * (time lt 58e-9)
let wake_settle_bias_ns = (vecmax(time * bias_outside) - 20.05e-9) * 1e9
let enable_error    = abs(thl - final_v) * (time ge 58e-9) * (time le 255e-9)
let enable_kick_mv  = 1000 * vecmax(enable_error)
let kick_peak_mv    = 1000 * max(kick_max - before_v, before_v - kick_min)
let kick_3ns_mv     = 1000 * (after3_v - before_v)
let code9_wake_mv   = 1000 * final_v

print code9_wake_mv wake_settle_ns wake_settle_bias_ns wake_error40_mv enable_kick_mv
print kick_peak_mv kick_3ns_mv
.endc

.end
