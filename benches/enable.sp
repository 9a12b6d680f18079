inirung EN input threshold from a DC sweep of EN
.include benches/fixture.sp
.include cells/lna.sp

* The reference is on, so the supply current steps from the power-down
* keep-alive to the active current as EN crosses the enable stage's threshold
xsupply vcc iref 0 supply vdd={vdd}
ven en 0 dc 0
xdut rfin rfout vcc 0 iref en lna
rsource rfin 0 50
xload rfout port 0 mixer_load
rport port 0 50

.control
set num_threads=1
save i(v.xsupply.vsup) i(v.xsupply.xreference.vgen) i(ven) vcc
let vmax = 2.7
dc ven 0 $&vmax 0.005
let isupply = -i(v.xsupply.vsup) - i(v.xsupply.xreference.vgen)
let ien = -i(ven)
let ilow = isupply[0]
let ihigh = isupply[length(isupply)-1]
let i10 = ilow + 0.1*(ihigh - ilow)
let i50 = ilow + 0.5*(ihigh - ilow)
let i90 = ilow + 0.9*(ihigh - ilow)
meas dc on10 when isupply=i10 rise=1
meas dc on50 when isupply=i50 rise=1
meas dc on90 when isupply=i90 rise=1
meas dc ipulldown find ien at=2.5
let en_current_ua = ipulldown*1e6
echo "en_on10_v = $&on10"
echo "en_threshold_v = $&on50"
echo "en_on90_v = $&on90"
echo "en_current_ua = $&en_current_ua"
.endc
.end
