inirung collector-emitter voltages through a supply ramp with EN high
.include benches/fixture.sp
.include cells/lna.sp

* Three copies of the amplifier, each with its own supply, reference and EN,
* run in one transient. Each supply rises from 0 V in 2 us through the bond
* wire, and each EN follows it from a CMOS buffer whose input is high
* throughout. The references differ:
*   a   flowing from the start (it follows the supply up to 1.5 V)
*   b   on 1 us after the ramp ends (3 us)
*   c   on 8 us after the ramp ends (10 us)
.param tramp = 2u

.subckt startup_case RFOUT VCC EN IREF REFON
vsup vs 0 dc {vdd} pwl(0 0 {tramp} {vdd})
lbond vs vb 1n
rbond vb VCC 0.2
xreference VCC IREF REFON 0 reference
vhigh step 0 dc 1
xenable EN step VCC 0 enable_buffer
xdut rfin RFOUT VCC 0 IREF EN lna
rsource rfin 0 50
xload RFOUT port 0 mixer_load
rport port 0 50
.ends startup_case

vrefa refona 0 dc 1
vrefb refonb 0 pwl(0 0 3u 0 3.001u 1)
vrefc refonc 0 pwl(0 0 10u 0 10.001u 1)
xa rfouta vcca ena irefa refona startup_case
xb rfoutb vccb enb irefb refonb startup_case
xc rfoutc vccc enc irefc refonc startup_case

* As in the modes bench: the PWL edges are breakpoints, the truncation bound
* (reltol 1e-4) keeps the step short while a node moves, and the 20 ns
* largest step applies only in the dwells.
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16

.control
set num_threads=1
save rfouta rfoutb rfoutc i(v.xc.vsup)
+ xa.xdut.xamplifier.emit xa.xdut.xamplifier.xcore.x xa.xdut.xamplifier.xcore.qc xa.xdut.xamplifier.xcore.refe xa.xdut.ibias xa.xdut.xamplifier.vbias xa.xdut.xamplifier.xcore.vd xa.xdut.xamplifier.xcore.case xa.xdut.xamplifier.xcore.qhc
+ xb.xdut.xamplifier.emit xb.xdut.xamplifier.xcore.x xb.xdut.xamplifier.xcore.qc xb.xdut.xamplifier.xcore.refe xb.xdut.ibias xb.xdut.xamplifier.vbias xb.xdut.xamplifier.xcore.vd xb.xdut.xamplifier.xcore.case xb.xdut.xamplifier.xcore.qhc
+ xc.xdut.xamplifier.emit xc.xdut.xamplifier.xcore.x xc.xdut.xamplifier.xcore.qc xc.xdut.xamplifier.xcore.refe xc.xdut.ibias xc.xdut.xamplifier.vbias xc.xdut.xamplifier.xcore.vd xc.xdut.xamplifier.xcore.case xc.xdut.xamplifier.xcore.qhc
tran 1n 13u 0 20n

* EVERY HBT AT EVERY INSTANT, IN EACH CASE
* The QHC clamp diodes (collector on base) see one VBE each, and the array's
* dummies are tied off, so neither is read.
let peaks = vector(18)
let k = 0
foreach case a b c
  let vce_q1 = v(x{$case}.xdut.xamplifier.xcore.x) - v(x{$case}.xdut.xamplifier.emit)
  let vce_q2 = v(rfout{$case}) - v(x{$case}.xdut.xamplifier.xcore.x)
  let vce_qref = v(x{$case}.xdut.xamplifier.xcore.qc) - v(x{$case}.xdut.xamplifier.xcore.refe)
  let vce_qd = v(x{$case}.xdut.ibias) - v(x{$case}.xdut.xamplifier.xcore.qc)
  let vce_qh = v(x{$case}.xdut.xamplifier.xcore.qhc) - v(x{$case}.xdut.xamplifier.vbias)
  let vce_qcas = v(x{$case}.xdut.xamplifier.xcore.vd) - v(x{$case}.xdut.xamplifier.xcore.case)
  let p_q1 = maximum(vce_q1)
  let p_q2 = maximum(vce_q2)
  let p_qref = maximum(vce_qref)
  let p_qd = maximum(vce_qd)
  let p_qh = maximum(vce_qh)
  let p_qcas = maximum(vce_qcas)
  let peaks[k] = p_q1
  let peaks[k+1] = p_q2
  let peaks[k+2] = p_qref
  let peaks[k+3] = p_qd
  let peaks[k+4] = p_qh
  let peaks[k+5] = p_qcas
  echo "case $case: Q1 $&p_q1 Q2 $&p_q2 Qref $&p_qref Qd $&p_qd Qh $&p_qh Qcas $&p_qcas"
  let k = k + 6
end
let vce_peak_v = maximum(peaks)
echo "vce_peak_v = $&vce_peak_v"

* SUPPLY CURRENT WITH EN HIGH AND NO REFERENCE
* Case c just before its reference arrives, for the datasheet
meas tran isupply_noref find i(v.xc.vsup) at=9.9u
let noref_current_ua = -isupply_noref*1e6
echo "noref_current_ua = $&noref_current_ua"
.endc
.end
