inirung supply current and headroom in power-down
.include benches/fixture.sp
.include cells/lna.sp

* EN is held low through the supply ramp. The reference is off in the first
* case and on throughout in the second, where its output device must drop out.
.param reference_current = 0
xsupply vcc iref 0 supply vdd={vdd} iref={reference_current} tramp=100n
xenable en vcc 0 enable_driver ton=1
xdut rfin rfout vcc 0 iref en lna
rsource rfin 0 50
xload rfout port 0 mixer_load
rport port 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(v.xsupply.vsup) i(v.xsupply.xreference.vgen) vcc iref rfout en xdut.ibias xdut.xamplifier.vbias xdut.xamplifier.emit xdut.xamplifier.xcore.x xdut.xamplifier.xcore.vcas xdut.xamplifier.xcore.qc xdut.xamplifier.xcore.refe xdut.xamplifier.xcore.vd xdut.xamplifier.xcore.case xdut.xamplifier.xcore.qhc

* The keep-alive charges VCAS with a time constant under 3 us, so the state
* is read after 20 us. Nodes that only leakage holds move with gmin, so each
* case runs at the default and at 1e-14 S and the worse figure is kept. The
* reference generator's own input branch is not the amplifier's current.
let current_worst = 0
let current_reference_worst = 0
let vce_worst = 0
let case = 0
while case < 2
  if case = 1
    alterparam reference_current = 670u
    reset
  end
  let run = 0
  while run < 2
    if run = 0
      option gmin=1e-12
    else
      option gmin=1e-14
    end
    tran 10n 20u 0 50n
    let iamplifier = i(v.xsupply.vsup) + i(v.xsupply.xreference.vgen)
    meas tran isupply avg iamplifier from=19u to=20u
    let last = length(time) - 1
    let vce_all = vector(6)
    let vce_all[0] = v(xdut.xamplifier.xcore.x)[last] - v(xdut.xamplifier.emit)[last]
    let vce_all[1] = v(rfout)[last] - v(xdut.xamplifier.xcore.x)[last]
    let vce_all[2] = v(xdut.xamplifier.xcore.qc)[last] - v(xdut.xamplifier.xcore.refe)[last]
    let vce_all[3] = v(xdut.ibias)[last] - v(xdut.xamplifier.xcore.qc)[last]
    let vce_all[4] = v(xdut.xamplifier.xcore.qhc)[last] - v(xdut.xamplifier.vbias)[last]
    let vce_all[5] = v(xdut.xamplifier.xcore.vd)[last] - v(xdut.xamplifier.xcore.case)[last]
    let vce_run = maximum(vce_all)
    let current_run = -isupply*1e6
    let pin_v = v(iref)[last]
    print case run current_run pin_v vce_all
    if case = 0
      let current_worst = max(current_worst, current_run)
    else
      let current_reference_worst = max(current_reference_worst, current_run)
    end
    let vce_worst = max(vce_worst, vce_run)
    let run = run + 1
  end
  let case = case + 1
end
let current_ua = current_worst
let current_reference_on_ua = current_reference_worst
let vce_max_v = vce_worst
echo "current_ua = $&current_ua"
echo "current_reference_on_ua = $&current_reference_on_ua"
echo "vce_max_v = $&vce_max_v"
.endc
.end
