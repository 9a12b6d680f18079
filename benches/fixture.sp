* SUPPLY AND REFERENCE
* Bond wire from the supply and a PTAT reference current drawn from the chip's
* own supply pin, so that IREF is counted in the supply power. The reference
* follows the supply up to 1.5 V, because a current source with no compliance
* would pull VCC below ground during a ramp. It rises over 1 ns from ton, so
* the default has it on from the start and in every operating point.
.subckt supply VCC IREF VEE vdd=2.5 iref=670u tramp=0 ton=-1n
vsup VS VEE dc {vdd} pwl(0 0 {tramp} {vdd})
lbond VS VB 1n
rbond VB VCC 0.2
vrefon REFON VEE pulse(0 1 {ton} 1n 1n 1 2)
bref VCC IREF i={iref*(temper+273.15)/300.15*min(max(v(VCC,VEE)/1.5, 0), 1)*v(REFON,VEE)}
rref IREF VEE 1Meg
.ends supply

* ENABLE DRIVER
* A CMOS inverter of the kit's HV devices on the chip's VCC, about 150 ohm
* each way, so its current is counted in the supply. EN rises over 1 ns from
* ton. The default has EN high from the start and in every operating point,
* and a ton beyond the run keeps it low.
.subckt enable_driver EN VCC VEE ton=-1n
vstep STEP VEE pulse(0 1 {ton} 1n 1n 1 2)
bin IN VEE v={v(VCC,VEE)*(1 - v(STEP,VEE))}
xpull EN IN VCC VCC sg13_hv_pmos w=47u l=0.45u ng=4
xpush EN IN VEE VEE sg13_hv_nmos w=12u l=0.45u ng=2
.ends enable_driver

* OUTPUT LOAD
* Mixer input capacitance on RFOUT and the 50 ohm port behind a bias tee
.subckt mixer_load RFOUT PORT VEE
cmix RFOUT VEE 100f
cblock RFOUT PORT 20p
.ends mixer_load
