inirung wake-up from power-down at 5 GHz
.include benches/fixture.sp
.include cells/lna.sp

* SOURCE
* -30 dBm available from 50 ohm at 5 GHz, switched on at t_tone
.param pavail_dbm = -30
.param emf = {2*sqrt(2*50*1e-3*pwr(10, pavail_dbm/10))}
.param t_on = 20u
.param t_tone = 20u
vtone src 0 dc 0 sin(0 {emf} 5g {t_tone})
rsource src rfin 50

* The edges of this marker are breakpoints, so the coarse steps of the dwell
* end 1 ns before the tone and the first step after it starts small. The
* truncation bound alone let one step of 96 ps cross the tone start.
vmark mark 0 pulse(0 1 {t_tone-1n} 1n 1n 1 2)
rmark mark 0 1k

* AMPLIFIER AND LOAD
* EN and the reference rise together at t_on
xsupply vcc iref 0 supply vdd={vdd} tramp=100n ton={t_on}
xenable en vcc 0 enable_driver ton={t_on}
xdut rfin rfout vcc 0 iref en lna
xload rfout port 0 mixer_load
rport port 0 50

* ngspice keeps one largest step for a whole run, so the dwell takes steps of
* up to 1 ns and the truncation bound sets the step once the tone is on. With
* trtol 4 it stays near 5 ps and under 14 ps, inside the 20 ps that
* rfmeas.wakeup accepts.
.options method=gear reltol=1e-4 trtol=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save en src port

* FROM POWER-DOWN
tran 2.5p 20.16u 19.99u 1n
wrdata wakeup_en.txt v(en) v(src) v(port)

* STARTED ACTIVE
alterparam t_on = -1n
reset
tran 2.5p 20.16u 19.99u 1n
wrdata wakeup_active.txt v(en) v(src) v(port)

* EN 200 NS INTO THE SUPPLY RAMP
alterparam t_on = 200n
alterparam t_tone = 200n
reset
tran 2.5p 360n 199n 1n
wrdata wakeup_supply.txt v(en) v(src) v(port)
.endc
.end
