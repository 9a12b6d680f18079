inirung bias from a supply ramp
.include benches/fixture.sp
.include cells/lna.sp

xsupply vcc iref 0 supply vdd={vdd} tramp=100n
* wires = 2 takes the core's wiring at the kit's highest resistance
.param wires = 1
xdut rfin rfout vcc 0 iref en lna wires={wires}
xenable en vcc 0 enable_driver
rsource rfin 0 50
xload rfout port 0 mixer_load
rport port 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save iref xsupply.vs i(v.xsupply.vsup) i(v.xsupply.xreference.vgen) i(l.xdut.xamplifier.xle.l1) vcc xdut.ibias rfout xdut.xamplifier.vbias xdut.xamplifier.emit xdut.xamplifier.xcore.x xdut.xamplifier.xcore.vcas xdut.xamplifier.xcore.qc xdut.xamplifier.xcore.refe xdut.xamplifier.xcore.vd xdut.xamplifier.xcore.case xdut.xamplifier.xcore.qhc
tran 0.2n 400n 0 0.5n

* IDLE CURRENT
* The reference generator's own input branch is not the amplifier's
let iamplifier = i(v.xsupply.vsup) + i(v.xsupply.xreference.vgen)
meas tran isupply avg iamplifier from=350n to=400n
meas tran vsupply avg v(xsupply.vs) from=350n to=400n
meas tran iemit avg i(l.xdut.xamplifier.xle.l1) from=350n to=400n
let power_mw = -isupply*vsupply*1e3
let supply_ma = -isupply*1e3
let icore_ma = iemit*1e3
echo "power_mw = $&power_mw"
echo "supply_ma = $&supply_ma"
echo "icore_ma = $&icore_ma"

* HEADROOM
let vce_q1 = v(xdut.xamplifier.xcore.x) - v(xdut.xamplifier.emit)
let vce_q2 = v(rfout) - v(xdut.xamplifier.xcore.x)
let vce_qref = v(xdut.xamplifier.xcore.qc) - v(xdut.xamplifier.xcore.refe)
let vce_qd = v(xdut.ibias) - v(xdut.xamplifier.xcore.qc)
let vce_qh = v(xdut.xamplifier.xcore.qhc) - v(xdut.xamplifier.vbias)
let vce_qcas = v(xdut.xamplifier.xcore.vd) - v(xdut.xamplifier.xcore.case)
meas tran q1 avg vce_q1 from=350n to=400n
meas tran q2 avg vce_q2 from=350n to=400n
meas tran qref avg vce_qref from=350n to=400n
meas tran qd avg vce_qd from=350n to=400n
meas tran qh avg vce_qh from=350n to=400n
meas tran qcas avg vce_qcas from=350n to=400n
meas tran vcas_v avg v(xdut.xamplifier.xcore.vcas) from=350n to=400n
meas tran pin_v avg v(iref) from=350n to=400n
meas tran node_v avg v(xdut.ibias) from=350n to=400n
let vce_all = vector(6)
let vce_all[0] = q1
let vce_all[1] = q2
let vce_all[2] = qref
let vce_all[3] = qd
let vce_all[4] = qh
let vce_all[5] = qcas
let vce_max_v = maximum(vce_all)
let vce_min_v = minimum(vce_all)
echo "vce_q1 = $&q1"
echo "vce_q2 = $&q2"
echo "vce_qref = $&qref"
echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
echo "vcas_v = $&vcas_v"
.endc
.end
