.subckt ladder RFIN VRF BASE VEE cc=3p l1=2.8n lg=0.8n

* PAD
* 60 x 60 um on TopMetal2 over a Metal1 shield tied to VEE. The shield keeps the
* lossy substrate and its noise off the input and costs about 2 fF over a bare pad.
* Oxide from TopMetal2 down to the top of Metal1 is 0.50 + 3*1.03 + 1.34 + 4.8
* = 9.73 um at er 4.1 (36.3 aF/um). Area 3600 um2 * 36.3/9.73 = 13.4 fF.
* Fringe per edge from the Sakurai-Tamaru fit, 1.40*(3/9.73)^0.222 * 36.3
* = 39 aF/um, times 240 um = 9.4 fF. Total 23 fF.
Cpad RFIN VEE 23f

* PAD TO CC WIRING
* TopMetal2 10 um wide and 50 um long over the same shield,
* (1.15*10/9.73 + 2.80*(3/9.73)^0.222) * 36.3 = 121 aF/um, times 50 um = 6 fF.
Cwire RFIN VEE 6f

* COUPLING CAPACITOR
* One square cap_cmim at 1.5 fF/um2 plus 0.04 fF/um of perimeter, solved for
* the side s in 1.5*s^2 + 0.16*s = cc/1f and held to the 5 nm grid.
* cc = 3p gives s = 44.67 um. The PCell stops at 8 pF.
.param side = {floor((sqrt(0.0256 + 6*cc/1f) - 0.16)/3/0.005 + 0.5)*0.005*1u}
* The bottom plate (Metal5, MINUS) faces LAD to keep the pin capacitance low.
* The top plate on RFIN lies inside the Metal5 outline and sees no ground.
xcc RFIN LAD cap_cmim w={side} l={side}

* BOTTOM PLATE
* Metal5 overlaps the MIM by 0.6 um each side, 45.87 um square at 3 pF.
* Substrate to Metal5 is 0.4/8.85 + 0.4/3.95 + 0.04/6.5 + 4.65/4.1 = 1.287 um
* of vacuum, 6.88 aF/um2, and 2104 um2 gives 14.5 fF. Fringe per edge
* 1.40*(0.49/5.28)^0.222 * 36.3 = 30 aF/um, times 183 um = 5.5 fF. Total 20 fF.
Cplate LAD VEE {6.88e-6*(side + 1.2u)*(side + 1.2u) + 3.0e-11*4*(side + 1.2u)}

* INDUCTORS
xl1 LAD VRF VEE inductor l={l1}
xlg LAD BASE VEE inductor l={lg}
.ends ladder
