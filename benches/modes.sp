inirung collector-emitter voltages through the mode sequences
.include benches/fixture.sp
.include cells/lna.sp

* SEQUENCE
* 0 us      supply ramp in 2 us, EN low, reference off
* 20 us     reference on through power-down
* 40 us     EN high, wake-up
* 45 us     EN low for 1 us, the reference leaving half-way
* 46 us     EN high with the reference absent
* 66 us     reference back
* 70 us     EN low, the reference off 1 us later
* 80 us     EN high and the reference on together
* 85 us     EN low and the reference off together
* 95 us     EN high and the reference on together
* 100 us    reference off while EN stays high
vstep step 0 pwl(0 0 40u 0 40.001u 1 45u 1 45.001u 0 46u 0 46.001u 1 70u 1 70.001u 0 80u 0 80.001u 1 85u 1 85.001u 0 95u 0 95.001u 1)
vrefon refon 0 pwl(0 0 20u 0 20.001u 1 45.5u 1 45.501u 0 66u 0 66.001u 1 71u 1 71.001u 0 80u 0 80.001u 1 85u 1 85.001u 0 95u 0 95.001u 1 100u 1 100.001u 0)

* SUPPLY, REFERENCE AND ENABLE
.param tramp = 2u
vsup vs 0 dc {vdd} pwl(0 0 {tramp} {vdd})
lbond vs vb 1n
rbond vb vcc 0.2
xreference vcc iref refon 0 reference
xenable en step vcc 0 enable_buffer

* AMPLIFIER AND LOAD
* No tone: the bias states alone set the VCE
xdut rfin rfout vcc 0 iref en lna
rsource rfin 0 50
xload rfout port 0 mixer_load
rport port 0 50

* Every edge of the two PWL sources is a breakpoint, where the step restarts
* small and the truncation bound (reltol 1e-4) then keeps it short while any
* node moves. The 20 ns largest step only applies in the dwells. abstol and
* chgtol are tighter than the defaults because the fast_hot wake-up stopped
* with 'timestep too small' on Qd without them.
* Runs at tmax 0.5 ns read every peak within 1 mV.
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16

.control
set num_threads=1
save vcc rfout xdut.ibias xdut.xamplifier.vbias xdut.xamplifier.emit xdut.xamplifier.xcore.x xdut.xamplifier.xcore.qc xdut.xamplifier.xcore.refe xdut.xamplifier.xcore.vd xdut.xamplifier.xcore.case xdut.xamplifier.xcore.qhc
tran 1n 105u 0 20n

* EVERY HBT AT EVERY INSTANT
* The QHC clamp diodes (collector on base) see one VBE each, and the array's
* dummies are tied off, so neither is read.
let vce_q1 = v(xdut.xamplifier.xcore.x) - v(xdut.xamplifier.emit)
let vce_q2 = v(rfout) - v(xdut.xamplifier.xcore.x)
let vce_qref = v(xdut.xamplifier.xcore.qc) - v(xdut.xamplifier.xcore.refe)
let vce_qd = v(xdut.ibias) - v(xdut.xamplifier.xcore.qc)
let vce_qh = v(xdut.xamplifier.xcore.qhc) - v(xdut.xamplifier.vbias)
let vce_qcas = v(xdut.xamplifier.xcore.vd) - v(xdut.xamplifier.xcore.case)

* Each peak is logged with the moment it occurred (at=)
meas tran peak_q1 max vce_q1
meas tran peak_q2 max vce_q2
meas tran peak_qref max vce_qref
meas tran peak_qd max vce_qd
meas tran peak_qh max vce_qh
meas tran peak_qcas max vce_qcas
let peaks = vector(6)
let peaks[0] = peak_q1
let peaks[1] = peak_q2
let peaks[2] = peak_qref
let peaks[3] = peak_qd
let peaks[4] = peak_qh
let peaks[5] = peak_qcas
let vce_peak_v = maximum(peaks)
let device = 0
let index = 1
while index < 6
  if peaks[index] > peaks[device]
    let device = index
  end
  let index = index + 1
end
if device = 0
  echo "highest: Q1"
end
if device = 1
  echo "highest: Q2"
end
if device = 2
  echo "highest: Qref"
end
if device = 3
  echo "highest: Qd"
end
if device = 4
  echo "highest: Qh"
end
if device = 5
  echo "highest: Qcas"
end
echo "vce_peak_v = $&vce_peak_v"
.endc
.end
