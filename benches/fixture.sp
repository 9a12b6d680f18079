* SUPPLY AND REFERENCE
* Bond wire from the supply, and the chip's bias generator: a PTAT current
* into an HV pMOS mirror from the chip's VCC, whose output drain drives the
* IREF pin. The output device is part of the amplifier's supply current. The
* generator's own input branch is not, so it runs through vgen, which the
* benches subtract. The sink follows the supply up to 1.5 V, because with no
* compliance it would pull the mirror's gate below ground during a ramp. It
* rises over 1 ns from ton, so the default has it on from the start and in
* every operating point, and a ton beyond the run keeps it off.
* W = 160 um at L = 1 um keeps the output within 1 % of its input down to
* 0.5 V across it, which slow_cold leaves beside the core's IREF switch.
* A tramp above 0 ramps the supply from 0 V; the default 0 holds it at vdd
* from the start of a transient, so the run starts from the operating point.
.subckt supply VCC IREF VEE vdd=2.5 iref=670u tramp=0 ton=-1n toff=1
vsup VS VEE dc {vdd} pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1p)} {vdd})
lbond VS VB 1n
rbond VB VCC 0.2
vrefon REFON VEE pulse(0 1 {ton} 1n 1n {toff-ton} 2)
xreference VCC IREF REFON VEE reference iref={iref}
.ends supply

.subckt reference VCC IREF ON VEE iref=670u
bref GATE VEE i={iref*(temper+273.15)/300.15*min(max(v(VCC,VEE)/1.5, 0), 1)*v(ON,VEE)}
vgen VCC GEN 0
xin GATE GATE GEN VCC sg13_hv_pmos w=160u l=1u ng=8
xout IREF GATE VCC VCC sg13_hv_pmos w=160u l=1u ng=8
.ends reference

* ENABLE DRIVER
* A CMOS inverter of the kit's HV devices on the chip's VCC, about 150 ohm
* each way, so its current is counted in the supply. EN rises over 1 ns from
* ton. The default has EN high from the start and in every operating point,
* and a ton beyond the run keeps it low.
.subckt enable_driver EN VCC VEE ton=-1n
vstep STEP VEE pulse(0 1 {ton} 1n 1n 1 2)
xbuffer EN STEP VCC VEE enable_buffer
.ends enable_driver

.subckt enable_buffer EN STEP VCC VEE
bin IN VEE v={v(VCC,VEE)*(1 - v(STEP,VEE))}
xpull EN IN VCC VCC sg13_hv_pmos w=47u l=0.45u ng=4
xpush EN IN VEE VEE sg13_hv_nmos w=12u l=0.45u ng=2
.ends enable_buffer

* OUTPUT LOAD
* Mixer input capacitance on RFOUT and the 50 ohm port behind a bias tee
.subckt mixer_load RFOUT PORT VEE
cmix RFOUT VEE 100f
cblock RFOUT PORT 20p
.ends mixer_load
