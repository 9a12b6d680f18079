inirung wake-up from power-down at 5 GHz
.include benches/fixture.sp
.include cells/lna.sp

* SOURCE
* -30 dBm available from 50 ohm at 5 GHz, switched on at t_tone
.param pavail_dbm = -30
.param emf = {2*sqrt(2*50*1e-3*pwr(10, pavail_dbm/10))}
.param t_tone = 20u
.param t_reference = 20u
.param en_before = 0
.param en_after = 1
.param t_edge = 20u
.param en_width = 1
vtone src 0 dc 0 sin(0 {emf} 5g {t_tone})
rsource src rfin 50

* The edges of this marker are breakpoints, so the coarse steps of the dwell
* end 1 ns before the tone and the first step after it starts small. The
* truncation bound alone let one step of 96 ps cross the tone start.
vmark mark 0 pulse(0 1 {t_tone-1n} 1n 1n 1 2)
rmark mark 0 1k

* AMPLIFIER AND LOAD
* EN steps from en_before to en_after at t_edge and back after en_width. The
* reference rises at t_reference.
xsupply vcc iref 0 supply vdd={vdd} tramp=100n ton={t_reference}
vstep step 0 pulse({en_before} {en_after} {t_edge} 1n 1n {en_width} 2)
xenable en step vcc 0 enable_buffer
xdut rfin rfout vcc 0 iref en lna
xload rfout port 0 mixer_load
rport port 0 50

* ngspice keeps one largest step for a whole run, so the dwell takes steps of
* up to 1 ns and the truncation bound sets the step once the tone is on. With
* trtol 4 it stays near 5 ps and under 14 ps, inside the 20 ps that
* rfmeas.wakeup accepts. KLU factors the matrix faster than the default
* sparse solver: a tt corner took 420 s against 546 s, and every wake-up time
* stays within 0.16 ns of the sparse solver's (design notes, "Two-tone bench
* started from the operating point").
.options method=gear reltol=1e-4 trtol=4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save en src port xsupply.refon

* FROM POWER-DOWN
tran 2.5p 20.16u 19.99u 1n
wrdata wakeup_en.txt v(en) v(src) v(port)

* STARTED ACTIVE
alterparam en_before = 1
alterparam t_reference = -1n
reset
tran 2.5p 20.16u 19.99u 1n
wrdata wakeup_active.txt v(en) v(src) v(port)

* AFTER 1 US OF POWER-DOWN
* The active state has settled long before 1 us, so this run is kept short
alterparam en_after = 0
alterparam t_edge = 1u
alterparam en_width = 999n
alterparam t_tone = 2u
reset
tran 2.5p 2.16u 1.99u 1n
wrdata wakeup_short.txt v(en) v(src) v(port)

* EN 1 US BEFORE THE REFERENCE
* Dated from the reference's edge
alterparam en_before = 0
alterparam en_after = 1
alterparam en_width = 1
alterparam t_edge = 19u
alterparam t_reference = 20u
alterparam t_tone = 20u
reset
tran 2.5p 20.16u 19.99u 1n
wrdata wakeup_late.txt v(xsupply.refon) v(src) v(port)

* EN 200 NS INTO THE SUPPLY RAMP
alterparam t_edge = 200n
alterparam t_reference = 200n
alterparam t_tone = 200n
reset
tran 2.5p 360n 199n 1n
wrdata wakeup_supply.txt v(en) v(src) v(port)
.endc
.end
