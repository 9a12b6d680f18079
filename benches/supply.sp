inirung impedance of the on-chip supply node
.include benches/fixture.sp
.include cells/lna.sp

xsupply vcc iref 0 supply vdd={vdd}
xdut rfin rfout vcc 0 iref en lna
xenable en vcc 0 enable_driver
rsource rfin 0 50
xload rfout port 0 mixer_load
rport port 0 50

* A 1 A test current into VCC reads the impedance there, bond wire included
itest 0 vcc dc 0 ac 1

.control
set num_threads=1
save vcc
ac dec 200 100Meg 30G
let zvcc = mag(v(vcc))
meas ac zvcc_peak_ohm max zvcc from=100Meg to=30G
.endc
.end
