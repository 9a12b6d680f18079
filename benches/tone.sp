inirung power gain at 5 GHz from a supply ramp
.include benches/fixture.sp
.include cells/lna.sp

* SOURCE
* -30 dBm available from 50 ohm, switched on at 200 ns once the supply is up
.param pavail_dbm = -30
.param emf = {2*sqrt(2*50*1e-3*pwr(10, pavail_dbm/10))}
vtone src 0 dc 0 sin(0 {emf} 5g 200n)
rsource src rfin 50

* AMPLIFIER AND LOAD
xsupply vcc iref 0 supply vdd={vdd} tramp=100n
xdut rfin rfout vcc 0 iref en lna
xenable en vcc 0 enable_driver
xload rfout port 0 mixer_load
rport port 0 50

* Newton is held to reltol 1e-6 while trtol 700 keeps the truncation bound of
* reltol 1e-4. Every step then stays at the 2.5 ps maximum, because uneven
* steps add spurious tones to the FFT. KLU factors the matrix in less than
* half the time of the default sparse solver.
.options method=gear reltol=1e-6 trtol=700 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save src port

* rfmeas.tones reads 340 to 400 ns. Against a run to 600 ns read at 540 to
* 600 ns the gain agrees within 0.0004 dB at every corner (design notes,
* "Two-tone bench started from the operating point").
tran 2.5p 400n 330n
wrdata tone.txt v(src) v(port)
.endc
.end
