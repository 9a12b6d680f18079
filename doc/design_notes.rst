Design notes
============

Each design failure met while bringing up the first circuit is kept here with
its cause and fix. Figures come from the schematic (no layout is drawn yet),
simulated with ``signoff sim signoff/inirung.toml BENCH --corner CORNER``
unless a note says otherwise.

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
fast_cold is what allowed Cex to drop from 0.8 to 0.43 pF for gain.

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
