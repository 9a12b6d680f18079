.subckt lna RFIN RFOUT VCC VEE IREF EN wires=1
xamplifier RFIN RFOUT VCC VEE IREF IBIAS IBIAS EN amplifier wires={wires}
.ends lna

* The top level with the core's IREF node (behind its reference switch) and
* the Qh base brought out as IBIAS and HB, which lna ties together. The loop
* bench opens the helper loop there. wires = 1 takes the core's wiring
* estimates at typical metal and via resistance, 2 at the kit's highest.
.subckt amplifier RFIN RFOUT VCC VEE IREF IBIAS HB EN wires=1
xladder RFIN VRF BASE VEE ladder cc=3p l1=2.6n lg=0.35n
xcore VCC VEECORE VEEREF VEECAP IBIAS HB VBIAS VRF BASE EMIT RFOUT PEAK EN IREF core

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

* CORE WIRING
* The Kelvin return and the EMIT route, in the cell below
xwiring VEEREF EMIT VEE STRAP wiring wires={wires}

* INDUCTORS
* Le sets the input real part with the 0.7 pF at the base. Of its 0.15 nH,
* 0.02 nH is the EMIT route inside the drawn core (spine and TopMetal2 exit),
* which extraction does not see, so it is carried here as its own part.
xstrap STRAP LE VEE inductor l=0.02n
xle LE VEE VEE inductor l=0.13n
* Lpk peaks the load at the top of the band
xlpk RFOUT PEAK VEE inductor l=2n

.ends amplifier

* The extraction carries no resistance, so the two that set the mirror ratio
* are the hand estimates from the drawing. VEEREF, the Kelvin return of the
* Qref grounds, meets VEE at Le's ground end through the plates, the exit and
* a fifth of each Qref's own wiring. The EMIT route (spine, via stack and
* exit bar) is 0.159 ohm, or 0.256 ohm at the kit's highest, of which xstrap
* already carries 0.063 ohm, so rroute runs from EMIT to the strap. Both take
* their metals' temperature coefficient for the vias too, 3.5e-3 per K on the
* Kelvin return and 3.6e-3 on the route. wires = 1 takes the typical
* estimates, 2 those at the kit's highest metal and via resistance, and 0
* ties both ideally, for the mirror bench's reference case.
.subckt wiring VEEREF EMIT VEE STRAP wires=1
.param kelvin = {wires == 2 ? 1.68 : 0.89}
.param route = {wires == 2 ? 0.256 : 0.159}
rkelvin VEEREF VEE r={wires == 0 ? 1e-6 : kelvin} tc1=3.5e-3
rroute EMIT STRAP r={wires == 0 ? 1e-6 : route - 0.063} tc1={wires == 0 ? 0 : 3.6e-3*route/(route - 0.063)}
.ends wiring
