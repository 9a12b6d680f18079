inirung supply current and headroom in power-down
.include benches/fixture.sp
.include cells/lna.sp

* EN is held low and the reference stays off through the supply ramp
xsupply vcc iref 0 supply vdd={vdd} iref=0 tramp=100n
xenable en vcc 0 enable_driver ton=1
xdut rfin rfout vcc 0 iref en lna
rsource rfin 0 50
xload rfout port 0 mixer_load
rport port 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(v.xsupply.vsup) vcc iref rfout en xdut.xamplifier.vbias xdut.xamplifier.emit xdut.xamplifier.xcore.x xdut.xamplifier.xcore.vcas xdut.xamplifier.xcore.qc xdut.xamplifier.xcore.refe xdut.xamplifier.xcore.vd xdut.xamplifier.xcore.case xdut.xamplifier.xcore.qhc

* The keep-alive charges VCAS with a time constant under 3 us, so the state
* is read after 20 us. Nodes that only leakage holds move with gmin, so the
* run is repeated at 1e-14 S and the worse figure kept.
let current_worst = 0
let vce_worst = 0
let run = 0
while run < 2
  if run = 1
    option gmin=1e-14
  end
  tran 10n 20u 0 50n
  meas tran isupply avg i(v.xsupply.vsup) from=19u to=20u
  let vce_all = vector(6)
  let vce_all[0] = v(xdut.xamplifier.xcore.x)[length(time)-1] - v(xdut.xamplifier.emit)[length(time)-1]
  let vce_all[1] = v(rfout)[length(time)-1] - v(xdut.xamplifier.xcore.x)[length(time)-1]
  let vce_all[2] = v(xdut.xamplifier.xcore.qc)[length(time)-1] - v(xdut.xamplifier.xcore.refe)[length(time)-1]
  let vce_all[3] = v(iref)[length(time)-1] - v(xdut.xamplifier.xcore.qc)[length(time)-1]
  let vce_all[4] = v(xdut.xamplifier.xcore.qhc)[length(time)-1] - v(xdut.xamplifier.vbias)[length(time)-1]
  let vce_all[5] = v(xdut.xamplifier.xcore.vd)[length(time)-1] - v(xdut.xamplifier.xcore.case)[length(time)-1]
  let vce_run = maximum(vce_all)
  let current_run = -isupply*1e6
  print run current_run vce_all
  let current_worst = max(current_worst, current_run)
  let vce_worst = max(vce_worst, vce_run)
  let run = run + 1
end
let current_ua = current_worst
let vce_max_v = vce_worst
echo "current_ua = $&current_ua"
echo "vce_max_v = $&vce_max_v"
.endc
.end
