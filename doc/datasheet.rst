inirung datasheet
=================

inirung is a 3.1 to 8 GHz ultra-wideband low-noise amplifier on IHP SG13G2
for the receive path of a short-range UWB radio. It is a single-ended npn13G2
cascode with inductive emitter degeneration. The input is a doubly terminated
bandpass LC ladder (pad, Cc, shunt L1 and series Lg) whose last section is
the degenerated transistor, so the real part of the base impedance, close to
omegaT times Le, terminates the ladder near 50 ohm across the band. The load
is a shunt-peaked rppd resistor, and the output drives a mixer input with a
50 ohm port in parallel. EN switches the amplifier between active and
power-down. The enable stage acts on bias nodes only, so nothing switches in
the RF path.

The core (both HBTs, the bias mirror, the enable stage and its switches, the
load resistor and the decoupling) is drawn in KLayout from the kit's PCells. The ladder's inductors, Le and Lpk
are lumped models with a Q of 10 at 5 GHz and lie outside the core.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - function
   * - RFIN
     - RF input, 50 ohm, AC coupled through Cc (3 pF)
   * - RFOUT
     - RF output, DC coupled to the mixer through Lpk and RL (2.32 V at tt,
       from the model bench's operating point)
   * - VCC
     - supply
   * - VEE
     - ground of the core, the ladder and the inductors
   * - IREF
     - bias reference current into the mirror, through a switch that opens
       in power-down
   * - EN
     - enable, CMOS levels of the VCC domain, high for active. A weak
       pull-down inside holds a floating EN low, so the amplifier powers down.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - condition
     - value
   * - supply
     - 2.375 to 2.625 V at VCC, fed through 1 nH and 0.2 ohm of bond wire
   * - temperature
     - -40 to 85 C
   * - reference current
     - 670 uA at 27 C, proportional to absolute temperature (520 uA at
       -40 C, 799 uA at 85 C), from the drain of an HV pMOS mirror on the
       same VCC that keeps at least 0.5 V across it. The IREF pin sits at
       1.60 to 1.79 V at the five corners.
   * - supply rise time
     - at least 2 us from 0 V to the final VCC
   * - source
     - 50 ohm
   * - output load
     - 100 fF of mixer input in parallel with a 50 ohm port behind 20 pF
   * - ground
     - one VEE for the core, the ladder and Le; up to 50 pH between VEE and
       the board ground keeps K above 1 (project row ground_k) with the
       mixer's input and the port returned to the board ground. With the
       mixer's input on the amplifier's VEE, 50 pH leaves K below 1 near
       30 GHz.
   * - ground of the core
     - the core's three ground exits (VEE, the Kelvin return VEEREF and the
       capacitor columns' VEECAP) meet Le's ground end at the core's right
       edge, beside the EMIT exit, with Le's ground landing on the VEE exit
       itself. The benches carry 1.5 pH in the VEE exit and 45 pH in the
       VEECAP line. Each pH more between the VEE exit and Le's ground takes
       about 0.045 off K with 50 pH at fast_hot.
   * - supply decoupling
     - 17 pF on chip, 2 pF of it beside the load and 5 pF behind 25 ohm,
       which keeps the VCC node under 30 ohm from 0.1 to 30 GHz with the
       bond wire (project row supply_impedance)

EN is to be driven rail to rail by a CMOS gate on VCC. The input switches
between about 1.0 and 1.2 V (the modes table below gives it at each corner),
so the usual CMOS levels hold: low below 0.3 VCC, high above 0.7 VCC.

The corners are tt (tt, 2.5 V, 27 C), slow_cold and slow_hot (ss, wcs
resistors, capacitors and HBTs, 2.375 V, -40 and 85 C), and fast_hot and
fast_cold (ff, bcs, 2.625 V, 85 and -40 C).

Performance
-----------

Every figure below was made by ``make datasheet``, which runs ``signoff sim``
of each bench at each corner with no mismatch sample, once on the extracted
core and once on the schematic (``--schematic``), and the model bench on the
extracted core. The generated part names the revision and the run folders.
The tree had uncommitted changes to the README and the documents only. The
extracted figures equal those of the clean-clone CI run of revision 246358f.
These tables and the plots below describe the first release's core and were
not made again for the redrawn core with the enable stage. The README gives
every row of the clean-clone CI run on the redrawn core. There, S21 and S11
moved by at most 0.05 dB at tt and at their worst corner, and K with 50 pH of
ground fell from 1.58 to 1.45 at tt and from 1.18 to 1.07 at fast_hot.

.. include:: datasheet_figures.rst

The limits are the specification's: S21 at least 11 dB, noise figure at most
5 dB, S11 at most -8 dB from 3.1 to 8 GHz, K above 1 and abs(Delta) below 1
from 0.1 to 30 GHz, two-tone IIP3 at 3.4 GHz at least -10 dBm (model) and
supply power at most 22 mW at tt. Input 1 dB compression and S22 have no
limit.

Modes
-----

EN alone switches the amplifier. In power-down the reference's path is
open, so the chip's bias generator may stay on for other blocks: its output
device then carries only leakage. The VCAS divider's main path, the helper
Qh and the mirror are off, a keep-alive of a few uA holds VCAS near its
active value, and X is held near VCC/2, so no HBT sees more than 1.5 V at
2.625 V. The amplifier moves from one state to the next only as the currents
allow: Qh's collector is fed once the reference flows, and X is held until
Q1 conducts and again once it has stopped. The VCAS divider follows EN
alone, so while EN is high it holds VCAS at its active value whether the
reference flows or not, and EN high without the reference draws the
divider's current, about 0.15 mA (the modes table gives it at 2.625 V).

Every order of VCC, EN and the reference is allowed, with two conditions:

- VCC rises in 2 us or more. A faster rise leaves X behind the supply and
  puts more than 1.5 V across Q2 (1.61 V at slow_cold with 500 ns, schematic).
- For the wake-up time below, the amplifier has been in power-down for at
  least 20 us, while the keep-alive charges VCAS. EN raised sooner after the
  supply comes up finds VCAS lower and wakes more slowly, while the divider
  charges it. The table gives the time for EN raised 200 ns into a 100 ns
  supply ramp, which no row bounds.

The reference may rise before, with or after EN, and may stay on, leave or
return in power-down and while EN is high, and EN may be high while VCC
rises. The wake-up time runs from the later of EN and the reference (1 ns
edges) until the 5 GHz output stays within 0.2 dB and 2 degrees of the same
circuit started active. The modes bench runs these sequences at 2.625 V,
and the startup bench a 2 us supply ramp with EN high throughout, the
reference flowing from the start or arriving 1 us or 8 us after the ramp.
The table gives the highest VCE of each.
The figures below were made by ``make datasheet`` (``make modes`` alone makes
this part) on the extracted core.

.. include:: datasheet_modes.rst

At the crossings of the corner ranges, ``signoff sim crossings/inirung.toml
wakeup --corner CORNER --samples 0`` on the extracted core, run by hand on
the circuit of this datasheet's modes table, gives:

.. list-table:: Wake-up at the crossings
   :header-rows: 1

   * - crossing
     - from power-down (ns)
     - EN 1 us before the reference (ns)
     - after 1 us of power-down (ns)
     - EN 200 ns into the supply ramp (ns)
   * - ff, bcs, 2.375 V, 85 C (fast_hot_low)
     - 36.3
     - 36.4
     - 34.5
     - 50.6
   * - ss, wcs, 2.625 V, -40 C (slow_cold_high)
     - 63.7
     - 63.9
     - 57.5
     - 72.3

.. figure:: datasheet_wakeup.png

   Gain and phase at 5 GHz through a wake-up from power-down, against the
   run started active, at tt, slow_cold and fast_hot, extracted core.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - rating
     - value
   * - VCC
     - 2.625 V, rising in 2 us or more
   * - input power at RFIN, active
     - -18 dBm
   * - input power at RFIN, power-down
     - -16 dBm

The input levels keep every HBT's VCE, RF swing included, at or under 1.5 V
at 2.625 V. They come from a transient at slow_hot on the schematic with a
5 GHz tone (design notes, section "Absolute maximum input power"), on the
circuit before the last sizes of the power-down stage, and were not run at
the other corners. A 0 dBm tone puts 1.93 V across Q1 in power-down and
2.69 V across Q2 while active.

Plots
-----

.. figure:: datasheet_sparam.png

   S21 and S11 against frequency at the five corners, extracted core.

.. figure:: datasheet_nf.png

   Noise figure against frequency at the five corners, extracted core, by
   .noise with the source at 290 K.

.. figure:: datasheet_iip3.png

   IIP3 against the lower tone's frequency (tones 100 MHz apart): the model's
   line at each corner and transistor two-tone points at tt, extracted core.

.. figure:: core_layout.png

   The drawn core, 301.2 by 180.4 um.

Using the model
---------------

The model (package lnamodel) is the view to take into a receiver plan. The
model bench writes its curves from 1 to 12 GHz (S21, S11, S22, noise figure,
IIP3) into ``model_curves.csv`` of its run folder, and ``make views`` copies
them to ``build/views/model_CORNER.csv`` beside the Touchstone file of each
corner (``build/views/inirung_CORNER.s2p``, extracted core). In the
clean-clone CI run of revision 246358f, the model's S21 lies within 0.07 dB
of the extracted transistors at 5 GHz and within 0.1 dB from 1 to 12 GHz at
every corner, and its IIP3 lies 0.03 to 0.53 dB above the transistor
two-tone. Its noise figure reads 0.03 to 0.24 dB under .noise from 3.1 to
8 GHz. The noise of the bias mirror, of the VCAS divider and of the substrate
resistance is not in the model. The model carries the EMIT route's resistance
at the corner's temperature, but not the core's ground split (the VEECAP
line's 45 pH and the VEE exit's 1.5 pH), which the transistor benches carry,
so its S21 at 5 GHz lies 0.15 to 0.18 dB under the extracted transistors at
tt and slow_hot (model bench at revision 502a57e).
