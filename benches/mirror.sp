inirung core mirror ratio from a supply ramp
.include benches/fixture.sp
xcore vcc 0 veeref 0 iref iref vbias vrf base emit out peak en refpin core
xenable en vcc 0 enable_driver

* KELVIN RETURN
* The Qref grounds meet the bench ground through rkelvin, the estimated
* resistance of the Kelvin line, or through 1 uohm for an ideal tie
rkelvin veeref 0 {rkelvin}

* SUPPLY AND REFERENCE
* A constant 670 uA with no PTAT slope into the pin-side port REFPIN, drawn
* from VCC and following it up to 1.5 V so that the ramp does not pull the
* port below ground.
vsup vcc 0 dc {vdd} pwl(0 0 100n {vdd})
bref vcc isense i={670u*min(max(v(vcc)/1.5, 0), 1)}
vsense isense refpin 0

* OUTER INDUCTORS AT DC
* 3.14159265e9 ohm per henry as in cells/inductor.sp: Le 0.15 nH, the ladder's
* L1 and Lg 2.95 nH from VRF to BASE, Lpk 2 nH from OUT to PEAK
rle emit 0 0.471
rladder vrf base 9.27
rpeak out peak 6.28

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(emit) i(vsense) v(vcc)
tran 0.5n 400n 0 1n

meas tran vemit avg v(emit) from=350n to=400n
meas tran iref avg i(vsense) from=350n to=400n
let icore_ma = vemit/0.471*1e3
let iref_ma = iref*1e3
let ratio = icore_ma/iref_ma
echo "icore_ma = $&icore_ma"
echo "iref_ma = $&iref_ma"
echo "ratio = $&ratio"
.endc
.end
