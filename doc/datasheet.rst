inirung datasheet
=================

inirung is a 3.1 to 8 GHz ultra-wideband low-noise amplifier on IHP SG13G2
for the receive path of a short-range UWB radio. It is a single-ended npn13G2
cascode with inductive emitter degeneration. The input is a doubly terminated
bandpass LC ladder (pad, Cc, shunt L1 and series Lg) whose last section is
the degenerated transistor, so the real part of the base impedance, close to
omegaT times Le, terminates the ladder near 50 ohm across the band. The load
is a shunt-peaked rppd resistor, and the output drives a mixer input with a
50 ohm port in parallel. The amplifier has no logic and no power-down mode.

The core (both HBTs, the bias mirror, the load resistor and the decoupling)
is drawn in KLayout from the kit's PCells. The ladder's inductors, Le and Lpk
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
     - bias reference current into the mirror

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
       -40 C, 799 uA at 85 C), drawn from the same supply
   * - source
     - 50 ohm
   * - output load
     - 100 fF of mixer input in parallel with a 50 ohm port behind 20 pF
   * - ground
     - one VEE for the core, the ladder and Le; up to 50 pH between VEE and
       the board ground keeps K above 1 (project row ground_k)
   * - supply decoupling
     - 15 pF on chip, 5 pF of it behind 25 ohm, which keeps the VCC node
       under 30 ohm from 0.1 to 30 GHz with the bond wire (project row
       supply_impedance)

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
extracted figures equal those of the clean-clone CI run of revision 246358f,
whose results table is in the README.

.. include:: datasheet_figures.rst

The limits are the specification's: S21 at least 11 dB, noise figure at most
5 dB, S11 at most -8 dB from 3.1 to 8 GHz, K above 1 and abs(Delta) below 1
from 0.1 to 30 GHz, two-tone IIP3 at 3.4 GHz at least -10 dBm (model) and
supply power at most 22 mW at tt. Input 1 dB compression and S22 have no
limit.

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

   The drawn core, 252.6 by 180.4 um.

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
resistance is not in the model.
