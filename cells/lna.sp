.subckt lna RFIN RFOUT VCC GND IREF
xamplifier RFIN RFOUT VCC GND IREF IREF amplifier
.ends lna

* The top level with the Qh base brought out as HB, which lna ties to IREF.
* The loop bench opens the helper loop there.
.subckt amplifier RFIN RFOUT VCC GND IREF HB
xladder RFIN VRF BASE GND ladder cc=3p l1=2.6n lg=0.35n
xcore VCC GND IREF HB VBIAS VRF BASE EMIT RFOUT PEAK core

* INDUCTORS
* Le sets the input real part with the 0.7 pF at the base
xle EMIT GND GND inductor l=0.15n
* Lpk peaks the load at the top of the band
xlpk RFOUT PEAK GND inductor l=2n
.ends amplifier
