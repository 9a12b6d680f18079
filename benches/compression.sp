inirung input 1 dB compression at 3.4 GHz from a supply ramp
.include benches/fixture.sp
.include cells/lna.sp

* SOURCE
* One tone from 50 ohm, switched on at 200 ns once the supply is up
.param pavail_dbm = -30
.param emf = {2*sqrt(2*50*1e-3*pwr(10, pavail_dbm/10))}
vtone src 0 dc 0 sin(0 {emf} 3.4g 200n)
rsource src rfin 50

* AMPLIFIER AND LOAD
xsupply vcc iref 0 supply vdd={vdd} tramp=100n
xdut rfin rfout vcc 0 iref en lna
xenable en vcc 0 enable_driver
xload rfout port 0 mixer_load
rport port 0 50

* The step is left to the truncation bound (trtol 1) up to 100 ps, so the
* supply ramp takes few steps. Against trapezoidal runs with fixed 2 ps steps,
* the compression reads 0.07 and 0.11 dB short at -6 and -4 dBm at tt, and
* 0.03 and 0.04 dB short at -5 and -4 dBm at fast_cold, so the compression
* point reads about 0.1 dB high. Trapezoidal steps read closer but stopped on
* "timestep too small" at fast_cold and slow_hot. KLU factors the matrix
* faster than the default sparse solver; the run starts at 0 V of supply, so
* its operating point is trivial (design notes, "Supply ramp with EN high").
.options method=gear trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save src port

* LEVELS
* In the order rfmeas.compression expects, which reads 240 to 270 ns
tran 10p 270n 235n 100p
wrdata compression_1.txt v(src) v(port)
alterparam pavail_dbm = -25
reset
tran 10p 270n 235n 100p
wrdata compression_2.txt v(src) v(port)
alterparam pavail_dbm = -20
reset
tran 10p 270n 235n 100p
wrdata compression_3.txt v(src) v(port)
alterparam pavail_dbm = -15
reset
tran 10p 270n 235n 100p
wrdata compression_4.txt v(src) v(port)
alterparam pavail_dbm = -12
reset
tran 10p 270n 235n 100p
wrdata compression_5.txt v(src) v(port)
alterparam pavail_dbm = -10
reset
tran 10p 270n 235n 100p
wrdata compression_6.txt v(src) v(port)
alterparam pavail_dbm = -8
reset
tran 10p 270n 235n 100p
wrdata compression_7.txt v(src) v(port)
alterparam pavail_dbm = -7
reset
tran 10p 270n 235n 100p
wrdata compression_8.txt v(src) v(port)
alterparam pavail_dbm = -6
reset
tran 10p 270n 235n 100p
wrdata compression_9.txt v(src) v(port)
alterparam pavail_dbm = -5
reset
tran 10p 270n 235n 100p
wrdata compression_10.txt v(src) v(port)
alterparam pavail_dbm = -4
reset
tran 10p 270n 235n 100p
wrdata compression_11.txt v(src) v(port)
alterparam pavail_dbm = -2
reset
tran 10p 270n 235n 100p
wrdata compression_12.txt v(src) v(port)
.endc
.end
