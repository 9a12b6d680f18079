.subckt lna RFIN RFOUT VCC VEE IREF
xamplifier RFIN RFOUT VCC VEE IREF IREF amplifier
.ends lna

* The top level with the Qh base brought out as HB, which lna ties to IREF.
* The loop bench opens the helper loop there.
.subckt amplifier RFIN RFOUT VCC VEE IREF HB
xladder RFIN VRF BASE VEE ladder cc=3p l1=2.6n lg=0.35n
xcore VCC VEE IREF HB VBIAS VRF BASE EMIT RFOUT PEAK core

* INDUCTORS
* Le sets the input real part with the 0.7 pF at the base. Of its 0.15 nH,
* 0.035 nH is the EMIT strap inside the core, carried here as its own part.
xstrap EMIT LE VEE inductor l=0.035n
xle LE VEE VEE inductor l=0.115n
* Lpk peaks the load at the top of the band
xlpk RFOUT PEAK VEE inductor l=2n

* WIRE LOADS
* Estimates for the core's wiring until the core is drawn and extracted
xwbase BASE VEE cparasitic c=15f
xwemit EMIT VEE cparasitic c=15f
xwout RFOUT VEE cparasitic c=15f
xwvrf VRF VEE cparasitic c=10f
.ends amplifier
