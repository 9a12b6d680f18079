inirung core mirror ratio from a supply ramp
.include benches/fixture.sp
.include cells/lna.sp
xcore vcc 0 veeref 0 iref iref vbias vrf base emit out peak en refpin core
xenable en vcc 0 enable_driver

* WIRING
* The drawn Kelvin return and EMIT route, the wiring cell of the top level:
* wires = 1 takes the typical estimates, 2 the kit's highest metal and via
* resistance, and 0 ties VEEREF and EMIT ideally. The route's estimate less
* the 0.063 ohm that Le's strap already carries goes in series with Le.
.param wires = 1
xwiring veeref emit 0 le wiring wires={wires}

* SUPPLY AND REFERENCE
* A constant 670 uA with no PTAT slope into the pin-side port REFPIN, drawn
* from VCC and following it up to 1.5 V so that the ramp does not pull the
* port below ground.
vsup vcc 0 dc {vdd} pwl(0 0 100n {vdd})
bref vcc isense i={670u*min(max(v(vcc)/1.5, 0), 1)}
vsense isense refpin 0

* OUTER INDUCTORS AT DC
* 3.14159265e9 ohm per henry as in cells/inductor.sp: Le 0.15 nH with its
* strap, the ladder's L1 and Lg 2.95 nH from VRF to BASE, Lpk 2 nH from OUT
* to PEAK
rle le 0 0.471
rladder vrf base 9.27
rpeak out peak 6.28

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(le) i(vsense) v(vcc)
tran 0.5n 400n 0 1n

meas tran vle avg v(le) from=350n to=400n
meas tran iref avg i(vsense) from=350n to=400n
let icore_ma = vle/0.471*1e3
let iref_ma = iref*1e3
let ratio = icore_ma/iref_ma
echo "icore_ma = $&icore_ma"
echo "iref_ma = $&iref_ma"
echo "ratio = $&ratio"
.endc
.end
