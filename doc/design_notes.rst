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
slow_cold between the windows. The two-tone bench later moved to a start from the
operating point, which needs no such wait, and the tone bench, whose gain
does not need the wait, went back to 400 ns (see "Two-tone bench started
from the operating point").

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
     - Metal1 to Metal5 buses beside each column and the Metal5 plate of the VCAS and VCC cells beside Q2, leaving through a 32.5 um stack on the lower face of the extension right of the edge
   * - VEEREF
     - TopMetal2 at the right edge, 2.1 um above the EMIT exit
   * - VEECAP
     - the bottom plates of the capacitor columns, over the array on a slotted TopMetal2 band to the lower face of the extension, beside the corner where Le lands
   * - IREF, HB, VBIAS, VRF
     - the reference block at the bottom, IREF and VRF on TopMetal2 over the VCC cells
   * - BASE
     - Cex top plate on TopMetal1, and TopMetal2 from the right BASE tree pad to the right edge
   * - EMIT
     - TopMetal2, 10 um wide, from the spine's centre to the right edge
   * - OUT
     - an 8 um stack over Q2's middle emitters, then TopMetal2 over RL and TopMetal1 under the VCC strap to the top edge
   * - PEAK
     - the lower head of RL, climbing to TopMetal1 left of OUT and running to the top edge

This table gives the ports as drawn now. The paragraphs of this section
describe the first drawing of the array (252.6 by 180.4 um); the
extension to the right for the decoupling beside Q2 made the cell 301.2 by
180.4 um (see "Core ground and wiring carried").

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

The estimates of this section are those of the first drawing of the array.
The present ones, of the Kelvin return and the EMIT route with their
temperature coefficient and the kit's highest resistance, and of the ground
split, are in "Core ground and wiring carried", and the top level carries
them.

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
   * - Q1 collector strip of the PCell past the band, which covers the third contact, Metal1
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
     - 1.65 um each
     - 6.6
     - 73 %
   * - X crossing, Metal3 beside Q2's outer emitters, peak
     - 4.84
     - 3.3 um
     - 6.6
     - 73 %
   * - X crossing, Metal3 over the middle emitters, peak
     - 1.60
     - 1.555 um
     - 3.11
     - 51 %
   * - X crossing, Metal4 at the bus, outside Q2 only, peak
     - 2.42
     - 1.555 um
     - 3.11
     - 78 %
   * - X crossing, Via3, peak a cut
     - 0.093
     - 60 cuts
     - 0.4 a cut
     - 23 %
   * - X onto the Q2 emitter, Via2, peak a cut
     - 0.108
     - 114 cuts
     - 0.4 a cut
     - 27 %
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
     - 8.09
     - 129 cuts
     - 181
     - 4 %
   * - EMIT exit, TopVia2
     - 8.09
     - 40 cuts
     - 400
     - 2 %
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
   * - OUT collector Metal2 into the stack, peak at 8.8 mA
     - 2.56
     - 2.29 um
     - 4.58
     - 56 %
   * - OUT stack, Via2 (Via3 and Via4 alike), peak a cut at 8.8 mA
     - 0.183
     - 51 cuts
     - 0.4 a cut
     - 46 %
   * - OUT stack, TopVia1, even split at 8.8 mA
     - 0.98 a cut
     - 9 cuts
     - 1.4 a cut
     - 70 %
   * - OUT, TopVia2 at the climb and the drop, at 8.8 mA
     - 4.40 a cut
     - 3 and 2 cuts
     - 10 a cut
     - 44 %
   * - OUT route, TopMetal2 and TopMetal1, at 8.8 mA
     - 8.8
     - 2 um and 1.64 um
     - 32 and 24.6
     - 28 % and 36 %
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
   * - RL upper head to VCC, TopVia1, at 8.8 mA
     - 0.88 a cut
     - 10 cuts
     - 1.4 a cut
     - 63 %
   * - PEAK, RL lower head, Via1
     - 8.06
     - 116 cuts
     - 46.4
     - 17 %
   * - PEAK, RL lower head and its extension, Metal2 and Metal3, peak at 8.8 mA
     - 2.61 and 2.74
     - 2.07 um
     - 4.14
     - 63 % and 66 %
   * - PEAK, Via1 to Via4, peak a cut at 8.8 mA
     - 0.112
     - 116, 180, 124, 124 cuts
     - 0.4 a cut
     - 28 %
   * - PEAK, TopVia1, at 8.8 mA
     - 0.58 a cut
     - 16 cuts
     - 1.4 a cut
     - 41 %
   * - PEAK route, TopMetal1 strip and column, at 8.8 mA
     - 8.8
     - 1.67 um and 2.9 um
     - 25 and 43.5
     - 35 % and 20 %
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
     - 3 cuts
     - 1.2
     - 7 %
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
     - 52 and 12 cuts
     - 72.8 and 120
     - 1 %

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

The Q1 collector band stops past the third collector contact, because the
strip beyond it carries two fifths of the device current, which its own
0.44 um holds, and the band over the rest of the device would only add
capacitance on X. The band first ended in the middle of that contact, which
left 0.37 mA (84 %) in the strip. The RL contact bar's 66 % is before the
resistor's own heating.

Rows marked "peak" give the highest current along the shape, from a
resistive ladder of the drawn layers and cuts at 88 mohm/sq and 9 ohm a cut,
and not an even split. An even split had put the X crossing at 78 % where
its Metal3 peaked at 94 % under Q2's first Via2. The ladders and the rows of
the routes drawn later are in "Core ground and wiring carried". OUT and PEAK
are held to 8.8 mA, above Q2's collector current at fast_hot. Every shape is
under 80 % of its limit at fast_hot.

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
- The DRC that signoff runs passed two breaks of the kit's rules. Each
  Qref's upper Kelvin band stood 0.22 um from its QC band over a 6.3 um run,
  with both bands wider than 0.39 um (M2.e asks 0.24 um). It now starts
  0.24 um clear, 0.96 um wide with its 14-cut stack, which moves the Kelvin
  return's estimate (section "Kelvin return and EMIT route") by well under
  0.01 ohm. The left half of the EN pull-down's 40 um of n+ Activ lay more
  than 20 um from any tie (LU.b). A 3 by 1 um ptap1 below its middle now
  joins VEE on the source's Metal1 line. Both rules were then checked on the
  GDS by a KLayout script kept outside the project, which found no place. It
  runs a 0.24 um separation check on Metal2 to Metal5 beside every part
  wider than 0.39 um over a run of more than 1.0 um, and measures every part
  of n+ Activ outside NWell against a 20 um circle (256 sides) around pSD
  Activ.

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
  with one. Qh's collector feed (xmpqh) and the hold on QHC (xmnqhc)
  follow it. Qh's base is then already driven when its collector is fed, so
  it saturates instead of seeing the supply. EN low lifts RUNB at once
  through xmpsenen, before IREF has fallen.
- The VCAS divider's main path follows EN: xmptop takes ENB, and xmncas the
  inverter output RUN, which is driven from ENB. While EN is high the
  divider holds VCAS at its active value whether the reference flows or
  not (section "Supply ramp with EN high"; until then it followed RUNB).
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
     - beside xmncas, the only gate that RUN drives; their input is ENB

EN and LOWB run on Metal4 at x 36.9 to 38.1, under the VCC rail, between
the sense stages at the bottom and the switches at the top. RUNB stays at the
bottom, where xmpqh and xmnqhc take it. ENB keeps its Metal3 route to xmnref
and xmpref, and its column at x 35.2 to 35.8 rises to xmptop's gate and the
RUN inverter (section "Supply ramp with EN high"). Nothing was added over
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

Core ground and wiring carried
------------------------------

The capacitance-only extraction sees each net as one node with no
resistance or inductance. A layout review of the redrawn core found three
things that it therefore missed: the decoupling cells' ground 30 to 40 pH
from Le's ground, a mirror that reads about 9.8 with its Kelvin return and
EMIT route, and 13.5 fF more on X. We now carry the ground split and both
wire resistances in the top level, recentre the mirror, trim X, draw the
port routes to the core's edge and retune the output damping. The sections
below give each part with its estimates and attempts, the figures of the
merged core, and what is left.

The parts were drawn apart on the same base (revision f3de1e2) and merged.
Each part's figures come from its own branch, as named. The figures of the
merged core are in "Merged core" below.

Ground of the decoupling cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VRF, VCAS and VCC cells and Ccomp stand in three columns left of the
array, and before this change their Metal5 bottom plates reached Le's ground
only through the left VEE bus, a TopMetal1 link over the top rows and the
right VEE bus. The capacitance-only extraction saw one VEE node, so no bench
saw the 30 to 40 pH of that path. We now give the columns their own net and
port, ``VEECAP``, with its own drawn route to the right edge, and we put a
2 pF VCAS cell and a 2 pF VCC cell beside Q2 and the load on the core's VEE.
Both inductances are estimated from the drawn shapes and carried in
``amplifier`` (cells/lna.sp), as xstrap is for the EMIT route.

Layout
^^^^^^

- The columns stand 1.4 um further left than before (X0 = 215.6), so the VCC
  column's plate clears the VEE shapes that end at local x = -35 by 1 um.
- The left VEE bus keeps Metal1 to Metal4 over its whole height, and Metal5
  only up to y = 106. Above that, Metal5 belongs to the VEECAP landing
  (x -36.2 to -27, y 108 to 128.3), which climbs to TopMetal2 with TopVia1
  and TopVia2 cuts.
- VEECAP crosses the array on a 20.3 um TopMetal2 band (y 108 to 128.3) in
  place of the former TopMetal1 VEE link. The band is slotted over both X
  buses (x 19.6 to 22.1 either side of the spine), where only 2 um bridges at
  its two edges remain. It crosses the VCC rail and leaves on the lower face
  of the extension at x 38.4 to 50, right beside the corner where Le lands.
- The core is extended right of x = 38.4 above y = 106.5, to x = 85.6. The
  VCAS cell (44 by 30.5 um, y 114 to 144.5) and the VCC cell (same size,
  y 146.3 to 176.8) sit on a Metal5 plate (x 35 to 85.6, y 106.6 to 170)
  that joins the right VEE bus along x = 35. The plate leaves as VEE through
  a Metal5 to TopMetal2 stack 32.5 um wide on the lower face (x 52.5 to 85),
  directly under the VCAS cell. The EMIT and VEEREF exits still end at
  x = 38.4.
- The VCC cell's top plate joins the VCC rail on TopMetal1. VCAS reaches its
  cell on TopMetal2 from a Metal2 to TopMetal2 stack right of the divider
  (x 24.6 to 27.2), which keeps 3 um from the right X bus.
- The EN pull-down, the bleed leg and Cdamp used to reach VEE through the VCC
  column's plate. A Metal5 strap (x -35 to -33.6, y 130.5 to 171.2) now joins
  them to the left bus through Metal4.
- The left and right VEE buses stay joined on Metal5 under the array
  (y 9.6 to 11.6).

The core's bounding box grows from 252.6 by 180.4 um to 301.2 by 180.4 um
(54336 um2).

Two choices reach furthest. The array moves against the columns through X0
alone, because every route to the columns is written from X0 and the column
positions, so no other shape changes. Both exits leave through the lower
face of the extension rather than the edge at x = 38.4, which belongs to the
EMIT and VEEREF exits. VEECAP takes the corner because its band arrives from
the left, and VEE leaves under the VCAS cell, whose return matters most.

With the TopMetal1 link gone, the left VEE bus joins the right one only
through the Metal5 under the array (y 9.6 to 11.6, about 3 ohm) and through
the substrate. It carries only the microamps of the EN pull-down and the
bleed leg, and Cdamp's current at RF. Extraction sees none of that path.
With the Q1 and Q2 substrates alone behind 5 pH, K rose (table below), so we
expect no loss from it.

X lost 3.3 fF to the grounds (35.96 fF to VEE before, 30.99 fF to VEE and
1.64 fF to VEECAP after) and gained 0.16 fF to VCAS. The 1.64 fF to VEECAP is
what the slotted band still couples.

Inductance estimates
^^^^^^^^^^^^^^^^^^^^

We use the partial self inductance of a bar,
L = 0.2 l (ln(2l/(w+t)) + 0.5 + 0.22 (w+t)/l) nH with l in mm, as for the
EMIT route, and the mutual inductance of two parallel filaments of length l
at distance d, M = 0.2 l (ln(l/d + sqrt(1 + l²/d²)) - sqrt(1 + d²/l²) + d/l)
nH. Plates are treated as bars of an effective width where the current
spreads from a narrower landing.

.. list-table::
   :header-rows: 1

   * - Segment
     - Shape
     - pH
   * - VEECAP band, landing centre to exit centre
     - TopMetal2, 75 um by 20.3 um, 3 um thick
     - 36.5
   * - VEECAP turn down to the lower face
     - TopMetal2, 10 um by 12 um
     - 2.2
   * - VEECAP landing stack
     - Metal5 to TopMetal2
     - 1.0
   * - VCC column plate, edge to centre
     - Metal5, 30 um, 40 um effective width
     - 7.1
   * - VCC column centre to VCAS column centre
     - Metal5, 90 um, 60 um effective width
     - 31.3
   * - Mutual, VCAS TopMetal2 route over that plate path
     - 79 um at 16 um, antiparallel
     - -23.4
   * - Mutual, VCAS Metal2 under the band
     - 27 um at 15 um, antiparallel
     - -4.1
   * - VCAS near cell, centre to the VEE exit
     - Metal5, 19 um by 44 um (6.3 pH at 14 um)
     - 3.3
   * - VCC near cell, centre to the VEE exit
     - Metal5, 52 um by 44 um
     - 16.0
   * - VEE exit stack, shared by every VEE current
     - Metal5 to TopMetal2, 8 um rise, 32.5 um wide
     - 1.1

This gives 47 pH from Le's ground to the VCC column and 51 pH to the VCAS
column with the mutual of the VCAS route taken off (78 pH without it). The
VRF column lies further out, but its own route (TopMetal1 and TopMetal2 at
y 15 to 18.5) runs far from the band, so we take no mutual for it.

The amplifier carries two elements:

.. list-table::
   :header-rows: 1

   * - Element
     - Between
     - Value
     - Reason
   * - xvee
     - the core's VEE port and the amplifier's VEE
     - 1.5 pH
     - the VEE exit stack, rounded up
   * - xveecap
     - VEECAP and the amplifier's VEE
     - 45 pH
     - the band and the column plates, between the VCC and VCAS columns

The element in series with the core's VEE puts every VEE current behind it:
the near cells, the substrate of Q1 and Q2, Cdamp and the parasitic
capacitance to VEE. Only the exit stack is shared by all of them, so xvee
carries that alone. The near cells' own plate paths (3 pH and 16 pH) are not
carried. We checked that choice with an edited netlist (below).

Results
^^^^^^^

Every figure below comes from ``signoff sim signoff/inirung.toml BENCH
--corner CORNER --samples 0 -j 1`` on the extracted core (the ladder from
its schematic), revision f4bd33c, unless the row names the base revision
f3de1e2 built and run the same way. K to 40 GHz is read from the
sparam.s2p that the post writes in the run folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - f4bd33c
     - f3de1e2
   * - ground k_min, 0.1 to 30 GHz
     - fast_hot
     - 1.026 (30.0 GHz)
     - 1.072
   * - ground K lowest, 0.1 to 40 GHz
     - fast_hot
     - 1.026 (30.0 GHz)
     - 1.072 (30.1 GHz)
   * - ground delta_max
     - fast_hot
     - 0.746
     - 0.746
   * - ground k_min_100g
     - fast_hot
     - 1.001 (100 GHz)
     - 1.001
   * - ground k_min, and K lowest to 40 GHz
     - tt
     - 1.401, 1.401
     - 1.455, 1.455
   * - ground delta_max, k_min_100g
     - tt
     - 0.734, 1.001
     - 0.734, 1.000
   * - ground k_min, and K lowest to 40 GHz
     - slow_cold
     - 1.780, 1.780
     - 1.841, 1.841
   * - ground delta_max, k_min_100g
     - slow_cold
     - 0.722, 1.000
     - 0.722, 1.000
   * - sparam s21_min_db, s11_max_db
     - tt
     - 13.709, -11.853
     - 13.614, -11.470
   * - sparam k_min_100g (ideal ground)
     - tt
     - 3.216
     - 3.559
   * - sparam s21_min_db, s11_max_db
     - slow_hot
     - 12.654, -10.346
     - 12.585, -10.072
   * - sparam k_min_100g (ideal ground)
     - slow_hot
     - 3.421
     - 3.459
   * - sparam off_s21_max_db, 3.1 to 10.6 GHz
     - tt
     - -34.8
     - -45.9
   * - supply zvcc_peak_ohm
     - tt
     - 25.07
     - 25.50
   * - bias icore_ma
     - tt
     - 6.690
     - 6.691
   * - modes mode_vce (vdd = 2.625 V)
     - slow_hot
     - 1.4705 V (Q2)
     - 1.476 V
   * - modes mode_vce (vdd = 2.625 V)
     - fast_hot
     - 1.4576 V (Q1)
     - 1.454 V
   * - wakeup time_ns
     - slow_cold
     - 62.5 ns
     - 62.1 ns
   * - noise nf_max_db
     - slow_hot
     - 2.474
     - 2.478
   * - model s21_error_db
     - tt
     - 0.181
     - 0.047
   * - mirror ratio, rkelvin 1e-6 and 1.5 ohm
     - tt, slow_cold, fast_hot
     - 10.04, 10.33; 9.98, 10.32; 10.11, 10.37
     -

``signoff run signoff/core.toml`` passes (DRC clean, LVS match, the
mirror_ratio row and the LVS fault) on f4bd33c.

K with 50 pH of ground falls from 1.072 to 1.026 at fast_hot. The aim of
1.2 is not reached by the ground alone. The merged core reaches it with the
output damping retuned (see "Output damping retuned"). Its minimum
stays at 30 GHz and does not fall further up to 40 GHz, so the
anti-resonance between the near and far cells does not show in K. The
k_min_100g of the ground bench sits at its 100 GHz end at every corner,
where both gains vanish, as on the base revision.

The 11 dB loss of power-down isolation is the VEECAP inductance shared by
the VRF cells and the VCC cells: 45 pH is 2.8 ohm at 10 GHz, common to the
input's decoupled VRF node and to the supply of the load. It was present in
the former layout as well and is only now seen. The same sharing lifts
s21_5g_db by 0.27 dB at tt. The isolation has no row.

The model bench takes every core net other than its named nodes as AC
ground, VEECAP among them, and carries neither xvee nor xveecap, so its
error at 5 GHz grows from 0.047 to 0.181 dB (limit 1 dB). We left the split
out of the model, whose ladder is written as one ABCD chain with VRF's
decoupling to ground, and record it among the model's limits.

Sensitivity
^^^^^^^^^^^

We ran the ground bench at fast_hot in scratch copies of the working tree
with changed elements, and with an edited copy of the extracted core that
moves chosen devices' VEE terminals to nodes of their own.

.. list-table::
   :header-rows: 1

   * - Case
     - K lowest, 0.1 to 30 GHz
   * - xvee 1.5 pH, xveecap 45 pH (carried)
     - 1.026
   * - xvee 1.5 pH, xveecap 78 pH (no mutual)
     - 1.029
   * - xvee 3 pH, xveecap 45 pH
     - 0.962
   * - xvee 5 pH, xveecap 45 pH (first exit, 15.5 um wide)
     - 0.888
   * - xvee 5 pH, xveecap 30 pH (first exit)
     - 0.885
   * - xvee 5 pH, xveecap 1 pH (no split)
     - 1.041
   * - xvee 0.5 pH, xveecap 45 pH
     - 1.073
   * - near cells alone behind 5 pH, rest of VEE ideal
     - 1.089
   * - Q1 and Q2 substrates alone behind 5 pH
     - 1.098
   * - Cdamp and the Rdamp body alone behind 5 pH
     - 1.112
   * - all parasitic capacitance to VEE alone behind 5 pH
     - 1.074
   * - all of VEE but the near cells behind 5 pH
     - 1.045
   * - all of VEE but the parasitic capacitance behind 5 pH
     - 0.977
   * - exit 1.5 pH shared, VCAS cell 4 pH and VCC cell 4 pH on their own
     - 1.023
   * - exit 1.5 pH shared, VCAS cell 4 pH and VCC cell 16 pH on their own
     - 1.036

The far inductance hardly matters once the near cells are in place: 30, 45
and 78 pH give the same K. What matters is the inductance that the whole
core's VEE shares between itself and Le's ground. No single group causes the
loss, only their sum behind one common inductance, and each pH there costs
about 0.045 of K at fast_hot. The top level must therefore land Le's ground
end on the VEE exit itself. The two-level cases, which give each near cell
its own plate path and share only the exit, land within 0.01 of the carried
model.

Failures met
^^^^^^^^^^^^

- First DRC: TM1.b between the VEECAP landing and the VCC column's top
  plate. The 58 um cmim's TopMetal1 reaches 0.02 um from the MIM edge, not
  0.32 um as for smaller cells. The landing now starts at x = -34.9.
- First DRC: TM2.b between the band and the VCAS TopMetal2 routes. TopMetal2
  spacing is 2.0 um, not 1.64 um as for TopMetal1. The band now ends at
  y = 128.3 and the new VCAS route starts at y = 130.4.
- With the whole VEE behind 5 pH (the VCAS cell's own plate path taken as
  the series element, and a VEE exit 15.5 um wide), K fell to 0.888 at
  fast_hot. The bisection above showed the shared part is what counts, so
  the exit was widened to 32.5 um under the VCAS cell and only its stack is
  carried.
- An inductor element of 0.01 pH stopped ngspice with an out-of-range error
  in the ground bench. Test values of 0.5 pH and above run.

Kelvin return and EMIT route
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Core wiring carried in the top level
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The extraction is capacitance only, so the two wire resistances that set the
mirror ratio are carried by hand. The amplifier (``cells/lna.sp``) takes
VEEREF to VEE at Le's ground end through ``rkelvin``, and puts ``rroute``
between the core's EMIT port and xstrap. Both sit in the cell ``wiring`` of
``cells/lna.sp``, which the mirror bench instantiates too. Both are steered by
one parameter, ``wires``:

.. list-table::
   :header-rows: 1

   * - wires
     - meaning
     - Kelvin return (ohm, 27 C)
     - EMIT route (ohm, 27 C)
   * - 0
     - ideal ties (mirror bench only)
     - 0
     - 0.063, xstrap's own
   * - 1
     - typical estimate, the default of ``lna`` and ``amplifier``
     - 0.89
     - 0.159
   * - 2
     - kit's highest metal and via resistance
     - 1.68
     - 0.256

xstrap models the strap with R = pi 1e9 L, which is 0.063 ohm for its
0.02 nH, so ``rroute`` is the route's estimate less 0.063 ohm. Its temperature
coefficient is scaled so that the sum of the two follows the route's own
coefficient. The bias bench passes ``wires`` through ``lna`` to the
amplifier, and the row ``q1_current_metal_high`` runs it at 2.

Temperature coefficients and the high case come from the SG13G2 Process
Specification Rev. 1.2, sections 2.13 and 2.14:

.. list-table::
   :header-rows: 1

   * - layer
     - typical
     - highest
     - TC1 (ppm/K)
   * - Metal1
     - 110 mohm/sq
     - 135 mohm/sq
     - 3400
   * - Metal2 to Metal5
     - 88 mohm/sq
     - 103 mohm/sq
     - 3500
   * - TopMetal1
     - 18 mohm/sq
     - 21 mohm/sq
     - 3700
   * - TopMetal2
     - 11 mohm/sq
     - 14.5 mohm/sq
     - 3800
   * - Via1 to Via4
     - 9 ohm a cut
     - 20 ohm a cut
     - none given
   * - TopVia1
     - 2.2 ohm a cut
     - 4 ohm a cut
     - none given
   * - TopVia2
     - 1.1 ohm a cut
     - 2.2 ohm a cut
     - none given

The specification gives no coefficient for the vias, so we apply the metal's
to the whole path: 3.5e-3 per K on the Kelvin return (Metal5 and the
Metal2 to Metal5 stacks) and 3.6e-3 per K on the EMIT route (the mean of
Metal3 to TopMetal2). The Kelvin return is 0.68 ohm at -40 C and 1.07 ohm
at 85 C. Note that the vias make up most of the highest case: Via1 to Via4 go
up by 2.2 times, while the metals go up by 1.17 to 1.32 times.

Estimates
^^^^^^^^^

Both estimates are resistor networks of the drawn shapes, solved for node
voltages (a short numpy script, 0.5 um steps along the plates and 0.25 um
along the spine), with the sheet and cut resistances above.

The Kelvin element carries the mean emitter drop of the five Qref over the
mirror current, so it stands for the whole mirror current through one
resistor. Each Qref's own wiring (its strips' outer bars, the Metal2 bands and
their stacks onto the plate) is part of that return and had been carried
nowhere, so a fifth of it is included.

- Qref own wiring, 2.65 ohm a Qref (5.68 ohm at the highest): 1.5 ohm for the
  six Via1 cuts on the outer bars (three a bar, formerly two) and 1.15 ohm for
  the Metal2 bands and their 14-cut stacks, which is the former 3.4 ohm less
  its four Via1 cuts.
- Plates, join and exit, 0.36 ohm as a mean (1.06 ohm from the farthest
  Qref, the upper right one). The plates are 11.8 um of Metal5, the join
  Metal3 and Metal4 under the spine's foot with 288 cuts a level at each end.
- VEEREF exit, 0.19 ohm: 52 TopVia1 cuts (0.042 ohm), 12 TopVia2 cuts
  (0.092 ohm) and about 5.1 squares of TopMetal2 (0.056 ohm). The former
  exit was 0.34 ohm with 24 and 6 cuts.
- In all, 0.89 ohm typical and 1.68 ohm at the highest. The former drawing
  gives 1.20 ohm by the same method, the figure that the layout review took
  from the farthest Qref alone.

The EMIT route is the mean drop from the ten Q1 emitter stubs to Le's landing
at the edge, with 0.1 of the current at each stub.

- Emitter stubs and their Via2 cuts, ten in parallel: 0.057 ohm (0.097 ohm).
- Spine and exit stack: 0.060 ohm (0.103 ohm). The spine is Metal3 to Metal5,
  4 um wide. Over the 20 um of spine around the exit, TopVia1 cuts lift it to
  an 8 um TopMetal1 and TopMetal2 strip, so the current leaves the spine
  before the exit: 129 TopVia1 and 40 TopVia2 cuts, formerly 81 and 16 in an
  8 um square.
- TopMetal2 exit bar, 38.4 by 10 um: 0.042 ohm (0.056 ohm).
- In all, 0.159 ohm typical and 0.256 ohm at the highest. The former drawing
  gives 0.22 ohm by the same method.

The layout review gives 0.30 ohm for the former route, which we could not
rebuild from the drawn shapes. If the route really is 0.08 ohm above our
estimate, the ratio falls by about 0.15 (1.9 per ohm, from the bench) and Q1
by about 0.1 mA, which the margins below still hold.

The route's inductance stays 0.02 nH in xstrap. The strip over the spine
carries part of the spine's current in parallel with it and takes a fraction
of a picohenry off, which we neglect.

Mirror recentred
^^^^^^^^^^^^^^^^

With both elements carried, the two rows pull the mirror opposite ways: the
ratio row (9.5 to 10.5) wants 10, and q1_current (6.5 to 7.5 mA at tt) reads
6.67 mA per unit of ratio on the bias bench, so its floor sits at a ratio of
9.75. We centred the typical case between the highest ratio (fast_hot, ideal
ties) and the lowest Q1 current (tt, highest metal), by lengthening the Qref
strips from 0.5 um to 0.59 um (38 to 42.5 ohm a strip, 21.2 ohm a Qref).
Strip b moved out by the same 0.09 um, and the outer bar's position is now
computed from the strip length.

``signoff run signoff/core.toml`` at revision b197f00 (DRC, LVS and the mirror
bench on the extracted core, every row met):

.. list-table::
   :header-rows: 1

   * - corner
     - ideal ties
     - typical wiring
     - highest wiring
   * - tt
     - 10.121
     - 10.105
     - 10.070
   * - slow_cold
     - 10.090
     - 10.112
     - 10.082
   * - fast_hot
     - 10.179
     - 10.137
     - 10.096

``signoff sim signoff/inirung.toml bias --corner tt,slow_cold,fast_hot
--samples 0`` on the extracted core at revision b197f00 (q1_current and
power are rows at tt only, the other corners are given for the record):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - Q1 current, typical wiring (mA)
     - 6.737
     - 5.212
     - 8.087
   * - Q1 current, highest wiring (mA)
     - 6.713
     - 5.199
     - 8.050
   * - supply power (mW)
     - 19.04
     - 13.99
     - 24.05

The margins are 0.32 on the ratio row (fast_hot, ideal ties) and 0.21 mA on
q1_current (tt, highest wiring), about 0.3 in ratio units each. Both rows are
met at every case.

Effect on the other rows
^^^^^^^^^^^^^^^^^^^^^^^^

From ``signoff sim signoff/inirung.toml BENCH --corner CORNER --samples 0``
on the extracted core, at revision b197f00 against revision f3de1e2:

.. list-table::
   :header-rows: 1

   * - figure
     - f3de1e2
     - b197f00
   * - K min with 50 pH ground, tt / slow_cold / fast_hot
     - 1.455 / 1.841 / 1.072
     - 1.432 / 1.810 / 1.058
   * - helper loop phase margin, slow_cold (deg)
     - 67.78
     - 67.96
   * - S21 min 3.1 to 8 GHz, tt / slow_hot / fast_cold (dB)
     - 13.61 / 12.59 / 14.60
     - 13.62 / 12.58 / 14.63
   * - S11 max, tt / slow_hot / fast_cold (dB)
     - -11.47 / -10.07 / -12.15
     - -11.44 / -10.06 / -12.04
   * - K min to 100 GHz, tt / slow_hot / fast_cold
     - 3.56 / 3.46 / 3.68
     - 3.53 / 3.46 / 3.60
   * - model S21 error at tt (dB)
     - 0.047
     - 0.071
   * - two-tone IIP3 at tt, transistors / model (dBm)
     - 2.72 / 3.18
     - 2.15 / 3.16
   * - model IIP3 agreement at tt (dB)
     - 0.45
     - 1.01

K with ground inductance at fast_hot lost 0.014. Scratch builds split it:
carrying the wiring in the amplifier raises it by 0.011 (more emitter
degeneration), the recentred mirror lowers it by 0.011 (1 % more Q1 current,
strips at 0.5 um against 0.59 um with all else equal: 1.079 against 1.068),
the new EMIT exit lowers it by 0.009, and the rest of the changes by about
0.004. The model's S21 error grew because the lumped model then read xstrap
and xle but not ``rroute``.

The S11 stretch row (at most -10 dB) read -10.06 dB at slow_hot on this
branch.

The transistor two-tone IIP3 at tt fell by 0.57 dB, and the model's
agreement row went from 0.45 to 1.01 dB (limit 1.5 dB). Scratch builds put it
on the wiring carried in the amplifier, not on the drawing: the former layout
with the new ``cells/lna.sp`` reads 2.19 dBm (agreement 0.99 dB), and the new
layout with the former ``cells/lna.sp`` 2.67 dBm (0.48 dB). With ``rroute``
alone (``rkelvin`` at 1 uohm) it reads 2.37 dBm, so about 0.35 dB comes
from the 0.096 ohm in the emitter and 0.18 dB from the Kelvin return, which
moves Q1's current. The model bench now adds ``rroute`` at the corner's
temperature to the strap's loss, and its IIP3 falls with the transistors'
(see "Merged core"), so the drop is the circuit's own: the third-order
cancellation at 3.4 GHz moves with the emitter impedance.

Attempts and failures
^^^^^^^^^^^^^^^^^^^^^

- TopMetal1 under the whole exit bar, x = -4 to 18.6 um with 55 TopVia2
  cuts, gave 0.171 ohm for the route but ran over the right Kelvin plate:
  EMIT to VEEREF rose from 12.4 to 19.1 fF, and K with 50 pH at fast_hot fell
  to 1.040 (1.030 with VEEREF still tied ideally). We moved the TopMetal1
  onto the spine instead, where it sees only EMIT and substrate.
- Along the spine, a strip from 20 um below the exit to 10 um above it gave
  0.142 ohm and K 1.054 (EMIT to VEE up by 2.3 fF, to VEEREF by 1.9 fF). From
  10 um below to 10 um above it gives 0.159 ohm and K 1.062 in the same
  scratch build, upward only 0.180 ohm and 1.066, downward only 1.060, and
  the former square 0.219 ohm and 1.071. We kept 10 um each way, which stays
  3.9 um below the VEE link.
- A TopMetal1 stretch of the bar past the X bus (x = 23.1 to 34 um) would
  have taken only 0.0002 ohm off, and was not drawn.
- Narrowing the strips to raise their resistance would shorten the outer bars
  below the Kelvin bands and lose the Via1 cuts, so the strips were
  lengthened instead.

Planted fault
^^^^^^^^^^^^^

``tests/faults/mirror_series.patch`` now joins the 0.59 um strips in series
(85 ohm a Qref against 21 ohm). It applies to the tree of revision b197f00
(``git apply --check``), ``make gds`` builds with it, DRC and LVS pass, and
``signoff sim signoff/inirung.toml bias --corner tt --samples 0`` on the
patched copy reads Q1 at 8.47 mA (8.41 mA at the highest wiring), so
q1_current and q1_current_metal_high both fail. On the former strips it read
8.28 mA.

Current density
^^^^^^^^^^^^^^^

The changed rows of the table, at the fast_hot currents (8.09 mA in EMIT,
0.80 mA of mirror current, 0.08 mA a strip):

.. list-table::
   :header-rows: 1

   * - shape
     - current (mA)
     - width or cuts
     - limit (mA)
     - use
   * - EMIT exit, TopVia1
     - 8.09
     - 129 cuts
     - 181
     - 4 %
   * - EMIT exit, TopVia2
     - 8.09
     - 40 cuts
     - 400
     - 2 %
   * - Qref strip outer bar, Via1
     - 0.08
     - 3 cuts
     - 1.2
     - 7 %
   * - VEEREF exit, TopVia1 and TopVia2
     - 0.80
     - 52 and 12 cuts
     - 72.8 and 120
     - 1 %

X crossing, current-density peaks and port routes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We trimmed the X crossing at Q2, covered the third Q1 collector contact
with the collector band, and drew OUT, PEAK and BASE out to the core's
edges with their labels there. Unless stated otherwise, every figure below
comes from ``signoff sim signoff/inirung.toml BENCH --corner CORNER
--samples 0 -j 1`` on the extracted core. "Today" is revision f3de1e2 and
"now" is revision 19b9eb0. Capacitances are the sums of the capacitors
that ``signoff extract signoff/core.toml core`` gives for a net.
``signoff run signoff/core.toml`` at 19b9eb0 passes DRC, LVS, the mirror
row (10.37 at fast_hot with 1.5 ohm) and the layout fault.

Ports at the edge
^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - port
     - drawn as
   * - OUT
     - an 8 um stack over Q2's middle emitters, then TopMetal2 (2 um) up
       over RL, then TopMetal1 (1.64 um) under the VCC strap to the top
       edge at local x = 0.5 to 2.5 um
   * - PEAK
     - the RL lower head, which climbs to TopMetal1 left of OUT's crossing,
       then TopMetal1 (2.9 um) beside the damping cap to the top edge at
       local x = -14.9 to -12.0 um
   * - BASE
     - TopMetal2 (2 um) from the right BASE tree pad over the VCC rail to
       the right edge at y = 53.85 to 55.85 um (local, y = YA - 8 to YA - 6)

The labels are TopMetal1 text for OUT and PEAK at y = 180.0 um and
TopMetal2 text for BASE at the right edge. The port table in "Drawn core"
gives these rows.

What K with ground inductance is sensitive to
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first drawing of the routes took K with 50 pH of ground at fast_hot
from 1.080 to 0.928, with its minimum still at 30 GHz. We measured the
sensitivity by adding single capacitors to the extracted netlist of a copy
without the OUT route (run folder copied, ``ngspice -b run.sp``, K from 0.1
to 30 GHz):

.. list-table::
   :header-rows: 1

   * - capacitor added
     - K
     - K change per fF
   * - none
     - 1.0805
     -
   * - OUT to VEE, 3.45 fF
     - 0.986
     - -0.027
   * - OUT to VCC, 0.9 fF
     - 1.055
     - -0.028
   * - OUT to PEAK, 0.3 fF
     - 1.070
     - -0.035
   * - BASE to VEE, 3 fF
     - 1.065
     - -0.005
   * - X to VEE, 3 fF
     - 1.079
     - -0.0006
   * - PEAK to VEE, 10 fF
     - 1.081
     - none
   * - PEAK to VCC, 3 fF
     - 1.081
     - none

OUT's capacitance to the amplifier's own ground (VEE, or VCC through the
decoupling) is the most expensive capacitance in the core. A 43 um route
from Q2 to the top edge costs about 3 fF to VEE however it is drawn. We
therefore held the route and every other OUT shape to what its current
needs, and took PEAK, whose capacitance does not matter, out of OUT's way.

The X crossing
^^^^^^^^^^^^^^

The crossing used to run Metal3 and Metal4 (1.555 um each) from bus to bus
over Q2's emitter row. Metal3 now runs 3.3 um wide, widened away from OUT,
from each bus to the middle emitters (local x = -3 and +4 um), and 1.555 um
over the middle. Metal4 runs under the widening from each bus to 15 um from
the middle only, outside Q2, with its 60 Via3 cuts.

We took the split of current between the layers from a one-dimensional
resistive ladder. Q2's emitter bar (Metal2), Metal3 and Metal4 are
discretised at 0.01 um with 88 mohm/sq, every Via2 and Via3 cut column is
placed where it is drawn at 9 ohm a cut, the left bus feeds 4.84 mA (six
Q1) and the right one 3.22 mA (four Q1), split evenly between its Metal3
and Metal4, and the ten emitter fingers of Q2 sink 0.806 mA each through
their Via1 columns. On today's drawing the ladder gives 2.91 mA in Metal3
at the first Via2 (94 %), as the review found. The peak comes from Metal4
handing its current down to Metal3 just before Metal3 starts to hand it on
to Metal2. Cutting Metal4 back over the middle alone made this worse (3.04
to 4.84 mA), because Metal3 then had to take Metal4's share as well, and a
widening that starts downstream of Metal4's end overloads the narrow
Metal3 upstream (3.5 mA, 112 %). Metal3 therefore carries the whole
column's current on its own width.

Attempts, each ``signoff sim ... ground --corner fast_hot`` on the
extracted core of a scratch build of the core with today's other shapes:

.. list-table::
   :header-rows: 1

   * - crossing
     - X to OUT (fF)
     - X total (fF)
     - K, 50 pH
     - peak use
   * - today
     - 5.81
     - 67.16
     - 1.072
     - 94 %
   * - no Metal4 beyond the bus ends (not buildable, Metal3 156 %)
     - 4.86
     - 64.38
     - 1.083
     -
   * - Metal4 kept only outside 10.25 um from the middle (not buildable)
     - 4.96
     - 65.70
     - not run
     -
   * - Metal3 3.3 um, Metal4 moved down under the widening, to 10.25 um
     - 5.09
     - 67.66
     - 1.079
     - 73 %
   * - as above, Metal4 on to 5 um from the middle
     - 5.26
     - 68.14
     - 1.079
     - 59 %
   * - Metal4 low to 10.25 um, Metal4 at its old height
     - 5.14
     - 67.53
     -
     - 73 %

The crossing never coupled to EMIT: X to EMIT stayed at 8.26 fF in every
variant, and 7.80 fF of it stays with the collector bands cut back to the
device edge, so it is inside the Q1 cells. The Metal3 widening adds about
1 fF to VCAS and 0.5 fF to VEE, which cost nothing measurable. With the
routes in place the Metal4 end at 15 um gave K 1.0117 against 1.0093 for
5 um, so we kept 15 um.

K to 40 GHz
^^^^^^^^^^^

The sparam post-processing now prints ``k_min_40g``, the lowest K from 0.1
to 40 GHz, beside ``k_min`` (0.1 to 30 GHz) and ``k_min_100g``. No row uses
it. On today's core at fast_hot with 50 pH of ground it reads 1.0724 at
30.1 GHz, the same as the 30 GHz figure: K turns at 30 GHz and rises to
2.84 at 40 GHz, falls again to 1.08 at 60 GHz and reaches 1.0006 at
100 GHz. Now it reads 1.0275 at 29.95 GHz.

Port routes and OUT's own wiring
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

OUT's collector strip keeps its 45 Via1 cuts and its Metal2 (y = Y_Q2 +
1.21 to + 3.5 um) over the full 18.5 um, but the Metal2 to Metal5 stack,
the TopVia1 cuts and the TopMetal1 over Q2 now cover only the middle 8 um.
The TopMetal1 is 2.44 um tall, just enough for one row of TopVia1. OUT
climbs to TopMetal2 there (3 TopVia2 cuts), runs up over RL on 2 um of
TopMetal2 to y = 164 um, drops to TopMetal1 (2 cuts) and crosses under the
VCC strap on 1.64 um of TopMetal1 to the edge. The RL head's TopMetal1 to
VCC now starts 1.64 um right of OUT's TopMetal2, on a Metal1 to Metal5
stack drawn on to x = 9.4 um (10 TopVia1 cuts), and PEAK's Metal3 to
TopMetal1 ends 1 um left of it. PEAK leaves the RL lower head on Metal2 to
Metal5 and a TopMetal1 strip in the gap, with 16 TopVia1 cuts, and runs up
the left column. BASE leaves the right BASE tree pad, where the Cex plate's
TopMetal1 and the pad meet (8 TopVia2 cuts), on 2 um of TopMetal2.

Attempts for the routes, same ground run at fast_hot:

.. list-table::
   :header-rows: 1

   * - drawing
     - OUT total (fF)
     - OUT to PEAK (fF)
     - BASE total (fF)
     - K, 50 pH
   * - today, no routes
     - 15.15
     - 0.33
     - 62.32
     - 1.072
   * - first routes, full OUT stack, PEAK along the whole gap
     - 19.66
     - 1.42
     - 66.02
     - 0.928
   * - same without the OUT route
     - 13.98
     - 1.15
     - 66.02
     - 1.081
   * - OUT on TopMetal1 all the way up (no TopMetal2)
     - 16.81
     - 1.53
     - 65.66
     - 0.996
   * - OUT column moved to x = 7.5 to 9.5 um
     - 18.58
     - 0.86
     - 65.66
     - 0.957
   * - OUT stack and TopMetal1 cut to the middle 8 um
     - 16.49
     - 0.82
     - 65.66
     - 1.009
   * - same without the OUT route
     - 11.42
     - 0.56
     - 65.66
     - 1.155
   * - with the route, Metal4 of the crossing ending 15 um from the middle
     - 16.38
     - 0.82
     - 65.66
     - 1.012
   * - PEAK's upper head stopped left of OUT's crossing
     - 16.27
     - 0.55
     - 65.66
     - 1.016
   * - BASE from the right tree pad, RL head's TopMetal1 clear of OUT
     - 16.11
     - 0.55
     - 64.97
     - 1.024
   * - OUT stack back at the strip's height (now)
     - 16.01
     - 0.49
     - 64.97
     - 1.0275

The route itself costs about 0.15 of K (1.155 without it and 1.009 with it
in the same drawing). The trimmed crossing and the smaller OUT stack take K
without the route from 1.072 to 1.155, and moving PEAK, BASE and the RL
head's TopMetal1 and lowering OUT's stack win 0.02 more with it.

Figures on the extracted core, today (f3de1e2) and now (19b9eb0):

.. list-table::
   :header-rows: 1

   * - figure, corner
     - today
     - now
   * - S21 lowest, 3.1 to 8 GHz, tt (dB)
     - 13.61
     - 13.60
   * - S11 highest, tt (dB)
     - -11.47
     - -11.38
   * - S22 highest, tt (dB)
     - -2.89
     - -2.89
   * - S21 lowest, slow_hot (dB)
     - 12.59
     - 12.57
   * - S11 highest, slow_hot (dB)
     - -10.07
     - -10.01
   * - S22 highest, slow_hot (dB)
     - -3.13
     - -3.14
   * - K from 0.1 to 30 GHz, 50 pH of ground, fast_hot
     - 1.072
     - 1.0275
   * - K from 0.1 to 40 GHz, same
     - 1.072
     - 1.0275
   * - K from 0.1 to 100 GHz, ideal ground, tt
     - 3.56
     - 4.08
   * - noise figure, highest, slow_hot (dB)
     - 2.48 (CI run of 17245d2)
     - 2.49

K with 50 pH of ground at the other corners (``ground --corner CORNER``),
lowest from 0.1 to 30 GHz and from 0.1 to 40 GHz, where the 40 GHz minimum
lies at 29.9 to 30.3 GHz:

.. list-table::
   :header-rows: 1

   * - corner
     - today, 30 / 40 GHz
     - now, 30 / 40 GHz
   * - tt
     - 1.455 / 1.455
     - 1.412 / 1.411
   * - slow_cold
     - 1.841 / 1.841
     - 1.803 / 1.803
   * - slow_hot
     - 1.762 / 1.762
     - 1.730 / 1.730
   * - fast_cold
     - 1.105 / 1.104
     - 1.056 / 1.056
   * - fast_hot
     - 1.072 / 1.072
     - 1.0275 / 1.0275

The sparam runs are ``sparam --corner tt`` and ``--corner slow_hot``, the
noise run ``noise --corner slow_hot``. S11 rises by 0.06 to 0.09 dB, from
BASE's route (0.08 dB of it at slow_hot in a run without the route). The
ground row (at least 1) still holds, but with 0.03 of margin instead of
0.07.

Extracted capacitance, today (f3de1e2) and now (19b9eb0):

.. list-table::
   :header-rows: 1

   * - net
     - today (fF)
     - now (fF)
     - main changes
   * - OUT
     - 15.15
     - 16.01
     - VEE 7.72 to 8.94, VCC 0.59 to 1.19, X 5.81 to 4.40, PEAK 0.33 to 0.49
   * - BASE
     - 62.32
     - 64.97
     - VEE 37.51 to 39.61, VEEREF 4.46 to 4.64
   * - X
     - 67.16
     - 66.81
     - OUT 5.81 to 4.40, VCAS 3.42 to 4.37, EMIT 8.26 to 8.34
   * - PEAK
     - 5.71
     - 15.72
     - the route, harmless (see the sensitivity table)

BASE's route adds about 0.3 ohm in series (15 squares of TopMetal2 at
11 mohm/sq and 8 TopVia2 cuts at 1.1 ohm), on top of the 1.1 ohm tree.

Current density
^^^^^^^^^^^^^^^

These rows replace the even-split rows of the "Current density" table. The
X crossing carries the Q1 currents of the table (icore 8.06 mA at
fast_hot). OUT and PEAK carry Q2's collector current, which is a little
below icore. We size them also for 8.8 mA, the figure the review gave for
PEAK at fast_hot.

.. list-table::
   :header-rows: 1

   * - shape
     - peak current (mA)
     - width or cuts
     - limit (mA)
     - use
   * - Q1 collector strip of the PCell past the band, Metal1
     - 0.32
     - 0.44 um
     - 0.44
     - 73 %
   * - X crossing, Metal3, 3.3 um beside Q2's outer emitters
     - 4.84
     - 3.3 um
     - 6.6
     - 73 %
   * - X crossing, Metal3 over the middle emitters
     - 1.60
     - 1.555 um
     - 3.11
     - 51 %
   * - X crossing, Metal4 at the bus (outside Q2 only)
     - 2.42
     - 1.555 um
     - 3.11
     - 78 %
   * - Q2 emitter bar of the PCell, Metal2
     - 0.82
     - 1.555 um
     - 3.11
     - 26 %
   * - X crossing, Via3
     - 0.093 a cut
     - 60 cuts
     - 0.4 a cut
     - 23 %
   * - X onto the Q2 emitter, Via2
     - 0.108 a cut
     - 114 cuts
     - 0.4 a cut
     - 27 %
   * - OUT collector Metal2 into the stack, 8.06 / 8.8 mA
     - 2.35 / 2.56
     - 2.29 um
     - 4.58
     - 51 % / 56 %
   * - OUT stack, Via2 (Via3 and Via4 alike)
     - 0.168 / 0.183 a cut
     - 51 cuts
     - 0.4 a cut
     - 42 % / 46 %
   * - OUT stack, TopVia1 (even split)
     - 0.90 / 0.98 a cut
     - 9 cuts
     - 1.4 a cut
     - 64 % / 70 %
   * - OUT, TopVia2 at the climb and the drop
     - 4.03 / 4.40 a cut
     - 3 and 2 cuts
     - 10 a cut
     - 40 % / 44 %
   * - OUT, TopMetal2 and TopMetal1
     - 8.8
     - 2 um and 1.64 um
     - 32 and 24.6
     - 28 % and 36 %
   * - PEAK, RL lower head and its extension, Metal2 and Metal3, 8.8 mA
     - 2.61 and 2.74
     - 2.07 um
     - 4.14
     - 63 % and 66 %
   * - PEAK, Metal1 of the head, 8.8 mA
     - 0.62
     - 2.07 um
     - 2.07
     - 30 %
   * - PEAK, Via1 to Via4, 8.8 mA
     - 0.112 a cut at most
     - 116, 180, 124, 124 cuts
     - 0.4 a cut
     - 28 %
   * - PEAK, TopVia1, 8.8 mA
     - 0.58 a cut
     - 16 cuts
     - 1.4 a cut
     - 41 %
   * - PEAK, TopMetal1 strip and column, 8.8 mA
     - 8.8
     - 1.67 um and 2.9 um
     - 25 and 43.5
     - 35 % and 20 %
   * - RL upper head to VCC, TopVia1, 8.8 mA
     - 0.88 a cut
     - 10 cuts
     - 1.4 a cut
     - 63 %

Method. The crossing is the ladder described above. OUT's Metal2 and Via2
come from the same ladder with Metal2 (2.29 um) fed evenly along the 45
Via1 cuts and Metal3 (1.6 um) sinking evenly over the 8 um stack. PEAK's
head is a five-layer ladder, 0.02 um steps, with the RL current injected
evenly into Metal1 along the head (Metal1 110 mohm/sq), the drawn Via1 to
Via4 counts spread over the areas they cover, and the 16 TopVia1 cuts
(2.2 ohm) sinking into TopMetal1. Without the Metal2 beside the head,
Metal3 took 3.27 mA (79 %) where the head ends. Extending Metal1 as well
put 2.08 mA (101 %) into Metal1, so only Metal2 was added. The Q1 strip
row counts two fingers of 0.161 mA past a band that now covers the whole
third collector contact (it ended in its middle, 0.37 mA, 84 %). The
RL head's TopVia1 row assumes an even split.

The X bus of the left column (Metal3 and Metal4, 1.5 um each, 4.84 mA,
81 %) was left unchanged on this branch and widened after the merge (see
below).

Failures met
^^^^^^^^^^^^

- The planted fault ``layout_base_leaf`` stopped applying ("1 out of 1
  hunk FAILED") after the collector band's comment and line in
  ``q1_slot`` were rewritten, because they are its context. The band's
  line and comment stay as they were, and the extension to the end of the
  third contact is a rect of its own.
- The Metal4 of the crossing was drawn from ``side * BUS["X"][0]``, which
  for the left side gave the right bus's x, so Metal4 covered the whole
  row again (X to OUT 5.32 instead of 5.03 fF). The extracted totals gave
  it away. It now runs from ``-side * BUS["X"][0]``.
- TV2.c at BASE's first landing: the Cex top plate's TopMetal1 ends at
  x = 8.19 um, although the merged outline with the tree pads reaches
  12.4 um. The cuts now sit inside the plate and pad.
- TV2.d at OUT's climb: the TopVia2 array ran 0.5 um past the end of its
  TopMetal2 bar. The array now ends with the bar.
- LVS split BLEED and XT from their nets and put them on VCC when the RL
  head's stack was drawn to x = 12 um, over the BLEED line's Metal3. The
  stack ends at 9.4 um.
- ``signoff extract`` refuses a layout whose port label sits on no shape
  of its layer, so the experiments without a route kept the label on the
  old shape.

What this left
^^^^^^^^^^^^^^

- K with 50 pH of ground at fast_hot read 1.0275 on this branch against
  1.072 before it, because routing OUT to the top edge costs about 0.15,
  more than the trims win back. The output damping was retuned after the
  merge (see "Output damping retuned").
- The X bus of each column (Metal3 and Metal4, 1.5 um each, 4.84 mA) stood
  at 81 %. It was widened after the merge to 1.65 um (73 %), outward, away
  from the Kelvin plates.

Output damping retuned
~~~~~~~~~~~~~~~~~~~~~~

With the three parts merged (revision 0e115eb), K with 50 pH of ground read
0.984 at fast_hot and 1.009 at fast_cold, under the ground_k row, because
the OUT route and the shared ground exit each take about 0.045 of K. OUT's
capacitance cannot come down much further, so we retuned the damping that
was put on OUT for this resonance (see "Negative output resistance with
ground inductance"). We edited the resistor's width in copies of the merged
run folders (``signoff sim signoff/inirung.toml ground --corner CORNER
--samples 0``, extracted) and read K from the Touchstone file:

.. list-table::
   :header-rows: 1

   * - xrdamp width (um)
     - R (ohm)
     - K at fast_hot, 30 / 40 GHz
     - K at fast_cold, 30 / 40 GHz
     - S21 lowest at fast_hot (dB)
   * - 2.0
     - 100
     - 0.984 / 0.984
     - 1.009 / 1.009
     - 13.47
   * - 1.5
     - 133
     - 1.190 / 1.180
     - 1.209 / 1.196
     - 13.42
   * - 1.4
     - 143
     - 1.223 / 1.206
     - 1.240 / 1.219
     - 13.41
   * - 1.3
     - 153
     - 1.250 / 1.225
     - 1.265 / 1.235
     - 13.39
   * - 1.2
     - 166
     - 1.270 / 1.233
     - 1.283 / 1.240
     - 13.38
   * - 1.1
     - 181
     - 1.279 / 1.229
     - 1.289 / 1.232
     - 13.36

The resistance is the kit's model for rppd at l = 0.5 um, 260 ohm/sq over
the body and 35 ohm um at each head. We took 1.2 um, which gives the highest
K to 40 GHz for 0.09 dB of S21. The K minimum stays at 30 GHz. xcdamp is
unchanged, because a larger one (100 fF) raised K to 2.1 but cost 0.37 dB of
S21 at 8 GHz. The resistor carries no DC.

Merged core
~~~~~~~~~~~

From the ``signoff run signoff/inirung.toml`` and ``signoff run
signoff/core.toml`` that ``.ci/run`` made on a clean clone of revision
a1e6ec5 (extracted core, ladder and inductors as schematic, every carried
element in place). Both VEE exits, the Kelvin return and the EMIT route are
at their typical estimates unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - K with 50 pH, 0.1 to 30 GHz (row ground_k)
     - 1.507
     - 1.738
     - 1.686
     - 1.258
     - 1.262
   * - K with 50 pH, 0.1 to 40 GHz (no row)
     - 1.458
     - 1.683
     - 1.645
     - 1.220
     - 1.217
   * - abs(Delta) with 50 pH
     - 0.734
     - 0.722
     - 0.723
     - 0.746
     - 0.744
   * - K, ideal ground, 0.1 to 100 GHz (stretch)
     - 2.55
     - 2.80
     - 2.71
     - 2.31
     - 2.29
   * - S21 lowest, 3.1 to 8 GHz (dB)
     - 13.58
     - 12.73
     - 12.50
     - 14.42
     - 14.62
   * - S11 highest, 3.1 to 8 GHz (dB)
     - -11.72
     - -10.54
     - -10.26
     - -12.40
     - -12.65
   * - noise figure highest, 3.1 to 8 GHz (dB)
     - 1.70
     - 1.70
     - 2.50
     - 1.77
     - 1.19
   * - peak VCC impedance (ohm)
     - 25.1
     - 24.3
     - 24.2
     - 26.2
     - 26.2
   * - two-tone IIP3, transistors (dBm)
     - 2.36
     - -0.57
     - 2.65
     - 3.43
     - -1.54
   * - model IIP3 less the transistors (dB)
     - 0.27
     - 0.28
     - 0.28
     - 0.04
     - 0.16
   * - model S21 error at 5 GHz (dB)
     - 0.18
     - 0.16
     - 0.15
     - 0.19
     - 0.20
   * - helper loop phase margin (deg)
     - 68.8
     - 68.0
     - 69.6
     - 68.4
     - 67.8
   * - VCE at any instant of the modes, 2.625 V (V)
     - 1.414
     - 1.460
     - 1.472
     - 1.457
     - 1.435
   * - wake-up (ns)
     - 47.5
     - 62.5
     - 44.5
     - 37.3
     - 51.7
   * - wake-up with EN 200 ns into the supply ramp (ns, no row)
     - 68.5
     - 83.4
     - 90.3
     - 58.5
     - 56.1
   * - S21 in power-down, highest to 10.6 GHz (dB, no row)
     - -34.6
     - -35.1
     - -35.0
     - -34.0
     - -34.1

Q1 runs at 6.74 mA at tt (6.71 mA with the wiring at the kit's highest
resistance, row q1_current_metal_high), and the mirror ratio reads:

.. list-table::
   :header-rows: 1

   * - corner
     - ideal ties
     - typical wiring
     - highest wiring
   * - tt
     - 10.12
     - 10.11
     - 10.07
   * - slow_cold
     - 10.09
     - 10.11
     - 10.08
   * - fast_hot
     - 10.18
     - 10.14
     - 10.10

From 0.1 to 30 GHz the lowest K with 50 pH sits at the row's 30 GHz edge.
It dips by at most 0.05 more at 31 to 33 GHz and rises beyond, so the row's
edge does not hide a lower minimum. The carried EMIT resistance
lowers the transistors' two-tone IIP3 at tt from 2.72 to 2.36 dBm, and the
model, which now carries it, falls with it from 3.18 to 2.63 dBm. The model
leaves the ground split out, so its S21 at 5 GHz lies 0.15 to 0.20 dB under
the transistors' (0.05 to 0.07 dB before). The wake-up with EN 200 ns into
the supply ramp rose from 78.2 to 90.3 ns at slow_hot, because VCAS now has
12 pF to charge. It has no row, and the wake-up row (EN after the supply has
settled) moved by 0.4 ns.

Not rerun on this core: the datasheet's performance tables and plots
(``make datasheet``), the views and the corner crossings (``make
crossings``). The datasheet's modes table and wake-up plot were regenerated
by ``make modes`` at revision 1487dd4. The absolute maximum input power
still comes from the scratch run on the schematic named in "Absolute maximum
input power".

Two-tone bench started from the operating point
-----------------------------------------------

The clean-clone CI run of revision ea1bd75 (the last of the core's ground
and wiring) passed in 2131 s (35.5 minutes), and an earlier clean-clone run
of the same revision 2478 s, past the 30-minute aim, although revision
a1e6ec5 with the same figures had taken 1721 s. In the 2131 s run, read
from the run folders' file times, each corner of the tone, two-tone, model
two-tone and wake-up benches took 480 to 765 s from its first file to its
last, and no other bench corner more than 26 s. The tone and two-tone
transients ran 600 ns at 2.5 and 3 ps steps from a 100 ns supply ramp and
waited until 530 ns for VCAS to settle, and an ngspice profile of the tone
deck (``rusage all``, 60 ns at tt) spent 59 % of its time loading the
devices and 30 % factoring the 694-equation matrix with the default sparse
solver.

Fix: the two-tone bench, whose row asks for IIP3 and nothing of the
start, now holds the supply at vdd (``tramp`` 0, which the fixture's supply
now keeps at vdd from the start of a transient), so its transient starts
from the DC operating point with VCAS and the thermal nodes settled. The
tones start at 0 s, the run stops at 200 ns and rfmeas.tones reads 140 to
160 and 180 to 200 ns. The model two-tone bench runs the same deck. The
tone rows ask for a transient from a supply ramp, so the tone bench keeps
its ramp and its 600 ns; it and the two-tone deck select KLU, which took
the profile's factor time from 7.6 to 2.9 s and its total from 25.0 to
18.5 s. A trial of the tone deck from the operating point, outside CI, gave
the same gain to four decimals of a dB at every corner, but it is not the row's
measurement. The tone deck with its ramp and KLU, run once at every corner
with ``signoff sim ... --samples 0 -j 1``, gave the same gain as the 2131 s
CI run to four decimals: 16.0821 dB at tt, 15.3798 at slow_cold, 15.1258 at
slow_hot, 16.7635 at fast_hot and 16.9777 at fast_cold.

Scans of 20 ns windows from the operating point (300 ns runs at tt and
slow_hot, outside CI) showed IM3 within 0.003 dB of its final value by
60 ns at tt. At slow_hot the tones' rectified current moves VCAS by
0.17 mV with a time constant near 40 ns, and the upper IM3 product at
-40 dBm reads -111.027, -111.011 and -111.008 dBm in the windows ending at
100, 160 and 200 ns, against -111.001 dBm after the ramp. The ramp deck with
KLU alone gave the same two-tone figures at tt as the sparse solver
(iip3_dbm 2.35721 against 2.3572).

Against the 2131 s CI run, the new two-tone deck, run once at every corner
with ``signoff sim ... --samples 0 -j 1`` on the extracted core, gave:

.. list-table::
   :header-rows: 1

   * - corner
     - iip3_dbm, ramp
     - iip3_dbm, operating point
     - largest IM3 change (dB)
   * - tt
     - 2.3572
     - 2.3574
     - 0.001
   * - slow_cold
     - -0.5725
     - -0.5717
     - 0.003
   * - slow_hot
     - 2.6548
     - 2.6528
     - 0.019
   * - fast_hot
     - 3.4324
     - 3.4323
     - 0.001
   * - fast_cold
     - -1.5421
     - -1.5420
     - 0.001

The IM3 floor margin stays between 72.5 and 101.2 dB (40 dB needed), and IM3
moves by at most 0.0033 dB between the two windows (0.1 dB allowed). With
ten runs at once on the 8-core machine a two-tone corner took 240 to 270 s,
against 739 to 765 s in the CI run. model_twotone gave iip3_error_db 0.2734
at tt and 0.2799 at slow_hot (0.2737 and 0.28 before).

The clean-clone CI run of revision e1eb072, with these decks, passed in
1560 s (26.0 minutes). The wake-up bench then set the time: its five corners
took 624 to 816 s from first file to last, the tone corners 599 to 630 s, the
two-tone corners 281 to 292 s. The wake-up deck now selects KLU as well. Run
at tt twice at once outside CI, one corner took 420 s with KLU and 546 s with
the sparse solver. Run once at every corner with ``signoff sim ...
--samples 0 -j 1``, the wake-up figures with KLU equal those of the e1eb072
CI run except three, which moved by at most 0.16 ns: short_powerdown_ns at tt
44.13 to 44.29, supply_time_ns at slow_cold 83.39 to 83.29 and
late_reference_ns at slow_cold 62.64 to 62.48. The largest wake-up time stays
62.5 ns against the 100 ns limit.

The clean-clone CI run of revision 9fbd66e, with KLU in the wake-up deck,
took 1816 s (30.3 minutes), although it ran less work: its pytest stage took
96 s against 60 s in the e1eb072 run and its CPU time was 208 minutes
against 176, so the machine ran slower that time. Its sign-off ran up to
eight benches at once beside ``make``'s six, and the five tone corners, the
first it started, held their slots for 759 to 787 s. Two wake-up corners
could start only after them, and the stage ended at 1577 s.

The tone bench now runs to 400 ns and reads 340 to 360 and 380 to 400 ns,
the tone still switched on at 200 ns, 100 ns after the end of the supply
ramp. The 600 ns run served the two-tone bench's IM3, which moved by 0.55 dB
between windows at 360 and 400 ns; the single tone's gain does not need it.
Run once at every corner with ``signoff sim ... --samples 0 -j 1`` (ten
runs at once, outside CI), the 400 ns deck gave:

.. list-table::
   :header-rows: 1

   * - corner
     - gain_db, 600 ns (e1eb072 CI run)
     - gain_db, 400 ns
     - settle_gain_db, 400 ns
   * - tt
     - 16.0821
     - 16.0820
     - 0.00014
   * - slow_cold
     - 15.3798
     - 15.3795
     - 0.00050
   * - slow_hot
     - 15.1258
     - 15.1254
     - 0.00066
   * - fast_hot
     - 16.7635
     - 16.7635
     - 0.00003
   * - fast_cold
     - 16.9777
     - 16.9777
     - 0.00002

The settle limit is 0.01 dB. A 300 ns trial with the tone at 100 ns gave
settle_gain_db up to 0.0066 dB at slow_hot and moved the gain by up to
0.005 dB, too near the limit, and was not taken. A corner took 380 to 400 s
at 400 ns and 320 to 328 s at 300 ns with ten runs at once.

An ngspice profile of the wake-up deck at tt (``rusage`` after each run)
found about 53,000 accepted steps in each 20.16 us run, 36,000 in the
2.16 us run and 34,000 in the 360 ns run from the supply ramp. About 33,000
of each fall in the 170 ns that each run writes around the tone, and each
run took 75 to 101 s of analysis: the tone, not the dwell, sets the wake-up
bench's time.

The clean-clone CI run of revision 2ec763c, with the 400 ns tone, took
2003 s (33.4 minutes) and 229 CPU-minutes. Alone on the machine the tone
deck at tt took 361 s; in that run a tone corner took 428 to 451 s, a
wake-up corner 804 to 928 s against about 420 s alone, and a two-tone corner
504 to 602 s: eight sign-off runs and ``make``'s six shared the eight cores.
Two trials outside CI were not taken. A tone deck at 5 ps steps failed the
measurement's own bound on the step in the window (4 ps). The wake-up deck
with a 4 ns largest step, meant to cut the 20 us dwells, ran 682 to 789 s a
corner against about 420 s at 1 ns (five runs at once), with wake-up times
within 0.16 ns.

Two changes cut the work and the crowding. The twotone and model_twotone
benches ran the same two-tone deck at every corner, so the row
iip3_transistors now reads ``model_twotone.iip3_transistor_dbm``: the model
bench runs the twotone bench's deck and measures it with the same
``rfmeas.tones`` code, with its settle and floor checks. Sign-off no longer
runs the twotone bench, which no row names; ``make`` and the datasheet still
run it. At tt in the 2ec763c CI run the two read 2.3574 and 2.357 dBm. And
CI's ``make`` ran two benches at a time (``JOBS=2``) beside the sign-off.

The clean-clone CI run of revision 13403c5, with both, took 2016 s
(33.6 minutes) and 205 CPU-minutes. The sign-off's spec stage fell from
1770 to 1514 s, but ``make`` now ended last: its compression bench, which
no row names and the sign-off does not run, started 460 s in and took
1501 s. ``make`` now starts compression first and runs three benches at a
time.

The clean-clone CI run of revision ac16263 passed in 1278 s (21.3 minutes).

Supply ramp with EN high
------------------------

Failure
~~~~~~~

With EN tied high, so that it follows the supply from a CMOS buffer on VCC,
and the reference arriving only after a 2 us supply ramp, Q2 carried more
than 1.5 V. The startup bench (three copies of the amplifier in one
transient: the reference flowing from the start, and arriving 1 us and 8 us
after the ramp) read on the extracted core of revision 1571af2, at 2.625 V:

.. list-table::
   :header-rows: 1

   * - corner
     - reference from the start
     - reference 1 us late
     - reference 8 us late
   * - tt
     - 1.341 V (Q2)
     - 2.185 V (Q2)
     - 2.185 V (Q2)
   * - slow_cold
     - 1.405 V (Q2)
     - 2.290 V (Q2)
     - 2.195 V (Q2)
   * - slow_hot
     - 1.375 V (Q2)
     - 2.304 V (Q2)
     - 2.183 V (Q2)
   * - fast_hot
     - 1.276 V (Q2)
     - 2.154 V (Q2)
     - 2.154 V (Q2)
   * - fast_cold
     - 1.369 V (Q2)
     - 2.187 V (Q2)
     - 2.187 V (Q2)

Cause: the divider's switches followed RUNB, which falls only once the
reference flows. Without the reference VCAS charged only through the
keep-alive (260 kohm into 12 pF), so it lagged the ramp by microseconds,
while xmnwake, on EN, shorted most of the X hold's lower leg and set X near
0.16 VCC. Q1 and Q2 were off and OUT sat at VCC, so Q2 carried VCC less X
until VCAS had risen far enough for Q2 to lift X. The reference arriving
with VCAS still low was worse: Q1 conducts and pulls X down before VCAS has
risen, which gave the slow corners' 2.29 and 2.30 V. The modes bench ramps
the supply with EN low and raises EN without the reference only after 20 us
of power-down, when the keep-alive has charged VCAS, and the wake-up bench
raises EN with the reference, so neither met this order.

Gating xmnwake by RUN instead of EN alone would hold X near VCC/2 during the
ramp, but leaves VCAS on the keep-alive: the reference arriving 1 us after
the ramp then meets the same low VCAS as above. The X hold and VCAS have to
be set together, so the divider itself changed.

Fix
~~~

The divider's switches follow EN instead of RUNB: xmptop's gate takes ENB,
and the RUN inverter, which drives xmncas, takes ENB instead of RUNB. While
EN is high the divider holds VCAS at its active value (a time constant of
about 30 ns), whether the reference flows or not, and follows a 2 us ramp.
Q2, sunk by xmnwake's leg, then holds X one VBE under VCAS, between Q1's and
Q2's limits, and the reference arrives to a VCAS that is already set, as in
a wake-up with EN before the reference. Qh's feed and the QHC hold stay on
RUNB. The cost is the divider's current in that state: the startup bench
reads the supply current of the late-reference case just before its
reference arrives (table below), against about 11 uA before.

In the layout the ENB column at x 35.2 to 35.8 rises to y 170, a Via3 joins
it to xmptop's Metal4 gate lead at y 136.1 to 136.6 and another to the RUN
inverter's input at y 169.5 to 170, and the RUNB line keeps only its foot at
y 23.65 to 24.15. The kit's DRC finds no violation and LVS matches.

Attempts
~~~~~~~~

Each line is one attempt, with what the startup and modes benches read on
the schematic at 2.625 V over the five corners.

1. xmptop on ENB and xmncas on EN directly, the RUN inverter left without a
   load: startup 1.375 to 1.434 V, but modes read 1.474 V at fast_hot (Q1,
   2.4 ns after EN falls at 70 us), 15 mV above the circuit before. EN low
   opened xmncas before ENB had opened xmptop, so for that moment VCAS rose
   towards VCC through xrtop.
2. xmptop on ENB and the RUN inverter fed from ENB, so the bottom switch
   follows the top one on both edges, as it did from RUNB: startup 1.375 to
   1.435 V, modes 1.419, 1.459, 1.464, 1.463 and 1.438 V at tt, slow_cold,
   slow_hot, fast_hot and fast_cold, against 1.412, 1.459, 1.471, 1.459 and
   1.435 V for the circuit before. Taken.

Figures on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make modes`` on the extracted core (``signoff sim ... --samples 0`` of
each bench at each corner; the modes and startup benches at 2.625 V):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - startup, highest VCE (V)
     - 1.377
     - 1.423
     - 1.437
     - 1.434
     - 1.410
   * - modes, highest VCE (V)
     - 1.419
     - 1.459
     - 1.465
     - 1.461
     - 1.438
   * - supply current, EN high without the reference (uA)
     - 151.5
     - 133.1
     - 138.7
     - 174.1
     - 166.2
   * - wake-up from power-down (ns)
     - 44.1
     - 58.1
     - 41.9
     - 35.1
     - 47.5
   * - wake-up, EN 200 ns into the supply ramp (ns)
     - 48.3
     - 62.7
     - 62.7
     - 38.7
     - 48.3

The highest VCE in the startup bench is Q1's at tt and the hot corners and
Q2's at the cold corners, with the reference 1 us or 8 us late, when X sits one VBE
under the full VCAS with only xmnwake's leg drawing from Q2. With the
reference from the start it is at most 1.405 V (Q2, slow_cold). The
power-down rows do not move, because EN low opens the divider as RUNB did.
The wake-ups come 3.4 to 4.4 ns sooner at tt and slow_cold than in the
clean-clone CI run of revision ac16263 (47.5 and 62.5 ns), and the one
with EN 200 ns into the supply ramp 27.6 ns sooner at slow_hot (90.3 ns),
because the divider starts charging VCAS at EN's edge, not once IREF has
crossed the sense's trip. The planted faults divider_top and
powerdown_switch, rebased onto the new gate leads, still read 2.063 V
(powerdown_vce) and 12.83 uA (powerdown_current) at fast_hot on the
extracted core (``signoff sim ... powerdown`` on a patched copy).

Two-tone operating point with KLU
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of revision eba3172 (this fix) failed the two-tone
deck at tt: with KLU, its operating point failed dynamic and true gmin
stepping and source stepping ("singular matrix" on internal nodes of a
resistor and of the reference's input pMOS), and the transient operating
point stopped with "timestep too small". The other corners passed. The
default sparse solver found the same operating point at once. Each line is
one attempt, on the extracted core with ``signoff sim ... twotone`` (and
``model_twotone``) at every corner:

1. KLU with a nodeset of VCAS, X and RFOUT at their tt values: tt passed,
   and at fast_cold the second level's transient stopped at its first step
   ("timestep too small" at xsupply.vb).
2. The sparse solver: every operating point converged, but at slow_hot an
   IM3 product stood only 27.3 dB above the -153.8 dBm numerical floor,
   under rfmeas.tones' 40 dB, so the row had no value there. A corner took
   about 1.35 times as long as with KLU.
3. KLU with ``rshunt=1e12`` (1e-12 S from every node to ground): every
   corner passed, with IIP3 2.3578, -0.5711, 2.6535, 3.4321 and -1.5414 dBm
   at tt, slow_cold, slow_hot, fast_hot and fast_cold, equal to four
   decimals to attempts 1 and 2 wherever they gave a value, and IM3 floor
   margins of 72.5 to 101.5 dB. Taken.

The shunt is under a millionth of the conductance of the largest resistor
in the active circuit (the X hold's 680 kohm legs), so it moves no
bias point that the row reads.

Compression bench with KLU
~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of revision 8fa13e4 passed both sign-offs
(inirung SIGNOFF OPEN with only the four pending rows of the band to
10.6 GHz, core SIGNOFF PASS), but ``make``'s compression bench at tt, which
runs beside them, reached signoff's 30-minute time-out. The run took
1924 s and 210 CPU-minutes, against 176 CPU-minutes in the run of revision
ac16263, and the sign-off's wake-up corners took 919 to 1154 s, against
624 to 816 s before. The compression deck starts from 0 V of supply, so its
operating point is trivial, and it now factors with KLU. Run at tt with
``signoff sim ... compression --corner tt --samples 0 -j 1``, side by side
with the sparse solver on the same circuit, KLU finished in about 15 minutes
where the sparse solver took about 20, and both read p1db_in_dbm -5.4292
and gain_db 16.322.
