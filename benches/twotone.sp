inirung two-tone intermodulation at 3.4 and 3.5 GHz from the operating point
.include benches/fixture.sp
.include cells/lna.sp

* SOURCE
* Two tones of equal available power from 50 ohm, lower_hz and 100 MHz above
* it, both rising from zero phase at 0 s on the settled operating point.
.param lower_hz = 3.4g
.param pin_dbm = -45
.param emf = {2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}
vlower src mid dc 0 sin(0 {emf} {lower_hz} 0)
vupper mid 0 dc 0 sin(0 {emf} {lower_hz+100meg} 0)
rsource src rfin 50

* AMPLIFIER AND LOAD
* The supply is held at vdd, so the transient starts from the operating point
* with VCAS and the thermal nodes settled. Against the supply ramp this bench
* used before, which needed 530 ns to settle, IIP3 agrees within 0.002 dB and
* each IM3 product within 0.02 dB at every corner (design notes, "Two-tone
* bench started from the operating point").
xsupply vcc iref 0 supply vdd={vdd}
xdut rfin rfout vcc 0 iref en lna
xenable en vcc 0 enable_driver
xload rfout port 0 mixer_load
rport port 0 50

* Newton is held to reltol 1e-7 and 1 nV while trtol 7000 keeps the truncation
* bound of reltol 1e-4. Every step then stays at the 3 ps maximum, because
* uneven steps raise the floor under the IM3 products by some 30 dB. The tight
* Newton limits take the floor from about -170 to -210 dBm. KLU factors the
* matrix in less than half the time of the default sparse solver, and keeps
* the floor low at slow_hot, where the sparse solver left an IM3 product only
* 27 dB above it. rshunt puts 1e-12 S from every node to ground, without
* which KLU failed the operating point at tt (design notes, "Supply ramp with
* EN high").
.options method=gear reltol=1e-7 trtol=7000 vntol=1e-9 abstol=1e-15 klu rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save src port

* LEVELS
* -45 and -40 dBm per tone, in the order rfmeas.tones expects. Both must lie
* where IM3 rises 3 dB per dB, which rfmeas.tones checks. It reads 140 to
* 200 ns from a record that starts at 130 ns.
tran 3p 200n 130n
wrdata twotone_1.txt v(src) v(port)
alterparam pin_dbm = -40
reset
tran 3p 200n 130n
wrdata twotone_2.txt v(src) v(port)
.endc
.end
