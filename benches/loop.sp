inirung helper loop return ratio
.include benches/fixture.sp
.include cells/lna.sp

* The helper loop is opened between the core's IREF node (ibias, behind its
* reference switch) and the Qh base (HB)
xsupply vcc iref 0 supply vdd={vdd}
xdut rfin rfout vcc 0 iref ibias hb en amplifier
xenable en vcc 0 enable_driver
rsource rfin 0 50
xload rfout port 0 mixer_load
rport port 0 50

* INJECTION
* Voltage in series and current into the Qh base, one run each. The return
* ratio follows from both (Tian's method), so the loading on both sides of the
* break is kept.
vinject hb ibias dc 0 ac 1
iinject 0 hb dc 0 ac 0

.control
set num_threads=1
save hb ibias i(vinject)
ac dec 40 1k 100G
let v1 = v(hb)
let i1 = i(vinject)

alter vinject ac = 0
alter iinject ac = 1
ac dec 40 1k 100G
let v2 = v(hb)
let i2 = i(vinject)
let d = 2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2
let loop_gain = -1/(1 - 1/d)
let loop_mag = mag(loop_gain)
let loop_phase = ph(loop_gain)*180/pi

* The phase is read wrapped at the crossover. Below about 10 MHz the device
* self-heating terms of the small-signal model turn the sign of the return
* ratio, so the phase is not followed up from DC.
meas ac dc_gain find loop_mag at=1k
meas ac dc_phase find loop_phase at=1k
meas ac crossover when loop_mag=1 fall=1
meas ac phase_at find loop_phase at=crossover
let phase_margin_deg = 180 - abs(phase_at)
let dc_gain_db = 20*log10(dc_gain)
let crossover_mhz = crossover/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
