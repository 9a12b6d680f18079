.subckt lna RFIN RFOUT VCC VEE IREF EN
xamplifier RFIN RFOUT VCC VEE IREF IBIAS IBIAS EN amplifier
.ends lna

* The top level with the core's IREF node (behind its reference switch) and
* the Qh base brought out as IBIAS and HB, which lna ties together. The loop
* bench opens the helper loop there.
.subckt amplifier RFIN RFOUT VCC VEE IREF IBIAS HB EN
xladder RFIN VRF BASE VEE ladder cc=3p l1=2.6n lg=0.35n
* VEEREF, the Kelvin return of the Qref grounds, meets VEE at Le's ground end
xcore VCC VEECORE VEE VEECAP IBIAS HB VBIAS VRF BASE EMIT RFOUT PEAK EN IREF core

* CORE GROUND
* The core's VEE, with the VCAS and VCC cells beside Q2, and the VEECAP line of
* the capacitor columns reach Le's ground apart, and extraction sees neither
* inductance. xvee is the VEE exit stack that every VEE current shares. K with
* ground inductance falls by about 0.045 for each further pH here, so Le's
* ground end must land on that exit. xveecap is the TopMetal2 band over the
* array and the column plates, 47 pH to the VCC column and 51 pH to the VCAS
* column less the mutual of its own route.
xvee VEECORE VEE VEE inductor l=1.5p
xveecap VEECAP VEE VEE inductor l=45p

* INDUCTORS
* Le sets the input real part with the 0.7 pF at the base. Of its 0.15 nH,
* 0.02 nH is the EMIT route inside the drawn core (spine and TopMetal2 exit),
* which extraction does not see, so it is carried here as its own part.
xstrap EMIT LE VEE inductor l=0.02n
xle LE VEE VEE inductor l=0.13n
* Lpk peaks the load at the top of the band
xlpk RFOUT PEAK VEE inductor l=2n

.ends amplifier
