Design notes
============

Each design failure met while bringing up the circuit and drawing the core is
kept here with its cause and fix. Each section says which run its figures come
from. Up to the section on the drawn core they come from the schematic,
simulated with ``signoff sim signoff/inirung.toml BENCH --corner CORNER``,
because no layout was drawn yet.

S21 at 8 GHz below the row with the planned input capacitance
-------------------------------------------------------------

The first cut followed the plan with Cex = 0.8 pF (Cpi,tot near 1.05 pF),
Le = 0.25 nH, Lpk = 2.3 nH and RL = 20 ohm. A sweep from 3.1 to 8 GHz gave
S21 of 10.84 dB at tt and 9.97 dB at slow_hot at 8 GHz, with S11 below
-12 dB. The cause is the bound S21 <= 100 ohm x Gm with
Gm ~ omegaT,eff / (2 omega Rs), where the large Cex lowers omegaT,eff.

Fix: Cex was cut to 0.43 pF (17 um square) and Le to 0.15 nH, which keeps the
real part of the base impedance near 50 ohm, and the ladder was refitted
(Cc = 3 pF, L1 = 2.6 nH, Lg = 0.35 nH, Lpk = 2 nH). The cost is IIP3, which
falls with Cpi,tot squared; the transistor two-tone bench decided that the
margin allows it (see the two-tone section).

S11 at the fast corners after a fit at slow_hot alone
-----------------------------------------------------

A ladder fitted at slow_hot only reached -8.4 dB S11 at fast_cold, because the
higher fT at the fast corners raises the real part. The fit now takes the worst
of slow_hot, tt and fast_cold for both S21 and S11. The result at all five
corners is in the README.

Helper VCE above 1.5 V with its collector on VCC
------------------------------------------------

With the Qh collector on VCC, Qh saw VCC - VBIAS = 1.82 V at 2.625 V. Moving
the collector to VCAS fixed Qh, but its 50 uA then sagged VCAS by about
0.24 V across the divider's 3 kohm. Q1 dropped to 0.85 V and Q2 rose to
1.53 V at slow_hot and 2.625 V.

Fix: Qh takes its current from VCC through 10 kohm of rppd. The drop of 0.4
to 0.8 V holds its VCE between 1.01 and 1.44 V, and VCAS carries only the Q2
base current.

Helper loop cannot be opened inside the core
--------------------------------------------

The helper loop runs through the IREF node, which ties the Qd collector and base,
the 2 pF pole capacitor and the Qh base inside the core. A return-ratio bench
needs a break in series with the loop. The Qh base was brought out as port HB. The top level lna instantiates
``amplifier``, which holds the ladder, the core and the inductors, with HB tied
to IREF. The loop bench instantiates ``amplifier`` with a series voltage
source and a shunt current source at HB and takes the return ratio from both
runs, so the loading on either side of the break is kept. A check of the formula on a one-pole VCCS loop of known return ratio
(8.0) gave 7.9996.

Pad capacitance below the plan's budget
---------------------------------------

The pad is estimated from the kit's layer stack as a 60 x 60 um TopMetal2 pad
over a Metal1 shield (23 fF) with 6 fF of wiring. The plan allowed 150 fF for
the pad. The ladder is fitted with the estimated value. An ESD structure on
the pin, which the specification does not ask for, would add to it and would
need a refit.

Two-tone IIP3 far above the first-order estimate
------------------------------------------------

The plan's estimate put IIP3 at 3.4 GHz at -11 to -12.5 dBm at the cold
corners, which made it the other side of the main trade. The transistor
two-tone bench (tones at 3.4 and 3.5 GHz, -45 and -40 dBm per tone) gives
these figures on the current circuit, from the ``signoff run
signoff/inirung.toml`` of the clean-clone CI run, on the schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - IIP3 (dBm)
     - power gain at 5 GHz (dB)
   * - tt
     - 2.32
     - 16.27
   * - slow_cold
     - -0.89
     - 15.61
   * - slow_hot
     - 2.60
     - 15.41
   * - fast_hot
     - 3.65
     - 16.92
   * - fast_cold
     - -1.21
     - 17.08

The worse of the two IM3 products sets each figure. The margin of 8.8 dB at
fast_cold is what allowed Cex to drop from 0.8 to 0.43 pF for gain. The model
explains the distance from the estimate (section "What sets IIP3").

The first choice of levels, -30 and -25 dBm per tone, was not cubic. A sweep on
an earlier version of the circuit showed a null in the lower IM3 product near
-25 dBm, with slopes of 0.3 and 2.1 dB/dB. The bench now uses -45 and -40 dBm,
where both slopes lie between 2.94 and 2.99 dB/dB at every corner, and the
measurement refuses a slope more than 0.3 dB/dB from 3.

Uneven time steps raised the numerical floor under the IM3 products to about
-140 dBm. The bench holds the step at 3 ps (trtol 7000 with reltol 1e-7),
which puts the floor near -210 dBm, 76 to 90 dB under the products.

Helper loop sign below 10 MHz in the AC analysis
------------------------------------------------

At 1 kHz the loop bench reads a return ratio of -672 at tt, which would mean
positive feedback. A DC sweep of the same series source (1 mV) moves IREF by
-0.998 mV for +1.93 uV at the Qh base, a return ratio of about +517, and a
transient step of 1 mV at the break also settles with the opposite sign at the
two sides. With ``selft=0`` on every npn13G2 the AC analysis gives +4300 at 1 kHz,
with the same 318 MHz crossover and a phase margin within 0.1 degree. A DC
sweep and a transient take their result from the converged solution, while
the AC analysis takes it from the small-signal matrix, so we read the sign
change as coming from the self-heating terms of that matrix. The thermal
poles lie near 10 MHz, far below the crossover.

The loop bench therefore takes the phase margin from the wrapped phase at the
crossover and does not follow the phase up from DC. The tone bench, which
starts from a supply ramp, shows the bias settling (the 5 GHz gain moves by
less than 1e-4 dB between windows 40 ns apart).

Two-tone run read before VCAS had settled
-----------------------------------------

After the VCAS decoupling grew from 7.4 to 10 pF, the clean-clone CI run
refused the two-tone figures at slow_hot and slow_cold. IM3 moved by 0.55 dB
at slow_hot between the windows ending at 360 and 400 ns, while the gain moved
by 1e-4 dB. VCAS settles through the divider's 3.3 kohm and its 10.4 pF with a
time constant near 38 ns at slow_hot (1.7232 V at 340 ns, 1.7237 V at 380 ns),
and the IM3 products there sit near a partial cancellation that makes them
sensitive to the 0.5 mV that VCE of Q1 still moved.

Fix: the tone and two-tone benches now run to 600 ns and read 540 to 560 ns
and 580 to 600 ns, so the windows sit more than 11 time constants after the
supply ramp. IM3 then moves by 0.0024 dB at slow_hot and 0.0005 dB at
slow_cold between the windows.

Negative output resistance with ground inductance
-------------------------------------------------

With 50 pH between the amplifier's VEE and the bench ground (bench
``ground``), the first circuit read K = -0.62 at tt and -0.56 at slow_hot,
lowest at 30 GHz, with S22 above 0 dB from about 23 GHz. The load current
returns to the amplifier through that inductance, so VEE moves with it, and
the Q2 base moves with VEE because both VCAS cells return there. Q2 works as
a follower into the capacitance of the X node, so its collector current
follows the base with a gain near jw Cx. The loop through the load is then
close to -w^2 Lg Cx, which reads as a negative conductance at the output at
the top of the sweep.

We traced it in scratch copies at tt with 50 pH:

- The VCAS cells returned to the bench ground instead of VEE gave K = 1.14,
  which places the loop at the Q2 base.
- A base stopper on Q2 of 50, 100, 200 and 500 ohm gave K = -0.08, 0.10, 0.34
  and 0.51, and took S11 to -11.5, -11.1, -10.2 and -7.8 dB.
- 10 ohm in series with the VCAS cells gave K = -0.59.
- An RC from OUT to VEE damps the loop where it closes. A scan of R from
  50 to 200 ohm and C from 50 to 200 fF held K between 1.21 and 1.42 at tt,
  slow_hot and fast_cold, except 50 ohm with 50 fF (0.82 at tt and 0.52 at
  fast_cold). The S21 cost at 8 GHz grows with C and falls with R.

Fix: xrdamp (100 ohm of rppd) in series with xcdamp (50 fF of cap_cmim) from
OUT to VEE, the cheapest pair that held every corner. With the supply
damping below, the ground bench reads K from 1.33 (fast_hot) to 2.11
(slow_cold) and delta at most 0.745 at the five corners. With an ideal ground
the S21 minimum moved from 14.30 to 14.06 dB at tt and from 13.36 to 13.05 dB
at slow_hot, and K from 0.1 to 100 GHz is at least 5.77 (slow_hot), where the
first circuit fell below 1 from 33.7 GHz. These figures are from
``signoff sim`` on the schematic.

Supply bond wire resonance
--------------------------

The 1 nH supply bond wire and the 15 pF on VCC gave 59.9 ohm at 1.31 GHz at
the on-chip VCC node (bench ``supply``, tt). One of the three 5 pF cells now
sits behind a series rppd (xrvccd). Scratch copies gave a peak of 25.1 to
27.5 ohm over the five corners with about 20 ohm (w = 10 um), 26.5 to
30.1 ohm with about 15 ohm (w = 14 um) and 25.8 to 26.7 ohm with about 28 ohm
(w = 7 um). We took w = 8 um (about 25 ohm), which reads 25.3 to 26.7 ohm on
the schematic. S21 in band moved by less than 0.02 dB.

Qref emitter resistors
----------------------

Once the mirror is drawn, the five Qref spread over the Q1 array, and a
common emitter resistor at one end would put the REFE wiring in series with
it. Each Qref now has its own 19 ohm (two 38 ohm strips, w = 5.26 um) beside
it, and the REFE strap joins the emitters with almost no current in it. The
total is the 3.8 ohm of the first circuit, and Q1 still runs at 7.01 mA at
tt.

EMIT strap inside Le
--------------------

The strap that joins the Q1 emitters and leaves the core as EMIT is part of
the degeneration. The amplifier now carries it as its own inductor (xstrap,
0.035 nH, the same lumped model) in series with xle (0.115 nH), so the total
is the 0.15 nH that the ladder was fitted with. The strap's value is the
hand estimate in the layout section.

Corner crossings
----------------

``make crossings`` runs the short benches (bias, sparam, ground, supply,
loop, noise, pincap and tone) once at six crossings of the specification's
ranges, outside CI, from ``crossings/inirung.toml``. Process follows the
transistors there, since the kit ties it only to the MOS and diode models.
It was run twice. The first run was on the schematic, with IREF at 700 uA,
right after the ground and supply damping went in. The second run, below,
was on the extracted core of the revision that the README reports.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, wcs, 2.625 V, -40 C
     - ff, bcs, 2.375 V, 85 C
     - RC wcs, HBT bcs, 2.375 V, 85 C
     - RC wcs, HBT bcs, 2.625 V, -40 C
     - RC bcs, HBT wcs, 2.375 V, 85 C
     - RC bcs, HBT wcs, 2.625 V, -40 C
   * - S21 min (dB)
     - 12.88
     - 14.42
     - 13.75
     - 13.95
     - 13.29
     - 13.52
   * - S11 max (dB)
     - -10.45
     - -12.09
     - -12.27
     - -12.70
     - -10.57
     - -10.80
   * - NF max (dB)
     - 1.66
     - 1.76
     - 1.85
     - 1.22
     - 2.16
     - 1.43
   * - K min, 50 pH ground
     - 1.98
     - 1.18
     - 1.84
     - 1.88
     - 1.24
     - 1.32
   * - VCC peak (ohm)
     - 25.4
     - 26.7
     - 25.3
     - 25.4
     - 26.7
     - 26.7
   * - phase margin (deg)
     - 65.8
     - 67.1
     - 68.5
     - 66.7
     - 66.3
     - 64.5
   * - tone gain (dB)
     - 15.27
     - 16.51
     - 16.06
     - 16.27
     - 15.45
     - 15.69
   * - VCE max at 2.625 V (V)
     - 1.366
     - 1.445
     - 1.427
     - 1.339
     - 1.335
     - 1.377
   * - Q1 current (mA)
     - 5.23
     - 7.98
     - 8.07
     - 5.26
     - 7.91
     - 5.17
   * - supply power (mW)
     - 15.52
     - 21.25
     - 21.40
     - 15.60
     - 21.08
     - 15.45

Every row that holds at every corner is met at every crossing in both runs.
The lowest margins are in vce_max (1.445 V for Qh at ff, bcs, 85 C and
2.625 V) and in ground_k (1.18 at the same corner). K with an ideal ground
stays above 9.8 to 30 GHz and above 3.8 to 100 GHz, and VCE at 2.375 V and
-40 C stays at 0.79 V or more. The pin capacitance is 29 fF throughout.

The Q1 current and the supply power are held at tt alone. Both follow the
PTAT reference, which scales IREF by 0.78 at -40 C and 1.19 at 85 C. With
IREF at 700 uA the hot crossings drew 22.0 to 22.4 mW at 2.375 V, and the
locked slow_hot corner 22.19 mW. With 670 uA they draw 21.1 to 21.4 mW.
Qref's VCE is about one VBE at any supply and reads 0.630 V at 85 C with the
resistors at wcs and the HBTs at bcs. The headroom row holds it at -40 C,
where it reads 0.79 V, so nothing was changed for it.

Drawn core
----------

``layout/core.py`` draws the core from the kit's PCells, and ``make gds``
writes ``build/gds/core.gds``. The cell is 252.6 by 180.4 um with
28,567 um2 of MIM. The three columns of 5 pF cells (VRF, VCAS with Ccomp
under it, and VCC) stand on the left, and the active block takes the right
edge. The Q1 array stands as two columns either side of a vertical EMIT
spine, whose centre is 38.4 um from the right edge. From the bottom, the left
column holds dummy, Q1, Q1, Qref, Q1, Q1, Qref, Q1, Q1, dummy, and the right
column, half a pitch higher, holds dummy, Qref, Q1, Q1, Qref, Q1, Q1, Qref,
dummy. Both Qref sets centre on the EMIT exit along the spine. Across it the
centroids sit about 5 um apart, because one column holds two Qref and the
other three. Q2 sits above the array with the load and the VCAS divider,
Cex under it, and the reference and helper at the bottom. Every port and the
probed nets X, VCAS, QC, REFE, VD and QHC are labelled on metal in the top
cell.

.. image:: core_layout.png

The ports are, in order:

.. list-table::
   :header-rows: 1

   * - port
     - drawn as
   * - VCC
     - TopMetal1 rail on the right edge, with a TopMetal2 strap over the top to the VCC cells
   * - VEE
     - Metal1 to Metal5 buses beside each column, the MIM bottom plates and a TopMetal1 link over the array
   * - VEEREF
     - TopMetal2 at the right edge, 2.1 um above the EMIT exit
   * - IREF, HB, VBIAS, VRF
     - the reference block at the bottom, IREF and VRF on TopMetal2 over the VCC cells
   * - BASE
     - Cex top plate on TopMetal1
   * - EMIT
     - TopMetal2, 10 um wide, from the spine's centre to the right edge
   * - OUT, PEAK
     - TopMetal1 over Q2, and the lower head of RL

The emitter stack runs on Metal3 to Metal5 and climbs at the spine's centre
to a TopMetal2 bar that reaches the right edge, where Le lands. The Q1 bases
and collectors leave on Metal1 for their Metal3 and Metal4 buses, so they stay
off the emitter's Metal2. X crosses to Q2 on Metal3 and Metal4. RL is the
kit's rppd with w = 14 um and l = 0.81 um (20.0 ohm by the kit's sheet and
contact resistances, against 20.1 ohm for the former 12 um by 0.66 um).

The amplifier ties VEEREF to VEE at Le's ground end (cells/lna.sp), and the
mirror bench ties it to its ground either directly or through the Kelvin
line's estimated resistance.

Hand estimates
~~~~~~~~~~~~~~

Extraction is capacitance only, so the wire resistances and the EMIT route's
inductance were estimated from the drawn shapes and the kit's typical sheet
resistances (Metal1 110 mohm/sq, Metal2 to Metal5 88 mohm/sq, TopMetal1
18 mohm/sq, TopMetal2 11 mohm/sq, 9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1
cut and 1.1 ohm a TopVia2 cut, from the SG13G2 Process Specification, section
2.16 and the table of sheet and via resistances).

- EMIT route, about 0.23 ohm: 0.057 ohm for the ten emitter stubs and their
  Via2 cuts in parallel, 0.031 ohm for the two spine halves fed along their
  length, 0.027 ohm for the 81 TopVia1 cuts, 0.069 ohm for the 16 TopVia2
  cuts and 0.042 ohm for the TopMetal2 bar (3.8 squares).
- EMIT route inductance, about 0.021 nH. The TopMetal2 bar (38.4 um long,
  10 um wide, 3 um thick) is 0.018 nH by the partial self inductance of a bar,
  L = 0.2 l (ln(2l/(w+t)) + 0.5 + 0.22 (w+t)/l) nH with l in mm. The spine
  halves add 0.002 nH (0.014 nH each, a third of that with the current fed in
  along them, and half again for the two in parallel), and the stubs and the
  via stack about 0.001 nH. The RF return is the VEE of the chip, which meets
  the core's VEE buses at right angles to the bar, so no mutual is taken off.
  The VEEREF line beside the bar carries only the mirror's DC current. The
  amplifier carries 0.02 nH as xstrap and 0.13 nH as xle, so the total stays
  0.15 nH, and the wider-band refit can still take Le down to about 0.02 nH.
- Kelvin line, about 1.2 ohm from the farthest Qref to VEEREF: 0.31 ohm of
  the left Metal5 plate (11.8 um wide) from the upper left Qref to the join,
  0.12 ohm for the Via3 and Via4 cuts between the plates and the join, 0.09
  ohm for the Metal3 and Metal4 join under the spine, 0.30 ohm of the right
  plate up to the exit, and 0.34 ohm for the exit (24 TopVia1 and 6 TopVia2
  cuts and 6.3 squares of TopMetal2). The three right-hand Qref see less.
  The mirror bench takes 1.5 ohm, the whole mirror current through the
  longest path with about 30 % over the typical estimate.
- Qref own wiring, about 3.4 ohm a Qref: one Via1 cut on each outer bar at
  each of two levels, the Metal2 bands and their 14-cut stacks to the plate.
  It adds to each 19 ohm emitter resistor as before (5.4 ohm a Qref in the
  former layout).
- VEE link between the two columns, about 0.09 ohm: 0.060 ohm of TopMetal1
  (67.8 by 20.5 um over the top rows) and 0.029 ohm for its 154 and 144
  TopVia1 cuts onto Metal5 pads at the buses, in parallel with 3 ohm of the
  former Metal5 strip under the reference. The link now carries only the
  divider, Qcas and pull-down currents (about 0.2 mA), and none of the
  mirror's.
- BASE tree, about 1.1 ohm: 0.17 ohm of via stacks at Cex, 0.41 ohm for the
  two buses, 0.42 ohm for the ten leaves in parallel and 0.08 ohm at the turn.
  This is over the 1 ohm aim. In series with the 50 ohm source it costs about
  0.1 dB of noise figure, and a wider bus would cost BASE capacitance.

Current density
~~~~~~~~~~~~~~~

The limits are those of the SG13G2 Process Specification Rev. 1.2, section
2.15 "Maximum Current Densities", given for 11 years at 105 C: Metal1
1 mA/um above 0.36 um width, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um,
TopMetal2 16 mA/um, 0.3 mA a contact, 0.4 mA a Via1 to Via4 cut, 1.4 mA a
TopVia1 cut and 10 mA a TopVia2 cut. Rppd is held to 1.2 mA/um of width
(section 2.8). The currents are at fast_hot from ``signoff sim
signoff/inirung.toml bias --corner fast_hot --samples 0`` on the extracted
core at revision f5c3ff1: icore_ma = 8.06, so 0.81 mA a Q1, 4.84 mA for the
six Q1 of the left column, and about 0.80 mA of mirror current (670 uA PTAT
at 27 C, times 1.19 at 85 C), 0.16 mA a Qref. The base currents are below
0.1 mA and are left out.

.. list-table::
   :header-rows: 1

   * - shape
     - current (mA)
     - width or cuts
     - limit (mA)
     - use
   * - Q1 collector leaf and band along the first three emitters, Metal1
     - 0.81
     - 1.18 um
     - 1.18
     - 68 %
   * - Q1 collector strip of the PCell past the third emitter, Metal1
     - 0.32
     - 0.44 um
     - 0.44
     - 73 %
   * - Q1 collector leaf onto the X bus, Via1
     - 0.81
     - 9 cuts
     - 3.6
     - 22 %
   * - X bus of the left column, Metal3 and Metal4
     - 4.84
     - 1.5 um each
     - 6.0
     - 81 %
   * - X crossing to Q2, Metal3 and Metal4
     - 4.84
     - 1.555 um each
     - 6.22
     - 78 %
   * - X crossing, Via3
     - 8.06
     - 249 cuts
     - 99.6
     - 8 %
   * - X onto the Q2 emitter, Via2
     - 8.06
     - 114 cuts
     - 45.6
     - 18 %
   * - Q1 emitter strip and stub, Metal2
     - 0.81
     - 1.555 um
     - 3.11
     - 26 %
   * - Q1 emitter stub into the spine, Via2
     - 0.81
     - 24 cuts
     - 9.6
     - 8 %
   * - EMIT spine at the exit, Metal3 to Metal5
     - 4.84
     - 4 um each
     - 24
     - 20 %
   * - EMIT exit, TopVia1
     - 8.06
     - 81 cuts
     - 113
     - 7 %
   * - EMIT exit, TopVia2
     - 8.06
     - 16 cuts
     - 160
     - 5 %
   * - EMIT route, TopMetal2
     - 8.06
     - 10 um
     - 160
     - 5 %
   * - Q2 emitter fingers, Via1 of the PCell
     - 8.06
     - 80 cuts
     - 32
     - 25 %
   * - Q2 collector strip onto OUT, Via1
     - 8.06
     - 45 cuts
     - 18
     - 45 %
   * - OUT, Via2 (Via3 and Via4 alike)
     - 8.06
     - 114 cuts
     - 45.6
     - 18 %
   * - OUT, TopVia1
     - 8.06
     - 21 cuts
     - 29.4
     - 27 %
   * - OUT, TopMetal1
     - 8.06
     - 18.5 um
     - 277
     - 3 %
   * - RL heads, contact bar
     - 8.06
     - 13.86 um, about 40 contacts
     - 12.2
     - 66 %
   * - RL body, rppd
     - 8.06
     - 14 um
     - 16.8
     - 48 %
   * - RL upper head to VCC, Via1 and TopVia1
     - 8.06
     - 145 and 32 cuts
     - 58 and 44.8
     - 14 % and 18 %
   * - PEAK, RL lower head, Via1
     - 8.06
     - 116 cuts
     - 46.4
     - 17 %
   * - PEAK, Metal2
     - 8.06
     - 13.96 um
     - 27.9
     - 29 %
   * - VCC rail, TopMetal1
     - 8.3
     - 2.4 um
     - 36
     - 23 %
   * - Qd emitter onto QC, Via2
     - 0.80
     - 24 cuts
     - 9.6
     - 8 %
   * - Qd emitter, Metal2
     - 0.80
     - 1 um
     - 2.0
     - 40 %
   * - QC line under Cex, Metal3
     - 0.80
     - 0.6 um
     - 1.2
     - 67 %
   * - Qref strip outer bar, Via1
     - 0.08
     - 2 cuts
     - 0.8
     - 10 %
   * - Qref Kelvin pad, Via2 to Via4
     - 0.16
     - 14 cuts a level
     - 5.6
     - 3 %
   * - Kelvin plates, Metal5, and join, Metal3 and Metal4
     - 0.80
     - 11.8 um and 5.8 um
     - 23.6 and 23.2
     - 3 %
   * - VEEREF exit, TopVia1 and TopVia2
     - 0.80
     - 24 and 6 cuts
     - 33.6 and 60
     - 2 %

The enable stage adds the rows below. xmptop and xmncas carry the VCAS
divider's current, about 120 uA at tt, taken here as 0.16 mA. The other
switches, the pull-down and the keep-alive and bleeder resistors carry a few
uA.

.. list-table::
   :header-rows: 1

   * - shape
     - current (mA)
     - width or cuts
     - limit (mA)
     - use
   * - xmptop and xmncas drain and source leads, Metal1
     - 0.16
     - 0.4 um
     - 0.4
     - 40 %
   * - xmptop and xmncas lead pads, Via1
     - 0.16
     - 1 cut
     - 0.4
     - 40 %
   * - CTOP to xrtop, Via1 on the resistor head
     - 0.16
     - 1 cut
     - 0.4
     - 40 %
   * - CTOP and CASE, Metal2
     - 0.16
     - 0.5 um
     - 1.0
     - 16 %
   * - xmncas source to VEE, Metal1 and its Via1 to Via4 stack
     - 0.16
     - 0.5 um, 1 cut a level
     - 0.5 and 0.4
     - 32 % and 40 %

The Q1 collector band stops past the third emitter, because the strip beyond
it carries two fifths of the device current, which its own 0.44 um holds, and
the band over the rest of the device would only add capacitance on X. The RL
contact bar's 66 % is before the resistor's own heating. Every shape is under
its limit at fast_hot.

Mirror ratio with the Kelvin return
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ten outer bars of the Qref strips (xre1a to xre5b) reach no VEE wire. In
each column they climb through Metal2 pads to a Metal5 plate over the
devices, the two plates meet on Metal3 and Metal4 under the spine's foot, and
the right plate leaves on TopMetal2 beside the EMIT exit as VEEREF. The
mirror's current therefore never enters the VEE link, whose former 2 um of
Metal5 (2.7 to 3.8 ohm, about 0.55 mA) moved the ratio. ``signoff run
signoff/core.toml`` at revision 399663b reads:

.. list-table::
   :header-rows: 1

   * - corner
     - VEEREF tied ideally
     - through 1.5 ohm
   * - tt
     - 10.04
     - 10.33
   * - slow_cold
     - 9.99
     - 10.32
   * - fast_hot
     - 10.11
     - 10.37

Both cases hold the 9.5 to 10.5 row. The plates sit 2 um clear of the X bus
and leave the spine 4 um, because their first cut, 0.5 um from the X bus,
added 18 fF to X (see below).

EMIT exit and its effect
~~~~~~~~~~~~~~~~~~~~~~~~

The former exit, an 8 um TopMetal1 square at the spine's centre, lay 86 to
97 um inside the core, and its escape was carried nowhere. The array now
takes the right edge, and the exit is 38.4 um of TopMetal2. The strap's
0.015 nH more moved from xle to xstrap, so the total stays 0.15 nH and the
ladder was not refitted. The sparam bench on the extracted core, before
(revision b4cebf3, former layout, xstrap 0.005 nH, ``signoff sim
signoff/inirung.toml sparam --corner CORNER --samples 0``) and after (the
``signoff run signoff/inirung.toml -j 2`` of revision 399663b):

.. list-table::
   :header-rows: 1

   * - corner
     - S21 lowest, 3.1 to 8 GHz (dB)
     - S21 at 5 GHz (dB)
     - S11 highest (dB)
   * - slow_hot, before / after
     - 12.66 / 12.63
     - 15.04 / 15.02
     - -10.16 / -10.15
   * - tt, before / after
     - 13.65 / 13.62
     - 15.91 / 15.89
     - -11.54 / -11.49
   * - fast_cold, before / after
     - 14.62 / 14.59
     - 16.72 / 16.71
     - -12.19 / -12.14

S21 lost at most 0.03 dB and S11 rose by at most 0.05 dB, from the
capacitance that the Kelvin plates and the VEE link add to X and EMIT.
No row needed a refit.

Benches on the redrawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the ``signoff run signoff/inirung.toml -j 2`` of revision 399663b on the
extracted core (the bias figures away from tt from ``signoff sim
signoff/inirung.toml bias --corner tt,slow_cold,slow_hot,fast_hot,fast_cold
--samples 0 -j 2`` at revision f5c3ff1, whose DC circuit is the same). Every
row is met, apart from the open rows of the 10.6 GHz band and the power-down
mode, which have no bench yet.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - S21 min, 3.1 to 8 GHz (dB)
     - 13.62
     - 12.80
     - 12.63
     - 14.44
     - 14.59
   * - S21 at 5 GHz (dB)
     - 15.89
     - 15.21
     - 15.02
     - 16.55
     - 16.71
   * - S11 max (dB)
     - -11.49
     - -10.31
     - -10.15
     - -12.14
     - -12.14
   * - K min to 30 GHz
     - 12.7
     - 12.6
     - 10.8
     - 12.8
     - 14.6
   * - NF max (dB)
     - 1.68
     - 1.68
     - 2.47
     - 1.76
     - 1.19
   * - K min, 50 pH ground
     - 1.45
     - 1.83
     - 1.75
     - 1.074
     - 1.11
   * - Q1 current (mA)
     - 6.71
     - 5.19
     - 8.02
     - 8.06
     - 5.20
   * - supply power (mW)
     - 18.86
     - 13.89
     - 21.26
     - 23.77
     - 15.54

The power and Q1 current rows hold at tt. In the same run the helper loop's
phase margin is at least 66.4 degrees, the VCC peak impedance at most
26.6 ohm, the tone gain at least 15.00 dB, the two-tone IIP3 at least
-1.87 dBm and the model within 0.52 dB of it, and the ten mismatch samples
draw at most 20.41 mW with S21 at least 13.43 dB. The lowest margin is K with
50 pH of ground at fast_hot (1.074, against 1.18 on the former layout).

Metal density
~~~~~~~~~~~~~

The kit's density deck on the core alone (``run_drc.py --density_only`` on
the GDS of revision 399663b) reads Metal1 2.9 %, Metal2 4.2 %, Metal3 4.5 %,
Metal4 4.0 %, Metal5 74.2 % (the MIM bottom plates), TopMetal1 69.2 % and
TopMetal2 8.0 %, against the kit's 35 to 60 % global range (rules Mn.j,
Mn.k) and 25 to 75 % in any 800 by 800 um window (MFil.h, MFil.k) of the
SG13G2 Layout Rules, sections 5.17 and 5.18. Chip fill must therefore be
generated, and it would land among BASE, X and EMIT. We draw the kit's
NoMetFiller marker (160/0) over the active block, 73.4 by 115 um from the
array's left bus to the right edge and from under Cex to above RL, rather
than carrying our own fill. The kit's Metal and TopMetal filler macros remove
every metal fill under that marker, so the capacitance of the signed-off
extraction stays what the silicon has. The fill we would draw ourselves would
add capacitance to X and EMIT, which the ground bench's K at fast_hot
(1.085) can least afford. The marked area is 1.3 % of an 800 um window, so
chip fill outside it can meet the window rules, and the MIM columns are left
open to fill in Metal1 to Metal4. The kit's DRC, as signoff runs it, finds no
violation with the marker.

Room for the enable stage
~~~~~~~~~~~~~~~~~~~~~~~~~

The redrawn floorplan held two areas free for the enable stage (about eight
HV MOS, W up to 10 um and L 0.45 um, and two or three high-value resistors),
in the core's own coordinates. The stage now sits there (see "Drawn enable
stage").

- x 180 to 228 um, y 151 to 180 um, above the damping and RL and beside the
  VCAS divider and Qcas (x 229 to 242 um), for the VCAS and QHC switches and
  the resistors. Only the VCC strap on TopMetal2 (y 166 to 176 um) passes
  over it.
- x 61.5 to 81.5 um, y 21 to 58 um, beside Ccomp on IREF, and the strip
  x 242 to 250 um, y 17 to 36 um, between rqh and the VCC rail next to QHC,
  for the switches on IREF, VBIAS and QHC. VBIAS and QHC are reached from
  the reference block below the array (x 190 to 240 um, y 0 to 40 um).

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

Sums of every extracted capacitor on a net, from ``signoff extract`` of the
drawn core, in the former floorplan (revision b4cebf3) and the present one
(revision 399663b):

.. list-table::
   :header-rows: 1

   * - net
     - former layout (fF)
     - extracted (fF)
     - plan's budget (fF)
     - schematic estimate it replaced (fF)
   * - BASE
     - 58.8
     - 62.3
     - 30
     - 15
   * - OUT
     - 14.4
     - 15.1
     - 30
     - 15
   * - X
     - 53.3
     - 66.1
     - 40
     - none
   * - EMIT
     - 48.5
     - 66.5
     - 40
     - 15

About half of each is inside the kit's npn13G2 cells (the ten emitter Metal1
fingers alone have 226 um of perimeter, about 10 fF). Moving the base and
collector leaves from Metal2 to Metal1 took BASE from 84 to 57 fF and X from
92 to 54 fF. BASE, X and EMIT stay over the plan's budget. What the budget
protects is the S21 margin at 8 GHz and slow_hot, which the plan asked to keep
at 1 dB or more after extraction. It reads 1.63 dB there (12.63 dB against
11 dB) on the extracted core.
X gained 13 fF, 3 fF of it from the collector bands and most of the rest from
the Kelvin pads beside its bus and the VEE link over it. EMIT gained 18 fF to
VEE and VEEREF from the plates, their join under the spine, the VEE link and
the TopMetal2 exit.

Layout failures met
~~~~~~~~~~~~~~~~~~~

- The first whole run failed LVS because the right VEE bus reached the left
  one only through the substrate. ``signoff extract`` alone did not show it.
  A Metal5 link under the array joins them.
- With Q2's pSD merged into one column's pSD, the kit's deck reported nSDB.c on
  every transistor of the other column, while the flattened cell was clean.
  Q2 was moved up until the implants no longer merge, and the script says
  why.
- With the Qref emitters joined by a REFE strap, the extraction merged the
  five parallel Qref units into one Nx = 5 device. The kit draws mismatch once
  for each instance, so the mirror lost its averaging, and ten samples at tt
  read up to 22.67 mW against the 22 mW row. Each Qref now keeps its own
  emitter and strips, and the extraction holds five units (and ten Q1).
- After the VCC cells moved to the left, LVS split VCC, because its label
  still stood where the rail had been. The label now sits on the rail.
- Qcas's emitter then reached VEE only through the substrate, because its
  Metal5 had ended on the bottom plates of the VCC cells on the right. A
  Metal5 strip from the right VEE bus now reaches it.
- Via3 arrays drawn twice over one area (the X crossing over the end of the
  X bus, the Kelvin join over the plates' stacks) gave 738 V3.a, 752 V3.b and
  18 M4.c1 errors in the kit's deck. Each area now gets its cuts once.
- The first Kelvin plate ran 0.5 um from the X bus and the collector bands ran
  over the whole device. X rose from 53 to 71 fF and K with 50 pH of ground
  fell from 1.18 to 1.065 at fast_hot (``signoff sim signoff/inirung.toml
  ground --corner fast_hot --samples 0`` on the extracted core, scratch
  revisions). The Q1 to Q2 loop through X is the one the output damping
  holds. A copy with the former strap split (0.005 and 0.145 nH) read 1.075,
  so the layout and not the strap caused it. The plate now keeps 2 um from
  the X bus and the band stops past the third emitter: X is 65 fF and K
  1.085. A slotted plate that cleared only the collector bands gained
  nothing (1.076). The wider VEE link over the top rows then took K to 1.074.

Supply power under mismatch
---------------------------

The extraction renumbers the devices, so the ten fixed seeds draw new
samples. With the five Qref units kept apart, the samples at tt still reached
22.25 mW, with a spread (sigma 1.2 mW) close to the 1.1 mW that 10 % area
mismatch on five Qref and ten Q1 instances predicts. We kept the row and
lowered the nominal current, as the plan allows. IREF dropped from 700 to
670 uA (PTAT, at 27 C), so Q1 runs at 6.71 mA, the supply power at tt is
18.86 mW, and the highest sample is 21.34 mW. S21 at 8 GHz and slow_hot moved
from 12.80 to 12.66 dB on the extracted core.

Benches on the extracted core
-----------------------------

The core has its layout key in ``signoff/inirung.toml``, and its wire load
estimates left the netlists, so every bench there simulates Magic's
capacitance-only extraction of the GDS. We read the sparam deck of the
clean-clone CI run at tt once. Its cells file holds the core as "extracted by
Magic" with 23 npn13G2 (ten Q1, five Qref, the four dummies with every
terminal on VEE, Q2, Qh, Qd and the VCAS diode) and 191 extracted
capacitors, with no cparasitic estimate left. The ladder comes from
cells/ladder.sp, and the run's notes name it as the only block simulated from
the SPICE netlist.

Against the schematic of the same revision at tt, the extraction moved S21
from 13.96 to 13.65 dB, S11 from -13.13 to -11.54 dB, the noise figure from
1.56 to 1.67 dB, K with 50 pH of ground from 2.61 to 1.58 and the helper
loop's phase margin from 76.5 to 66.9 degrees. The lowest K with 50 pH of
ground is 1.18 at fast_hot, the smallest margin of the project rows. Every
row is met at every corner, and the figures are in the README.

Power-down mode
---------------

EN low turns the amplifier off. The VCAS divider's main path, Qh and the
mirror stop, and a keep-alive of about 2.7 uA holds VCAS near its active
value so that the wake-up is not held back by the divider's 30 ns time
constant. EN is a CMOS input of the VCC domain, high for active. A floating
EN reads low, so the amplifier powers down. The stage acts on bias nodes
only. No switch sits in the RF path, in a Q1 emitter or in a Qref emitter, so
the mirror ratio and the RF rows do not move. Every figure in this section is
from the schematic, simulated with ``signoff sim signoff/inirung.toml BENCH
--corner CORNER --schematic --samples 0`` (``--samples 10`` for the mismatch
samples) on the circuit of revision cddfe3e, unless a figure names the
extracted core. The enable stage is drawn in the core since revision 1276d1c
(see "Drawn enable stage" below). The section "Power-down through every sequence"
further down reworks the switches' gates, the X bleed and Qh's collector, and
the benches' reference, so the tables of this section describe the first
power-down circuit.

Circuit
~~~~~~~

The switches are the kit's HV MOS (sg13_hv_nmos and sg13_hv_pmos), whose
leakage is far below the supply row. Their bulk is VEE for the nMOS and VCC
for the pMOS. The resistors are rhigh, 0.5 um wide.

.. list-table::
   :header-rows: 1

   * - device
     - type and size
     - d g s (or ends)
     - placed beside, and what it does
   * - xmpd
     - nMOS 0.5/40 um
     - EN VCC VEE
     - the EN pin; pulls a floating EN low, 2.3 uA while EN is high
   * - xmninv, xmpinv
     - nMOS 1/0.45 um, pMOS 2/0.45 um
     - ENB EN VEE, ENB EN VCC
     - the EN pin; the inverter that drives ENB
   * - xmptop
     - pMOS 20/0.45 um, ng = 2
     - CTOP ENB VCC
     - the top of xrtop; opens the divider's upper leg
   * - xmncas
     - nMOS 10/0.45 um
     - CASE EN VEE
     - the emitter of Qcas; shorts xrkeepb while active, opens the lower leg
   * - xrkeep
     - rhigh, l = 81 um (240 kohm)
     - VCC to VCAS
     - the VCAS cells; upper leg of the keep-alive
   * - xrkeepb
     - rhigh, l = 145.5 um (430 kohm)
     - CASE to VEE
     - Qcas; lower leg of the keep-alive, in series with xrbot and Qcas
   * - xmnbleed
     - nMOS 0.5/0.45 um
     - X ENB BLEED
     - the X node; connects the bleeder in power-down only
   * - xrbleed
     - rhigh, l = 228 um (680 kohm)
     - BLEED to VEE
     - xmnbleed; draws about 2 uA from X through Q2
   * - xmpqh
     - pMOS 10/0.45 um
     - QHT ENB VCC
     - the top of xrqh; opens Qh's collector supply
   * - xmnqhc
     - nMOS 0.5/0.45 um
     - QHC ENB VEE
     - Qh's collector; holds QHC at VEE
   * - xmnref
     - nMOS 1/0.45 um
     - IREF ENB VEE
     - the IREF node; holds it low so that the mirror stays off

The two series switches carry the divider's 120 uA, so their on-resistance
(about 0.35 kohm for xmptop and 0.18 kohm for xmncas) was taken out of xrtop
(7.72 um) and xrbot, and so was the keep-alive's current into VCAS (xrbot
16.48 um). VCAS reads 1.904 V at tt, against 1.905 V before.

Headroom in power-down
~~~~~~~~~~~~~~~~~~~~~~

With Q1's base at VEE, X is held only by what flows through Q2. A bleeder of
about 2 uA from X keeps Q2 conducting, so X sits one VBE (at 0.2 uA a unit)
under VCAS, and both VCE stay near 1.3 V at 2.625 V. The keep-alive current
runs through xrbot and Qcas, so VCAS in power-down follows VBE as the active
divider does, about 50 mV under its active value. QHC is held at VEE, so Qh
sees no voltage. IREF and QC sit at VEE, and Qref and Qd see none either.

The bench ``powerdown`` ramps the supply in 100 ns with EN low and the
reference off (iref = 0), reads the state at 20 us, at least seven time
constants of the keep-alive, and repeats the run at ``gmin=1e-14``. It
prints the larger of the two readings for each figure. The bleeder sets X, so
the two runs agree within 2 uV.

.. list-table::
   :header-rows: 1

   * - corner
     - supply current (uA)
     - supply current at 2.625 V (uA)
     - highest VCE at 2.625 V (V)
   * - tt
     - 4.09
     - 4.36
     - 1.321 (Q1)
   * - slow_cold
     - 2.50
     - 2.87
     - 1.377 (Q2)
   * - slow_hot
     - 3.63
     - 4.14
     - 1.381 (Q1)
   * - fast_hot
     - 6.88
     - 6.88
     - 1.385 (Q1)
   * - fast_cold
     - 4.78
     - 4.78
     - 1.373 (Q2)

The rows are 10 uA and 1.5 V at every corner. The current is the keep-alive,
the bleeder and leakage, and it grows at fast_hot because rhigh falls by a
quarter at bcs and by a further 13 % at 85 C.

Wake-up
~~~~~~~

The bench ``wakeup`` runs one deck three times. The first ramps the supply
with EN low and the reference off, dwells to 20 us and then raises EN and
the reference together with 1 ns edges, with the -30 dBm tone at 5 GHz
switched on at the same time. The second is the same deck started active,
with the tone at 20 us, and is the reference. The third raises EN and the
reference 200 ns into the supply ramp, with the tone at that time. Each is
written from 10 ns before the tone to 160 ns after it, and
``rfmeas.wakeup`` compares 1 ns windows of the complex gain with the
reference. The wake-up time runs from EN's half-swing crossing until the
gain stays within 0.2 dB and 2 degrees of the reference.

.. list-table::
   :header-rows: 1

   * - corner
     - wake-up from power-down (ns)
     - wake-up 200 ns after supply-up (ns)
     - active gain at 5 GHz (dB)
     - CPU time of the bench (s)
   * - tt
     - 38.1
     - 41.1
     - 16.05
     - 81
   * - slow_cold
     - 51.9
     - 54.7
     - 15.39
     - 94
   * - slow_hot
     - 37.3
     - 49.5
     - 15.19
     - 73
   * - fast_hot
     - 29.2
     - 31.7
     - 16.70
     - 80
   * - fast_cold
     - 39.0
     - 39.8
     - 16.86
     - 80

The row is 100 ns at every corner. The times were read with the measurement
code at its revision a2c3880, on the files of these runs. Most of each time
is the dead time in which IREF charges the 15 pF on VRF through Qh before Q1
conducts, about 24 ns at tt and 34 ns at slow_cold. VCAS starts about 50 mV
under its value, and what is left of that once Q1 conducts is inside the
tolerance. A precharge of VRF is the lever left if a shorter time is needed.

The wake-up time assumes this power-up sequence:

1. VCC rises with EN low and the reference off.
2. The amplifier stays powered down for at least 20 us, while the keep-alive
   charges VCAS.
3. EN and the reference rise together.

EN raised 100 ns after the supply is up gives the times in the third column,
up to 55 ns, where VCAS starts far lower. That figure has no row.

Active rows with the enable stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The enable stage adds about 5 uA at tt while active: 2.3 uA in the EN
pull-down and 2.7 uA through xrkeep. At tt, from the same runs:

.. list-table::
   :header-rows: 1

   * - figure
     - first release, schematic
     - with the enable stage
     - limit
   * - S21, lowest from 3.1 to 8 GHz
     - 13.96 dB
     - 13.96 dB
     - at least 11 dB
   * - S11, highest from 3.1 to 8 GHz
     - -13.13 dB
     - -13.13 dB
     - at most -8 dB
   * - Rollett K, lowest from 0.1 to 30 GHz
     - 26.6
     - 26.6
     - above 1
   * - noise figure, highest from 3.1 to 8 GHz
     - 1.56 dB
     - 1.56 dB
     - at most 5 dB
   * - power gain at 5 GHz (tone)
     - 16.09 dB
     - 16.09 dB
     - at least 11 dB
   * - supply power
     - 18.86 mW
     - 18.87 mW
     - at most 22 mW
   * - supply power, ten mismatch samples
     -
     - 19.82 mW
     - at most 22 mW
   * - Q1 current
     - 6.71 mA
     - 6.71 mA
     - 6.5 to 7.5 mA
   * - VCAS
     - 1.905 V
     - 1.904 V
     -
   * - helper loop phase margin
     - 76.5 deg
     - 76.5 deg
     - at least 45 deg

At slow_cold and fast_hot the highest VCE at 2.625 V reads 1.369 V (Q2) and
1.416 V (Qh, 29 mV lower than before because of xmpqh), the lowest at
2.375 V and -40 C 0.795 V and 0.791 V (Qref), and the phase margin 75.9 and
76.3 degrees. The mirror bench on the core alone (``signoff/core.toml``,
schematic) reads a ratio of 10.04, 9.98 and 10.11 at tt, slow_cold and
fast_hot. The mismatch samples are the schematic's own draws, so they do not
repeat the 21.34 mW of the extracted core.

The noise bench runs with the switches on and reads 1.56 dB (highest) and
1.19 dB at 4 GHz, as before, so the switches' noise is sane.

Failures met
~~~~~~~~~~~~

The figures in this list come from the same commands on the circuit as it
stood at each step.

- ngspice keeps one largest step (tmax) for a whole run, so the dwell cannot
  be coarse and the tone fine by tmax. The deck lets the truncation bound set
  the step instead, with tmax at 1 ns for the dwell. With trtol 1 it took
  4.4 CPU-minutes at tt and more than 5 at slow_cold before it was stopped.
  The run raised 200 ns into the ramp took 69,000 steps in its first 30 ns
  at tt, with VCAS still far from its value. With trtol 4 the tone holds the
  step near 5 ps (at most 13.6 ps, against the 20 ps that the measurement
  accepts), and the bench takes 73 to 94 CPU-seconds a corner.
- With trtol 7, one step of 96 ps crossed the tone start in the started-active
  run at slow_cold, because nothing else moved at that time and the
  truncation bound reacts only once the tone is under way. A 1 kohm marker
  pulse whose edges sit 1 ns before the tone and at its start now cuts the
  step there in every run.
- The first EN pull-down (0.5/20 um) sank 4.6 uA at 2.625 V. A 40 um gate
  halves it.
- The first keep-alive ran 1.4 uA (xrkeep 152 um, xrkeepb 291 um). With rhigh
  at wcs and -40 C its time constant was near 5 us, and at slow_cold X still
  rose by 72 mV between 15 and 20 us after the ramp. Twice the current, with
  half the resistor lengths, leaves 7.5 mV in those 5 us (about 1.5 mV still
  to come) and raises the power-down current at fast_hot from 4.95 to
  6.88 uA.
- At 76 um for xrkeep, X in power-down sat high: Q1 read 1.414 V at fast_hot
  and Q2 1.350 V at slow_cold. At 81 um the four outer corners read 1.373 to
  1.385 V.
- The keep-alive's current into VCAS and the 20 mV across xmncas first raised
  the active VCAS by 12 mV, to 1.916 V at tt. xrbot was shortened from 17.2 to
  16.48 um.
- In the ground bench, the enable driver on the bench ground took K from 2.61
  to 2.38 at tt and from 2.10 to 1.88 at fast_hot, lowest near 29 GHz. Its
  pMOS gate, driven from the bench ground, bridged the on-chip VCC to the
  bench ground across the 50 pH. None of the enable stage's own loads on EN
  accounted for it. The driver is a block of the chip, so it now returns to
  the amplifier's VEE there, and K reads 2.61 at tt again.
- The model bench stopped on ngspice's warning that the listing would be
  truncated, because the kit's MOS expand into very long lines. It now leaves
  the MOS lines out of the copy of the core that it expands, since they carry
  no R, L or C. On the schematic at tt, with the first keep-alive, it then
  read the transistor IIP3 as 2.96 dBm, the model within 0.72 dB of it and S21 within 0.05 dB.

Drawn enable stage
~~~~~~~~~~~~~~~~~~

The enable stage is drawn from the kit's nmosHV, pmosHV, rhigh and ntap1
PCells. Every gate gets a poly contact beyond the active area, and every
source and drain strip a Metal1 lead to a pad with one Via1. Each pMOS
shares its NWell with an ntap1 on VCC, and the nMOS bulk is the substrate.
The core keeps its 252.6 by 180.4 um outline. The places are in the core's
own coordinates.

.. list-table::
   :header-rows: 1

   * - device
     - placed at
     - wiring
   * - xmpd, xmninv, xmpinv
     - x 185 to 230 um, y 161 to 173 um, above the keep-alive resistors
     - EN leaves on Metal3 at the top edge (x 225.7 um); the gate of xmpd
       and the source of xmpinv climb to the VCC strap on TopMetal2
   * - xmptop
     - x 240.6 to 245.6 um, y 135 to 149 um, on top of xrtop
     - sources onto the TopMetal1 VCC over RL, drain onto xrtop's head on
       Metal2
   * - xmncas
     - x 242.4 to 246.1 um, y 150 to 162 um, right of Qcas
     - drain on Metal2 to the Qcas emitter and xrkeepb, source onto the
       right VEE Metal5
   * - xrkeepb
     - x 246 to 249 um, y 125 to 161 um, above the right VEE bus
     - lower end on the bus's Metal1
   * - xrkeep, xrbleed
     - x 181 to 226 um, y 151 to 158 um, above the damping and RL
     - VCC from the strap, VCAS down to the divider's Metal2 to TopMetal2
       stack, VEE onto the MIM bottom plates
   * - xmnbleed
     - x 231 um, y 134 um, over the X crossing's right end
     - drain straight down onto the crossing's Metal3 (one Via1 and one Via2)
   * - xmpqh, xmnqhc
     - x 227 to 244 um, y 12 to 24 um, at rqh's VCC end and beside QHC
     - xmpqh's drain takes rqh's former VCC head
   * - xmnref
     - x 191 um, y 25 um, under the IREF Metal2 of Qd's base
     - source onto the left VEE bus

ENB runs on Metal3 down the right edge (x 249.4 to 250 um), between the
right VEE bus and the VCC rail, and across the reference block at y 24 um.
It carries no current, and it meets no RF net on its way.

The NoMetFiller marker keeps its area. xmnbleed and part of the ENB line lie
under it, and the rest of the stage carries only bias nodes, where chip fill
does no harm.

Bent resistors
..............

The rhigh PCell draws b + 1 legs, each l long. ``signoff extract`` counts
1.18 um more for each bend, and the kit's ngspice model of rhigh 0.68 um. Each leg is sized for the mean of the two, so both stay within
0.6 % of the schematic's length, inside the 1 % that LVS accepts.

.. list-table::
   :header-rows: 1

   * - resistor
     - schematic l (um)
     - bends
     - leg l (um)
     - LVS length (um)
     - model length (um)
   * - xrkeep
     - 88
     - 1
     - 43.535
     - 88.25
     - 87.75
   * - xrkeepb
     - 145.5
     - 3
     - 35.68
     - 146.26
     - 144.75
   * - xrxt
     - 228
     - 5
     - 37.225
     - 229.25
     - 226.74
   * - xrbleed
     - 44
     - 1
     - 21.535
     - 44.25
     - 43.75
   * - xrbleedb
     - 184
     - 4
     - 36.055
     - 185.0
     - 183.0

xrkeep was 81 um and xrbleed a single 228 um resistor until the power-down
sequences were reworked (section "Power-down through every sequence"). xrxt
took the former xrbleed's place and shape. xrbleedb's legs are 36.055 um, the
nearest 5 nm step to 36.056 um.

Figures on the extracted core
.............................

``signoff run signoff/core.toml`` passes with the enable stage: the kit's DRC
is clean, LVS matches the MOS and rhigh devices, the base-leaf fault is
caught, and the mirror ratio reads 10.04, 9.98 and 10.11 with VEEREF tied
ideally and 10.33, 10.32 and 10.38 through 1.5 ohm (tt, slow_cold and
fast_hot). The benches below ran with ``signoff sim signoff/inirung.toml
BENCH --corner CORNER --samples 0`` on the extracted core at revision
1276d1c. Later revisions widened the switches' Metal1 leads and changed no
connection.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - extracted
     - limit
   * - powerdown, tt
     - supply current
     - 4.11 uA, 4.38 uA at 2.625 V
     - at most 10 uA
   * - powerdown, tt
     - highest VCE at 2.625 V
     - 1.320 V
     - at most 1.5 V
   * - powerdown, fast_hot
     - supply current, highest VCE
     - 6.91 uA, 1.384 V
     - at most 10 uA, 1.5 V
   * - wakeup, tt
     - wake-up time
     - 38.1 ns (41.2 ns 200 ns after supply-up)
     - at most 100 ns
   * - bias, tt
     - Q1 current
     - 6.71 mA
     - 6.5 to 7.5 mA
   * - bias, tt
     - VCAS
     - 1.904 V
     -
   * - sparam, slow_hot
     - S21, lowest from 3.1 to 8 GHz
     - 12.62 dB (12.63 dB before)
     - at least 11 dB
   * - sparam, slow_hot
     - S11, highest from 3.1 to 8 GHz
     - -10.14 dB (-10.15 dB before)
     - at most -8 dB
   * - ground, fast_hot
     - Rollett K, lowest, 50 pH of ground
     - 1.072 (1.074 before)
     - above 1

At slow_cold, slow_hot and fast_cold the extracted powerdown bench reads
2.51, 3.65 and 4.80 uA, and the highest VCE at 2.625 V is 1.378, 1.380 and
1.374 V, so both power-down rows hold at every corner. The wakeup bench
reads 51.9, 36.9, 29.0 and 39.1 ns at slow_cold, slow_hot, fast_hot and
fast_cold (54.9, 50.2, 31.7 and 39.9 ns 200 ns after supply-up), against the
100 ns row.

Power-down switch fault
.......................

The planted fault leaves xmncas out and ties the Qcas emitter to VEE, so the
keep-alive runs through xrkeep, xrbot and Qcas without xrkeepb. From ``signoff
sim signoff/inirung.toml powerdown --corner CORNER --samples 0`` on a copy of
revision ac79ab3 with the patch applied and the core extracted:

.. list-table::
   :header-rows: 1

   * - corner
     - supply current (uA)
     - at 2.625 V (uA)
     - highest VCE at 2.625 V (V)
   * - tt
     - 6.88
     - 7.35
     - 2.418
   * - slow_cold
     - 4.21
     - 4.85
     - 2.464
   * - slow_hot
     - 6.14
     - 6.99
     - 2.388
   * - fast_hot
     - 11.56
     - 11.56
     - 2.369
   * - fast_cold
     - 8.03
     - 8.03
     - 2.451

The current row catches it at fast_hot alone. The VCE row would catch it at
every corner.

Layout failures met
...................

- The first LVS left the drain of xmpd unconnected, because the drawing code
  placed the strips at the pitch of a 0.45 um gate. The 40 um gate of xmpd
  needs its own pitch (l plus 0.38 um).
- The kit's DRC then reported V1.a and V1.b where via stacks were drawn over
  the device pads, whose own Via1 sat beside the stack's cuts. Those stacks
  now start at Metal2. It also reported TM1.a at a 0.04 um step between the
  xmptop VCC stack and the RL TopMetal1, and TGO.b where the ntap1 of xmpinv
  stood 0.18 um from the pMOS's ThickGateOx. The stack now starts at the
  TopMetal1's edge and the ntap1 sits 1 um further out.
- The legs first took the extraction's bend length alone (37.015 um for
  xrbleed). The simulated netlist keeps the PCell's l and b, and by the
  model's own formula xrbleed was then 1.1 % short, so the legs now split the difference.
- A first version of the fault removed CASE altogether. The powerdown bench
  probes CASE, so ngspice stopped and the row was not measured. CASE now
  stays as xrkeepb's upper end.

The model
---------

The model is the Python package lnamodel. It is a nodal circuit with one
function for each block (``blocks.py``): the ladder (pad and wiring, Cc with
its contact resistance, L1 to VRF and Lg to the base, each inductor with the
series loss that gives Q = 10 at 5 GHz and its end capacitors), also as an
ABCD cascade; the VRF decoupling with Riso and the emitter of Qh; Q1 as a
hybrid-pi (gm, gpi, Cbe with Cex across BASE and EMIT, the inner Cmu from the
inner base and the outer Cmu from the outer base with the parasitic pnp's
junction, the fixed overlaps, rbx, rbi, re, rcx and the collector-substrate
junction); Le with its strap; the cascode Q2 with its base on the VCAS
decoupling; the shunt-peaked load with the output damping, the 100 fF mixer
and the 50 ohm port; and the supply with its decoupling, damping and bond
wire. S21, S11 and S22 come from the nodal solution, the noise figure from
the adjoint transfer of every noise source (thermal noise of each resistive
part, shot noise of each base and collector current), and IIP3 from a
third-order Volterra calculation by the method of nonlinear currents
(``volterra.py``). The nonlinear elements are the collector current, the base
current and the inner base-emitter and base-collector charges of Q1 and Q2,
each as a power series about the operating point, and self-heating, with the
collector current a function of the temperature rise and the heat a product
of the current and VCE, fed into each device's thermal RC. The second-order
responses at the 100 MHz beat and at 2f = 6.8 GHz see the whole circuit at
those frequencies, so the base terminations that set the partial IM3
cancellation enter as they are.

Two command benches run the model from the same script, with cells core and
ladder: ``model`` (``benches/model.py figures``) and ``model_twotone``
(``benches/model.py twotone``). Both take every parameter from simulations at
the corner, through the header and netlist that signoff hands them:

- the operating point of the whole amplifier from a supply-ramp transient
  (node voltages), and in the same deck an .ac
  of the whole amplifier with the extracted core for the transistor S21;
- one Q1 unit (npn13G2, Nx = 5) and Q2 biased at those terminal voltages,
  with the device's own small-signal values (gm, gpi, cbe, cbc, cbep, cbcp,
  gx) and model parameters (rbx, re, rcx at the device temperature by VBIC's
  laws, the overlaps, rth and cth), and every rppd of the core measured with
  10 mV of DC;
- DC sweeps of each unit with its self-heating off and its temperature set to
  its own rise, at the rise and 1 K either side, for the second and third
  Taylor terms (a fifth-order fit about the operating point) and the
  temperature terms of the collector current;
- ngspice's own expansion of the amplifier (``listing e``) for every R, L and
  C of the ladder, the inductors and the extracted core.

``model`` prints model.iip3_dbm, model.s21_error_db (the model's S21 at 5 GHz
against the .ac of the same run) and the model's S-parameter, noise figure
and Q1 current figures. It also writes the model's curves from 1 to 12 GHz,
the error budgets and the IIP3 steps below into its run folder.
``model_twotone`` builds the model again, because benches share no results,
and runs the two-tone bench's own deck on the same cells. It prints the
model IIP3, the transistor IIP3 and their difference iip3_error_db, which the
project row iip3_model_agreement holds within 1.5 dB at every corner. In the
clean-clone CI run of revision 246358f the model's S21 at 5 GHz
lies 0.04 to 0.06 dB from the transistors, and its IIP3 lies 0.03 (fast_hot)
to 0.53 dB (slow_hot) above the two-tone: 3.23 against 2.73 dBm at tt and
-1.64 against -1.84 dBm at fast_cold, the lowest corner of both. A row is used rather than a goal, because signoff's goals see only the
worst figure of each row and not each corner. That run still had one model
bench, which printed every figure of both.

We split the bench because a fault reruns its row at every corner, and the
two-tone transient made le_unit_slip cost 11 minutes of CI. Run alone at tt
on the extracted core (``signoff sim signoff/inirung.toml BENCH --corner tt
--samples 0 -j 1``, revision a2c3880), ``model`` took 8.5 s of CPU and
``model_twotone`` 3 min 48 s. Their figures equal those of the single bench:
model.iip3_dbm 3.234 dBm, model.s21_error_db 0.0529 dB and
model_twotone.iip3_error_db 0.509 dB against a transistor two-tone of
2.725 dBm.

Model failures
--------------

Four faults of the model were found against the transistors and fixed.
Figures are from ``signoff sim signoff/inirung.toml model --corner tt
--samples 0`` on the extracted core during the work.

- The first model read S21 0.55 to 0.85 dB above the transistors across the
  band. VBIC's fixed overlaps (cbeo, cbco) are not in the device's
  small-signal output; cbco alone is 29.5 fF across Q1's base and collector.
  With the overlaps read from the model card the error at 5 GHz fell from
  0.63 to 0.29 dB and S11 came within 0.1 dB.
- The model then read 0.72 dB high at 3.1 GHz and 2 dB low at 1 GHz. The load
  resistor and Q2's base had been returned to an ideal ground. With the VCC
  decoupling, its damping resistor and the bond wire, and the VCAS
  decoupling, the model's S21 lies within 0.07 dB of the transistors from 1 to
  12 GHz.
- The Taylor terms first came from a quadratic fit of gm over the +-20 mV
  sweep, which folds the higher terms of the exponential into the square and
  cubic terms. A fifth-order fit moved the square term by 2.5 % and the
  model's IIP3 at tt from -0.45 to 0.96 dBm, which shows how close to a
  cancellation the IM3 product sits.
- With Q1 alone nonlinear the model read 1.77 dB under the transistor
  two-tone at tt and 0.12 to 1.35 dB under it at the other corners. Q1's
  self-heating moved it by less than 0.5 dB. Making Q2 nonlinear too, with
  its own terms, raised the model's IIP3 by 0.3 to 2.2 dB and brought it
  within 0.03 to 0.53 dB of the transistors. A scratch run with ``selft=0`` on Q1
  alone was no help here, because the cooler Q1 then ran at 9.5 mA through
  the mirror.

What sets IIP3
--------------

The bench's IIP3 steps put the nonlinearities in one group after another. At
3.4 GHz on the extracted core, from the model bench of the clean-clone CI run
of revision 246358f:

.. list-table::
   :header-rows: 1

   * - nonlinear terms in the model
     - tt (dBm)
     - slow_cold (dBm)
     - fast_cold (dBm)
   * - cubic term of the Q1 exponential alone
     - -7.64
     - -9.33
     - -10.67
   * - and its square term, with the base terminations at the beat and 2f
     - 1.21
     - -1.15
     - -1.84
   * - and Q1's base current and charges
     - 1.03
     - -1.64
     - -2.01
   * - and Q1's self-heating
     - 0.99
     - -1.68
     - -2.45
   * - and the cascode Q2 (the whole model)
     - 3.23
     - 0.23
     - -1.64

The first row is the plan's first-order estimate done on the whole circuit,
and it lands where that estimate did at the cold corners (-11 to -12.5 dBm).
The square term of the exponential makes second-order currents at the beat
and at 2f. The impedances they meet in the base-emitter loop turn them into
second-order base-emitter voltages, which mix with the fundamental into a
third-order current of the opposite sign to the cubic term. That cancellation
is worth 8.2 to 8.9 dB. For the lower product at tt, which the whole model
puts at 4.43 dBm, dropping the 2f response alone gives -4.99 dBm and dropping
the beat response alone -3.83 dBm, so both terminations matter. With Q1 left
out, the model's ladder and bias network present 18.4 - j84.5 ohm to the base
at 100 MHz (the VRF decoupling and Cc in parallel) and 50.3 + j23.2 ohm at
6.8 GHz. The charges and the base current cost up to 0.5 dB, self-heating up to 0.44 dB,
and the cascode gives back 0.8 to 2.2 dB. Together these account for the
10 dB between the first-order estimate and the two-tone runs.

Because the product sits near a cancellation, a 2.5 % change in the square
term moves IIP3 by 1.4 dB, and the agreement row allows 1.5 dB.

Planted faults
--------------

Both faults of the drawn core patch the layout script, and the mirror fault
patches the schematic too. Each entry's build remakes the GDS. The third fault
is in the circuit outside the core and moves a figure of the model. Figures
from the clean-clone CI run of revision 246358f:

- le_unit_slip writes Le as 0.145p instead of 0.145n in cells/lna.sp. The
  stage loses its degeneration, and the model's IIP3 falls to -5.85 to
  -14.3 dBm, below the -10 dBm of row iip3 at fast_cold and one other corner.
  The row now runs on the short ``model`` bench, which under the same patch
  read -14.3 dBm at fast_cold (``signoff sim signoff/inirung.toml model
  --corner fast_cold --samples 0`` on a patched copy of revision a2c3880).
  A scratch run of the model bench at fast_cold under the same patch gave
  -13.24 dBm for the model (with Q2 still linear) and -14.13 dBm for the
  transistor two-tone, so the model follows the slip. None of the ladder's
  value slips tried on the model (Lg written as L1, L1 as Lg, the pad in pF,
  Cc ten times smaller) lowered IIP3, because each spoils the match and
  lowers the drive at the base, which is why the planted slip is in Le.

- mirror_series joins the two emitter strips of each Qref in series. LVS
  still matches, and Q1 runs at 8.28 mA at tt against the 6.5 to 7.5 mA of
  q1_current.
- layout_base_leaf leaves out the Via1 and Via2 stack that lifts one Q1 base
  leaf onto the BASE bus. LVS of the core fails with "npn13g2: 11 in the
  layout, 10 in the schematic (parallel ones as one); 24 nets in the layout,
  23 in the schematic", and that Q1 base is left on a net of its own.

All three patches were regenerated for the redrawn core. mirror_series now
ends strip b on VEEREF. In a scratch copy of revision f5c3ff1 with it
applied, ``make gds`` and ``signoff sim signoff/inirung.toml bias --corner tt
--samples 0`` read icore_ma = 8.28 on the extracted core, and ``signoff run
signoff/inirung.toml --only faults -j 2`` at revision c875c38 read the same.
le_unit_slip now writes xle as 0.13p instead of 0.13n, which leaves the
0.02 nH strap as the only degeneration. In the same faults run the model's
IIP3 fell to -4.40 (slow_hot) to -12.81 dBm (fast_cold), below the row at
fast_cold alone, where the former slip with 0.005 nH left reached -14.3 dBm.
layout_base_leaf fails LVS in ``signoff run signoff/core.toml`` with "npn13g2:
11 in the layout, 10 in the schematic (parallel ones as one); 25 nets in the
layout, 24 in the schematic", and that Q1 base is left on a net of its own.

The clean-clone CI run of revision d2b4d69 caught all four faults:
mirror_series at 8.28 mA (q1_current, tt), le_unit_slip at -12.81 dBm
(iip3, fast_cold), powerdown_switch at 11.56 uA (powerdown_current,
fast_hot; the other corners read 4.21 to 8.03 uA) and layout_base_leaf in
LVS of the core. powerdown_switch leaves out xmncas and returns the Qcas
emitter to VEE, so the keep-alive sees only xrkeep. It is caught at one
corner of the current row, while the VCE in power-down reads 2.37 to 2.46 V
at every corner, far over the powerdown_vce row.

Wake-up measurement
-------------------

The wakeup bench writes three transients of the same deck, each with a 5 GHz
tone from 50 ohm switched on at t_en: a run that wakes from power-down with EN
and the reference rising together (``wakeup_en.txt``), the same deck started
active (``wakeup_active.txt``) and a run with EN and the tone raised 200 ns
into the supply ramp (``wakeup_supply.txt``). Its post script ``python3 -m
rfmeas.wakeup`` measures them as follows.

- The tone start is the last simulator point before v(src) leaves zero
  (1e-3 of its peak). From there each run is resampled on a 1 ps grid by
  cubic splines, and the simulator step must stay at or under 20 ps, ten
  points a period.
- The complex gain, v(port) over v(src) at 5 GHz, is taken in windows of
  1 ns (five periods) stepped by 10 ps. A window is dated by its end, as time
  after the run's own tone start, so the start-up transient of the ladder,
  which both runs share, cancels.
- The started-active run is the reference. From 10 ns after its tone start to
  its end it must stay within 0.05 dB and 0.5 degree of its last window, and
  the source tone of every run must hold its level within 0.1 dB.
- A run has settled from the window after the last one that lies more than
  0.2 dB or 2 degrees from the reference at the same time. At least 20 ns of
  windows inside tolerance must follow up to the end of the shorter run,
  otherwise the run fails rather than reporting its end.
- The figure is that window's end less t_en, where EN crosses half its final
  value in the same run. It is time_ns for the wake from power-down and
  supply_time_ns for the supply ramp.

The figure resolves one window and never reads earlier than the last
deviation. On generated waveforms, steps of amplitude and phase, alone or one
after the other, are found between the step and one window after it.

Power-down through every sequence
---------------------------------

The first power-down circuit held its settled states, but not the moments in
between, and it depended on the reference being off. EN low with the
reference on left Q1 running at 0.95 to 2.2 mA, every wake-up put the whole
supply across Qh for a few ns, and EN high with the reference absent left Qh
at 2.625 V. The circuit below orders the states by the currents that actually
flow. The figures in this section come from ``signoff sim
signoff/inirung.toml BENCH --corner CORNER --schematic --samples 0`` on the
circuit as committed with this section, unless a figure names the extracted
core.

Bench reference
~~~~~~~~~~~~~~~

The fixture's reference is now the chip's bias generator as it would be
built: the PTAT current into an HV pMOS mirror from the chip's VCC (W =
160 um, L = 1 um, both sides), whose output drain drives the IREF pin. The
output device is part of the amplifier's supply current, and the generator's
own input branch is not, so the benches subtract the current of vgen, which
sits in series with that branch. When the core opens its reference path, the
output device's drain rises to VCC and its current falls to leakage, which a
current source with 1 Mohm across it could not show. A DC sweep of the mirror
alone holds the output within 1 % of its input down to 0.5 V across it at
slow_cold.

The figures that moved at tt, with the new reference, the switch, the senses
and the clamp together, against the first release's schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - now
   * - supply power
     - 18.87 mW
     - 18.93 mW
   * - Q1 current
     - 6.71 mA
     - 6.69 mA
   * - VCE of Qh at 2.625 V
     - 1.31 V
     - 0.74 V
   * - S21, lowest from 3.1 to 8 GHz
     - 13.96 dB
     - 13.95 dB
   * - power gain at 5 GHz (tone)
     - 16.09 dB
     - 16.08 dB
   * - helper loop phase margin
     - 76.5 deg
     - 78.2 deg
   * - wake-up time
     - 38.1 ns
     - 46.1 ns
   * - wake-up time at slow_cold
     - 51.9 ns
     - 60.3 ns

The noise figure (1.56 dB highest, 1.19 dB at 4 GHz), S11 and K did not move.
The wake-up is slower because Qh's collector is fed only once the reference
flows, and because the reference switch's gate (100 um) loads ENB. The clamp
draws about 0.1 mW more.

Reference switch
~~~~~~~~~~~~~~~~

The top level ties HB to the core's IREF node, so the switch must sit on the
pin's side of that tie. The core gained the port REFPIN, and xmpref (HV pMOS,
100/0.45 um, ten fingers, gate on ENB) joins REFPIN to IREF. At slow_cold the
internal IREF node sits at 1.707 V and VCC at 2.375 V, which leaves 0.67 V
for the switch and the generator's output device. The bias bench reads the
pin at 1.775 V there, so the switch takes 68 mV at 520 uA and the output
device keeps 0.60 V. At slow_hot the switch takes 0.17 V at 800 uA, with the
pin at 1.663 V. With EN low and the reference on, the powerdown bench reads
the same supply current as with the reference off to 1 nA at every corner,
so the output device has dropped out.

State order
~~~~~~~~~~~

Two senses decide what may change, and a clamp covers the moment before they
act:

- RUNB, a NAND of EN and IREF, falls only while EN is high and the reference
  flows. Its IREF trip lies at 1.13 to 1.27 V in a DC sweep of the stage
  alone over the MOS corners, 2.375 to 2.625 V and -40 to 85 C, between the
  0.5 V that IREF reaches without a reference and the 1.44 to 1.71 V it holds
  with one. Qh's collector feed (xmpqh), the hold on QHC (xmnqhc) and the
  VCAS divider's main path (xmptop, and xmncas through the inverter output
  RUN) follow it. Qh's base is then already driven when its collector is
  fed, so it saturates instead of seeing the supply. EN low lifts RUNB at
  once through xmpsenen, before IREF has fallen.
- LOWB, an inverter on VBIAS, is high while VBIAS is low, that is until Q1
  conducts and after it has stopped. It holds X: xrxt and xmnxt from VCC and
  xmnbleed, xrbleed and xrbleedb to VEE (680 kohm each side) keep X near
  VCC/2, and while EN is high xmnwake shorts most of the lower leg, so that
  about 10 uA absorbs the charge that Q1's Cmu couples into X while the base
  rises before Q1 conducts. xmnvb is 1/1 um so that LOWB trips with VBIAS
  still 0.1 to 0.2 V under its active value.
- Two diodes (xqhca, xqhcb) clamp QHC at 2 VBE. When the reference stops
  while EN is high, Qh stops within about 1 ns, because Qd and the Qref keep
  sinking while VRF holds VBIAS. QHC would then reach VCC through 10 kohm in
  under 1 ns, long before RUNB rises. With the clamp, Qh sees about one VBE
  (0.74 to 0.88 V) until RUNB has turned the feed off and the hold on. The
  clamp needs no window between the rows: while the loop runs, VBIAS is one
  VBE under Qh's base, and once VBIAS has gone, QHC is held at VEE.

.. list-table::
   :header-rows: 1

   * - device
     - type and size
     - d g s (or ends)
     - what it does
   * - xmpref
     - pMOS 100/0.45 um, ng = 10
     - REFPIN ENB IREF
     - opens the reference's path in power-down
   * - xmnsense, xmnsenen
     - nMOS 0.5/3 um, 1/0.45 um
     - RUNB IREF SENSE, SENSE EN VEE
     - NAND pull-down, IREF and EN in series
   * - xmpsense, xmpsenen
     - pMOS 1/2 um, 1/0.45 um
     - RUNB IREF VCC, RUNB EN VCC
     - NAND pull-ups
   * - xmnrun, xmprun
     - nMOS 1/0.45 um, pMOS 2/0.45 um
     - RUN RUNB VEE, RUN RUNB VCC
     - RUN for xmncas
   * - xmnvb, xmpvb
     - nMOS 1/1 um, pMOS 0.5/20 um
     - LOWB VBIAS VEE, LOWB VBIAS VCC
     - LOWB, high while Q1 is off
   * - xmnxt, xrxt
     - nMOS 0.5/0.45 um, rhigh 228 um
     - XT LOWB X, VCC to XT
     - upper leg of the X hold
   * - xmnbleed, xrbleed, xrbleedb
     - nMOS 0.5/0.45 um, rhigh 44 and 184 um
     - X LOWB BLEED, BLEED to TAP, TAP to VEE
     - lower leg of the X hold
   * - xmnwake
     - nMOS 0.5/0.45 um
     - TAP EN VEE
     - the stronger lower leg while EN is high
   * - xqhca, xqhcb
     - npn13G2, Nx = 1, each as a diode
     - QHC to QHM, QHM to VEE
     - clamp QHC at 2 VBE

The gates of xmptop (RUNB), xmncas (RUN), xmpqh and xmnqhc (RUNB) and
xmnbleed (LOWB) changed. ENB now drives xmpref and xmnref alone. xrkeep grew
from 81 to 88 um, which puts VCAS 30 mV lower in power-down.

Modes bench
~~~~~~~~~~~

The bench ``modes`` runs one transient at the row's 2.625 V through the
sequences:

- a 2 us supply ramp with EN low and the reference off, then 20 us,
- the reference on through 20 us of power-down,
- a wake-up, then 1 us of power-down during which the reference leaves,
- 20 us of EN high with the reference absent, then the reference back,
- EN low with the reference off 1 us later, EN and the reference rising
  together, EN and the reference falling together, and rising together again,
- the reference removed while EN stays high.

It prints the highest VCE of any HBT at any instant, and its log gives each
device's peak with its moment. Every edge of the EN and reference sources is
a breakpoint, where the step restarts small, and the truncation bound then
keeps it short while any node moves. The largest step is 20 ns, which only
the dwells reach. Runs with a 0.5 ns largest step read the same highest VCE
within 0.1 mV, and every device's peak within 1 mV, at tt and at slow_hot
(schematic, before the last two cases were added), and within 0.2 mV on the
CI run's extracted slow_hot deck of revision 17245d2 (110 CPU-seconds against
about 9). The bench takes about
8 CPU-seconds a corner on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - highest VCE at 2.625 V, schematic
     - device and moment
   * - tt
     - 1.407 V
     - Q2, 24 ns after EN falls at 45 us
   * - slow_cold
     - 1.450 V
     - Q2, 49 ns after the wake-up at 66 us
   * - slow_hot
     - 1.475 V
     - Q2, 35 ns after EN falls at 70 us
   * - fast_hot
     - 1.456 V
     - Q1, 263 ns after EN and the reference fall at 85 us
   * - fast_cold
     - 1.435 V
     - Q2, 2 ns after the wake-up at 66 us

The tightest moments are the entry into power-down and the wake-up. Q1's
current decays with VBIAS (15 pF behind 21 kohm), so RL's drop leaves OUT
while X still sits low (Q2), or X drifts up before LOWB turns the hold on
(Q1 at fast_hot). Qh stays under 0.89 V and the mirror devices under
1.04 V at every instant.

Supply rise time
~~~~~~~~~~~~~~~~

The X hold has about 0.8 pF of X behind 340 kohm, so it cannot follow a fast
supply. With the rise time given through ``--at tramp=...`` on the modes
bench (schematic, before the last two cases were added), 1 us passed at
slow_cold, slow_hot and fast_hot (1.444, 1.474 and 1.462 V, none of it from
the ramp), 500 ns failed at slow_cold and slow_hot (1.610 and 1.536 V) and
200 ns failed at all three (up to 2.05 V). The bench ramps in 2 us, and the
datasheet asks for a VCC rise time of at least 2 us. The other benches still
ramp in 100 ns, because they read settled states.

Attempts and failures
~~~~~~~~~~~~~~~~~~~~~

Each line is one attempt, with what the modes bench read.

1. Every switch on RUNB, the X bleed too, with an IREF inverter alone as the
   sense. At a wake-up at tt X rose from 1.31 to 1.53 V while the base rose
   from 0 to 0.75 V, before Q1 conducted: Q1's Cmu couples the base's rise
   into X, and a 2 uA bleed cannot hold it. The 100 ns supply ramp put Q2 at
   2.17 V, because VCAS charges through the 2.7 uA keep-alive and X follows
   it. Entering power-down put Qh at 1.76 V 28 ns after EN fell, because the
   sense only rose once IREF had fallen.
2. The X hold moved to LOWB, with the upper leg to VCC and xmnwake. The
   wake-up then read at most 1.40 V on Q1, and a 10 us supply ramp at most
   1.32 V.
3. The divider moved to LOWB and its complement as well, so that it would
   open only once Q1 has stopped. Entering power-down then read Q1 at 1.71
   to 1.88 V, because X follows the full VCAS while Q1's current decays. The
   divider went back to RUNB.
4. The sense became a NAND with EN. Entering power-down with the reference
   on then read Qh at 1.31 V (tt). The reference removed while EN was high
   still put Qh at 1.73 to 1.89 V, and EN and the reference falling together
   at up to 1.62 V (slow_hot).
5. Qh's collector was fed from VCAS instead of VCC, so that QHC could not
   rise above VCAS. The reference drop then read Qh at 1.30 V at most, but a
   wake-up drew VRF's charge out of VCAS through Qh and put Q2 at 1.64 to
   1.67 V at the cold corners.
6. The 2 VBE clamp on QHC, with the feed back on VCC. Qh read 0.88 V at
   most in every case, and the highest VCE of any HBT was 1.484 V (Q1 at
   fast_hot, 142 ns after the reference drop).
7. xrkeep from 81 to 88 um lowered X in power-down at fast_hot from 1.439 to
   1.409 V, but moved the reference-drop peak only to 1.479 V.
8. xmnvb from 4/0.45 to 1/1 um raised LOWB's trip, so the hold takes X
   earlier, and the reference-drop peak at fast_hot fell to 1.420 V.
9. At fast_hot the wake-up stopped with 'timestep too small' on Qd. itl4 =
   50, maxord 2, trapezoidal integration, rshunt, gmin 1e-11, reltol 1e-3
   and vntol 1e-5 did not help. abstol 1e-11 or chgtol 1e-16 did, and the
   bench carries both.

Absolute maximum input power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A tone at RFIN adds its swing to the VCE of Q1 (through Cmu, in power-down)
and of Q2 (through the output swing, active). A scratch transient of the
amplifier at slow_hot and 2.625 V (schematic, 5 GHz tone from 50 ohm, EN
low with the reference on, or active) read these peaks before the clamp and
the last two sizes changed. It is no bench and ran at that corner only.

.. list-table::
   :header-rows: 1

   * - tone (dBm)
     - power-down, Q1 peak (V)
     - active, Q2 peak (V)
   * - -20
     - 1.474
     - 1.464
   * - -15
     - 1.510
     - 1.556
   * - -10
     - 1.581
     - 1.741
   * - -5
     - 1.720
     - 2.346
   * - 0
     - 1.934
     - 2.686

Held to 1.5 V at every instant, the input may reach about -16 dBm in
power-down and -18 dBm active, and the datasheet gives those levels.

Drawn switch, senses and clamp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The new devices are drawn from the same PCells and lead style as the first
enable stage. Places are in the layout script's own coordinates (core x =
x + 214.2 um), as in the section "Drawn enable stage", whose table still
gives the devices that did not move.

.. list-table::
   :header-rows: 1

   * - device
     - placed at
     - wiring
   * - xmpref
     - x -22.8 to -14.2, y 10 to 20, with its ntap at (-25.0, 14.5)
     - REFPIN on a 4 um Metal4 column from the bottom edge (label at
       (-19.5, 0.5)), then a Metal4 plate with 180 Via3 onto Metal3 and 55
       Via2 to the ten drain fingers (24 Via1 each); the sources join a
       Metal3 plate (66 Via2, 162 Via3) and a 7 um Metal4 column to the IREF
       stack
   * - xmnsense, xmnsenen
     - (-9.0, 12.8) and (-3.5, 12.8)
     - RUNB, EN and the IREF gate on Metal2 to Metal4
   * - xmpsense, xmpsenen
     - (-9.0, 16.0) and (-4.0, 16.0), one NWell with its ntap at (-1.2, 16.0)
     - as above
   * - xmpvb, xmnvb
     - (-12.0, 4.6) and (10.5, 2.3), ntaps at (-14.6, 4.4) and (-1.45, 6.2)
     - xmpvb's 20 um gate needs the second ntap for the kit's latch-up rule
       LU.a
   * - xqhca, xqhcb
     - (16, 31) and (24, 31), right of Qh in its row
     - QHC on Metal2 to Qh's lengthened collector band, QHM on Metal2 and
       Metal1, xqhcb's emitter on a Metal2 to Metal5 stack onto VEE
   * - xmnxt and xmnbleed
     - (17.0, 134.0), where xmnbleed was
     - one two-finger nMOS with strips XT, X and BLEED, X shared on the
       crossing; LVS sees two 0.5/0.45 um devices
   * - xrxt
     - x -29 to 8.2, y 154 to 158, the former xrbleed's place
     - its former VEE end now goes to VCC
   * - xrbleedb, xrbleed
     - x -29 to 8.6, y 167.8 to 171, and x -14.2 to 7.8, y 172.2 to 173.4
     -
   * - xmnwake
     - (5.0, 165.0)
     -
   * - xmnrun, xmprun
     - (30.0, 167.5) and (30.0, 171.0), ntap at (33.0, 171.5)
     - beside xmncas, the only gate that RUN drives

RUNB, EN and LOWB run on Metal4 at x 36.1 to 38.1, under the VCC rail,
between the sense stages at the bottom and the switches at the top. ENB keeps
its Metal3 route and now feeds only xmnref and xmpref. Nothing was added over
the X buses or the RF block, and the core keeps its 252.6 by 180.4 um
outline. The kit's DRC deck finds no violation, and LVS matches 76 devices
and 13 ports.

The current-density rows of the new shapes, at fast_hot (0.80 mA of
reference current and under 0.1 mA in the clamp), against the limits of the
section "Current density":

.. list-table::
   :header-rows: 1

   * - shape
     - current (mA)
     - width or cuts
     - limit (mA)
     - use
   * - REFPIN column and IREF column, Metal4
     - 0.80
     - 4 um and 7 um
     - 8 and 14
     - 10 % and 6 %
   * - REFPIN plate to Metal3, Via3
     - 0.80
     - 180 cuts
     - 72
     - 1 %
   * - Metal3 plates to the fingers, Via2
     - 0.80
     - 55 and 66 cuts
     - 22 and 26
     - 4 % and 3 %
   * - one xmpref finger lead, Metal2
     - 0.16
     - 0.3 um
     - 0.6
     - 27 %
   * - one xmpref finger lead, Via1
     - 0.16
     - 24 cuts
     - 9.6
     - 2 %
   * - clamp leads, Metal1 and Metal2
     - 0.1
     - 0.5 um
     - 0.5 and 1.0
     - 20 % and 10 %

Figures on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of revision 17245d2 against that of revision d2b4d69,
both ``signoff run signoff/inirung.toml`` on the extracted core:

.. list-table::
   :header-rows: 1

   * - figure, corner
     - d2b4d69
     - 17245d2
   * - S21, lowest from 3.1 to 8 GHz, tt and slow_hot
     - 13.62 and 12.62 dB
     - 13.61 and 12.59 dB
   * - S11, highest from 3.1 to 8 GHz, slow_hot
     - -10.14 dB
     - -10.07 dB
   * - noise figure, highest, slow_hot
     - 2.47 dB
     - 2.48 dB
   * - power gain at 5 GHz (tone), slow_hot
     - 15.01 dB
     - 14.97 dB
   * - supply power, tt and ten mismatch samples
     - 18.87 and 19.84 mW
     - 18.93 and 20.25 mW
   * - Q1 current, tt
     - 6.71 mA
     - 6.69 mA
   * - helper loop phase margin, tt and fast_cold
     - 67.7 and 66.4 deg
     - 68.6 and 67.6 deg
   * - VCE, highest at 2.625 V
     - 1.42 V (Qh, fast_hot)
     - 1.37 V (Q2, slow_cold)
   * - two-tone IIP3, fast_cold
     - -1.87 dBm
     - -1.84 dBm
   * - K with 50 pH of ground, fast_hot
     - 1.07
     - 1.07
   * - power-down current, tt and fast_hot
     - 4.11 and 6.91 uA
     - 4.09 and 6.84 uA
   * - VCE in power-down at 2.625 V, fast_hot
     - 1.38 V
     - 1.41 V
   * - wake-up, tt and slow_cold
     - 38.1 and 51.9 ns
     - 47.3 and 62.1 ns

The mismatch samples may differ in draw as well as in circuit, because the
new devices renumber the extraction. The mode sequences read 1.408, 1.452,
1.476, 1.454 and 1.435 V at tt, slow_cold, slow_hot, fast_hot and fast_cold,
within 2 mV of the schematic, and the power-down current with the reference
on equals the one with it off within 1 nA.

Planted faults of the power-down stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each fault was applied to a copy of the tree with this section, its GDS
rebuilt, and ``signoff sim signoff/inirung.toml powerdown --corner CORNER
--samples 0`` run on the extracted core at every corner. The rows are 10 uA
(powerdown_current and powerdown_reference_on) and 1.5 V at 2.625 V
(powerdown_vce).

.. list-table::
   :header-rows: 1

   * - corner
     - reference_path, current with the reference on (uA)
     - divider_top, highest VCE at 2.625 V (V)
     - powerdown_switch, current (uA)
   * - tt
     - 1953
     - 1.984
     - 7.77
   * - slow_cold
     - 870
     - 1.890
     - 4.84
   * - slow_hot
     - 4642
     - 2.070
     - 6.84
   * - fast_hot
     - 2998
     - 2.063
     - 12.84
   * - fast_cold
     - 527
     - 1.885
     - 9.18

reference_path is caught at every corner by at least 517 uA, and divider_top
by at least 0.385 V. powerdown_switch is still caught at fast_hot alone, by
2.84 uA, through the side effect that the design review describes (the
keep-alive's lower leg shorted). The reference_path patch joins REFPIN to
IREF through a 20 ohm rppd strap, because LVS refuses two ports on one net.

Planted-fault builds side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clean-clone run with five planted faults failed three of their
builds with "module 'sg13g2_pycell_lib.ihp.via_stack_code' has no attribute
'via_stack'". The kit's PCell library preprocesses some of its modules into
files of fixed name in the temporary folder and removes them after loading,
so builds that load it at the same moment read each other's half-written or
removed copies. ``make gds`` now gives the layout script a temporary folder
of its own. Five builds started together then all passed.
