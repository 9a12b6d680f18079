.subckt lna RFIN RFOUT VCC GND IREF
xladder RFIN VRF BASE GND ladder cc=3p l1=2.6n lg=0.35n
xcore VCC GND IREF IREF VBIAS VRF BASE EMIT RFOUT PEAK core

* INDUCTORS
* Le sets the input real part with the 0.7 pF at the base
xle EMIT GND GND inductor l=0.15n
* Lpk peaks the load at the top of the band
xlpk RFOUT PEAK GND inductor l=2n
.ends lna
