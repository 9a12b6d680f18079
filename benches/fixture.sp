* SUPPLY AND REFERENCE
* Bond wire from the supply and a PTAT reference current drawn from the chip's
* own supply pin, so that IREF is counted in the supply power. The reference
* follows the supply up to 1.5 V, because a current source with no compliance
* would pull VCC below ground during a ramp.
.subckt supply VCC IREF VEE vdd=2.5 iref=670u tramp=0
vsup VS VEE dc {vdd} pwl(0 0 {tramp} {vdd})
lbond VS VB 1n
rbond VB VCC 0.2
bref VCC IREF i={iref*(temper+273.15)/300.15*min(max(v(VCC,VEE)/1.5, 0), 1)}
rref IREF VEE 1Meg
.ends supply

* OUTPUT LOAD
* Mixer input capacitance on RFOUT and the 50 ohm port behind a bias tee
.subckt mixer_load RFOUT PORT VEE
cmix RFOUT VEE 100f
cblock RFOUT PORT 20p
.ends mixer_load
