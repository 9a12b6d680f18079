Design review
=============

The plan was reviewed before design work by reading and arithmetic on the kit's
VBIC parameters. The findings below are kept with the fix taken and the bench,
row or pending entry that covers each one. A second review of the plan added
cases R1 and R2. A third review read the landed first circuit and the plan for
the drawn core, with runs on scratch copies of the cells, and added cases 15
to 26. A fourth review read the drawn core of the first release (its script,
GDS and extraction) and the plan for the power-down mode, the wider band and
the ESD input, with short runs on copies of the cells, and added cases 27 to
36. A fifth review ran the power-down sequences on the extracted core and
added cases 37 to 42. The same round read the redrawn core's ground and wiring
with a resistance solve of its nets and partial-inductance estimates, and
added cases 43 to 46. Cases 47 to 50 were found after these reviews, in runs
of the landed design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Ten Nx = 10 Q1 instances give Cmu near 0.18 pF. Left out of the match,
       it pulls the base real part to about 30 ohm and S11 to -7.4 dB at tt.
     - serious
     - Q1 is 50 emitter units (ten Nx = 5). Both Cmu paths are inside the
       simulated ladder fit, which sets Le and Cex for the real part.
     - sparam at every corner (rows s11, s11_stretch)
   * - 2
     - With the 50 ohm port across the load, S21 is at most 100 ohm times Gm.
       At Cpi,tot = 1.0 pF this leaves S21 near 11 dB at 8 GHz.
     - serious
     - One Q2 instance, current at the power cap, and Cpi,tot cut to about
       0.7 pF (see the design notes). The first cut at 1.05 pF gave 9.97 dB
       at slow_hot.
     - sparam at every corner (rows s21, s21_mismatch); tone (rows tone,
       tone_typical)
   * - 3
     - The first-order IIP3 estimate gives -11 to -12.5 dBm at 3.4 GHz at the
       cold corners, below the -10 dBm row.
     - serious
     - The trade is decided by a transistor two-tone bench at every corner.
       It reads well above the estimate, so Cpi,tot was moved towards gain.
       The model's Volterra calculation shows why: the square term of the
       exponential, through the base terminations at the beat and at 2f,
       cancels 8 to 9 dB of the cubic term (design notes).
     - the twotone bench's deck at every corner, run by the model_twotone
       bench (project row iip3_transistors); model bench (rows iip3 and
       iip3_model_agreement at every corner)
   * - 4
     - The base-current helper loop has 5 to 25 degrees of phase margin.
     - serious
     - 40 uA standing current in Qh, 2 pF on the IREF node, 20 pF moved to VRF
       behind Riso, 10 Riso in the Qref base line.
     - loop at every corner (row bias_loop); tone starts from a supply ramp
   * - 5
     - The DC resistance of Le cuts the Q1 current by about 12 %.
     - serious
     - rppd of K times the Le resistance in the common Qref emitter.
     - bias prints icore_ma at every corner; [[fault]] mirror_series
       (strips in series), caught by q1_current
   * - 6
     - A configuration of kind models never runs DRC or LVS, so a drawn core
       with errors would still pass.
     - serious
     - The drawn core gets its own configuration of kind analog with one row
       on the core alone (the mirror ratio).
     - signoff run of the core's configuration in CI (drc, lvs, row
       mirror_ratio); [[fault]] layout_base_leaf, caught by lvs
   * - 7
     - The collector noise term was counted four times too high.
     - minor
     - The emitter feedback halves the collector noise current.
     - noise at every corner (row nf)
   * - 8
     - A resistor temp= does not give 290 K noise in ngspice 45.
     - minor
     - Noiseless source and load, F = 1 + v2inoise / (4 k T0 Rs).
     - pytest: resistive pad at -40 C and 85 C
   * - 9
     - A 0.76 VCC cascode bias puts Q2 at 1.46 V at 2.625 V and -40 C.
     - minor
     - VCAS from a divider with a diode in its lower leg.
     - bias (rows vce_max, vce_min)
   * - 10
     - Qref sits at about 0.7 V at -40 C and low supply.
     - minor
     - None needed. It reads 0.79 V there.
     - bias (row vce_min)
   * - 11
     - VCAS sags across its divider.
     - minor
     - Qh draws its collector current from VCC through 10k, not from VCAS.
     - bias prints vcas_v
   * - 12
     - RL carries 8.8 mA at fast_hot.
     - minor
     - RL is 12 um wide. The rppd PCell draws one contact bar across each
       head, the equal of about 35 contacts (design notes).
     - the drawn core, read from the layout script
   * - 13
     - 100 kohm across the IREF source moves IREF by 4 %.
     - minor
     - 1 Mohm, returned to ground.
     - every bench through the supply fixture
   * - 14
     - Nets probed by a bench must be labelled in the core's top cell.
     - minor
     - Every port and probed net is labelled on metal in the top cell.
     - lvs of the core; every bench probes them on the extraction
   * - R1
     - Once the core is drawn, benches that still load the schematic core
       would hide the S21 loss of the extracted wiring.
     - serious
     - The core has its layout key in the models configuration, so every
       bench there simulates the extracted core at each corner, and signoff
       fails a row whose layout or extraction is missing.
     - the notes of every signoff run of the models configuration
   * - R2
     - 50 Q1 units against five Qref units (K = 10) with IREF of 350 uA give
       3.5 mA in Q1, not 7 mA.
     - serious
     - K = 10 and IREF = 700 uA PTAT at 27 C for 7.0 mA in Q1. Once drawn,
       the mismatch samples called for margin, so IREF is now 670 uA and Q1
       runs at 6.7 mA (design notes).
     - bias (project row q1_current, rows power and power_mismatch)
   * - 15
     - Every cell named its ground port GND, which ngspice ties to node 0, so
       no bench could put inductance in the ground. With it renamed in a copy,
       5 pH took K below 1 near 30 GHz and 20 pH took it below 0 with S22
       above 0 dB.
     - serious
     - Ground port VEE in every cell. The load current moves the Q2 base
       through the ground inductance, and Q2 returns it as collector current
       through the X capacitance. 100 ohm with 50 fF from OUT to VEE damps it
       (design notes).
     - ground at every corner (project rows ground_k, ground_delta); sparam
       to 100 GHz (stretch row k_wide_stretch)
   * - 16
     - The 1 nH supply bond wire rings with the 15 pF on VCC at 1.3 GHz,
       60 ohm with a Q of 7.3, which put a spike in S21 and S22.
     - serious
     - About 25 ohm of rppd in series with one of the three VCC cells
       (design notes).
     - supply at every corner (project row supply_impedance)
   * - 17
     - Shared REFE wiring across the interleaved Qref would sit in series with
       the 3.8 ohm compensation and move Q1 near 7.7 mA once drawn.
     - serious
     - Each Qref has its own 19 ohm (two strips) beside it. The REFE strap
       only joins the emitters. The strap resistances are estimated in the
       design notes.
     - bias (project row q1_current); mirror row in the core's own
       configuration
   * - 18
     - The EMIT strap adds 20 to 45 % to Le with an end exit, which costs 1
       to 1.8 dB of S21 at 8 GHz.
     - serious
     - Compact Q1 array with a centre exit. The strap estimate is carried as
       its own inductor inside the 0.15 nH total.
     - sparam and noise on the extracted core at every corner
   * - 19
     - A fault planted only in the schematic core no longer reaches the
       benches once they simulate the extraction.
     - serious
     - The mirror fault patches the layout script and the schematic alike
       and remakes the GDS.
     - [[fault]] mirror_series, caught by q1_current
   * - 20
     - Nothing showed that the benches simulate the extraction.
     - serious
     - The core has its layout key in the models configuration, and its wire
       load estimates left the netlists. The run's notes name only the ladder
       as schematic.
     - the notes of every signoff run; one run's deck read (design notes)
   * - 21
     - One Via1 cut left out of a base tree floats nothing, so LVS still
       matches.
     - serious
     - The layout fault cuts every Via1 of one Q1 base leaf.
     - [[fault]] in the core's configuration, caught by lvs
   * - 22
     - The first interleave left the last Qref beside a dummy.
     - minor
     - Common-centroid order.
     - the drawn core (design notes)
   * - 23
     - The X net spans the Q1 array to one Q2 instance.
     - minor
     - Q2 beside the spine, the net held in its capacitance budget.
     - extracted capacitance in the design notes
   * - 24
     - CI built no GDS and ran only one configuration.
     - minor
     - The test target builds the GDS and runs both configurations.
     - .ci/run
   * - 25
     - The extraction must keep ten Q1 instances, or mismatch stops
       averaging.
     - minor
     - Ten instances drawn apart.
     - extracted netlist read (design notes); sparam and bias under mismatch
   * - 26
     - Dummies at zero current with self-heating can stall a cold operating
       point.
     - minor
     - Every terminal of a dummy on VEE.
     - bias at slow_cold on the extracted core
   * - 27
     - Each Q1 collector leaf touches the PCell's 0.44 um Metal1 strip at one
       end only, so 0.67 mA (tt) to 0.81 mA (fast_hot) runs along a strip
       rated for 0.44 mA at 105 C.
     - serious
     - Metal1 drawn along the whole collector of every Q1.
     - current-density table in the design notes at fast_hot; every bench on
       the extraction after the change
   * - 28
     - X crosses to Q2 on Metal3 alone (4.84 mA at fast_hot against
       3.11 mA), Qd's two Via2 cuts into QC sit at their limit and RL's
       contact bar at 84 % of it.
     - serious
     - X on a Metal3 and Metal4 stack, more cuts at Qd, margin at RL's heads.
     - current-density table in the design notes
   * - 29
     - The two halves of VEE meet through one 2 um Metal5 link of 2.7 to
       3.8 ohm, which moves the mirror ratio from 10.04 to 10.29 (10.41 at
       fast_hot). LVS and the extraction see one node.
     - serious
     - The Qref emitter strips return on a Kelvin line to the core port
       VEEREF, which the amplifier ties to VEE where Le lands. The link
       between the VEE halves is now about 0.09 ohm of TopMetal1.
     - mirror bench of the core's configuration, with VEEREF tied ideally
       and through 1.5 ohm, the Kelvin line's estimate with margin (row
       mirror_ratio)
   * - 30
     - The EMIT exit sits 86 to 97 um inside the core. Its shortest escape,
       0.056 to 0.074 nH, is carried nowhere, and 0.07 nH takes S21 at
       slow_hot from 12.66 to 11.48 dB.
     - serious
     - The array moved to the core's edge with the exit where Le lands. The
       route is drawn, its inductance estimated and carried in the strap,
       and Le is the total less the strap.
     - sparam and noise on the extraction at every corner; the estimate in
       the design notes
   * - 31
     - The core's metal density (Metal5 72 %, Metal1 to Metal4 3 to 4 %) is
       outside the kit's window, so the chip's fill would land among BASE, X
       and EMIT.
     - minor
     - A NoMetFiller marker of the kit covers the array, Cex, Q2, the load
       and the EMIT route, so the chip's fill stays off them. The core
       carries no fill of its own.
     - the drawn core; densities from the kit's density deck in the design
       notes
   * - 32
     - Retuning Lpk or RL does not buy the gain at 10.6 GHz (10.38 dB at
       slow_hot on the extraction).
     - serious
     - Cex cut and Le reduced so that omegaT Le stays near 50 ohm, with the
       ladder refitted on 3.1 to 10.6 GHz. Not built yet.
     - rows s21_uwb, s21_uwb_mismatch and iip3, pending in signoff/pending
   * - 33
     - Holding VCAS near its active value in power-down lets X float up, and
       Q1 sees 1.54 to 1.79 V at 2.625 V. Qh sees the whole supply if VBIAS
       falls while QHC stays on VCC.
     - serious
     - See the power-down section of the design notes: X is held one VBE
       under VCAS by a bleed current through Q2, and QHC is held.
     - powerdown at every corner, at the default gmin and at 1e-14 (row
       powerdown_vce)
   * - 34
     - A keep-alive of a few uA takes microseconds to charge VCAS, and a
       wake-up that starts with VCAS low takes 180 to 216 ns.
     - serious
     - The powerdown bench reads the settled state after 20 us, the wakeup
       bench starts from it, and the datasheet states the power-up sequence.
       A wake-up 200 ns into the supply ramp is printed on its own.
     - powerdown and wakeup at every corner (rows powerdown_current,
       wakeup)
   * - 35
     - The wakeup bench could take CI past 30 minutes, and CI spent 11
       minutes rerunning the model bench's two-tone for the planted model
       fault.
     - serious
     - The tone is switched on at EN, the dwell is coarse and the fine step
       starts at EN. The model's own figures come from a short command bench
       and the agreement with the two-tone from a second one.
     - the CI run's time, recorded in the README
   * - 36
     - The pin-capacitance command cannot size a diode and drops capacitance
       to VCC.
     - serious
     - An .ac of the ladder with Cc's far side open. Not built yet; it comes
       with the ESD pair.
     - row input_capacitance; pending with the ESD pair
   * - 37
     - EN low does not power the amplifier down while the chip's reference
       is on. xmnref sinks only about 0.33 mA, so Q1 runs at 0.95 to 2.2 mA,
       the supply draws 1.6 to 3.0 mA and S21 at 5 GHz is +5.7 to +10.3 dB.
       A floating EN does the same.
     - serious
     - The reference's path opens in power-down (xmpref on a pin-side port
       REFPIN), and the bench's reference is an HV pMOS mirror from VCC, so
       its output device drops out and its current falls to leakage.
     - powerdown's second case at every corner (row powerdown_reference_on);
       fault reference_path
   * - 38
     - Every wake-up puts 2.63 V across Qh for 1.3 to 2.8 ns, because its
       collector is fed before it conducts, and X floats up before Q1
       conducts (Q1 at 1.57 to 1.62 V). A 1 us power-down takes Qh to 2.44 V.
     - serious
     - Qh's feed, its hold and the VCAS divider follow RUNB, a NAND of EN and
       the reference actually flowing. X is held near VCC/2 until Q1
       conducts (LOWB, an inverter on VBIAS), with 10 uA in the hold while EN
       is high against the charge that Cmu couples into X.
     - modes at every corner, 2.625 V (row mode_vce)
   * - 39
     - EN high with the reference absent leaves Qh at 2.625 V and Q1 at 1.51
       to 1.75 V for as long as the reference stays away.
     - serious
     - As 38: without the reference RUNB stays high, so the divider, Qh's
       feed and the X hold stay as in power-down.
     - modes, whose sequence holds EN high with the reference absent for
       20 us (row mode_vce)
   * - 40
     - A switch behind the core's IREF port cannot cut Qh off, because the
       top level ties HB to the IREF pin. Slow_cold leaves 0.67 V for the
       switch and the reference's output device.
     - serious
     - The switch sits ahead of the tie, on the new port REFPIN: 68 mV at
       slow_cold, which leaves the output device 0.60 V. The loop and mirror
       benches drive the new port.
     - powerdown_reference_on; loop and mirror_ratio; fault reference_path
   * - 41
     - No fixed clamp on QHC meets both VCE rows at -40 C, and a reference
       that stops while EN is high puts Qh at 1.73 to 1.89 V before any sense
       can act.
     - serious
     - The states switch on RUNB, as 38. A 2 VBE clamp on QHC covers the
       1 to 10 ns before RUNB acts, which needs no window between the rows:
       VBIAS is then still one VBE under Qh's base, and once it has gone QHC
       is held at VEE.
     - modes, whose sequence also removes the reference while EN is high
       and lowers EN and the reference together (row mode_vce); vce_min
   * - 42
     - The power-down fault is caught at one corner, by 1.56 uA, through a
       side effect of the keep-alive.
     - minor
     - Kept, and a clearer slip planted beside it: the divider's upper switch
       left out with CTOP on VCC.
     - faults powerdown_switch and divider_top
   * - 43
     - The decoupling cells' ground is 30 to 40 pH from Le's ground, through
       the left VEE bus, a TopMetal1 link and the right VEE bus, and the
       capacitance-only extraction sees one node. With 30 pH there, K with
       50 pH of ground falls to 0.99 at fast_hot, and the 100 GHz stretch
       row to 0.43 with an ideal ground.
     - serious
     - A 2 pF VCAS cell and a 2 pF VCC cell beside Q2 and RL, on a Metal5
       plate that leaves as VEE through a 32.5 um exit at the right edge.
       The capacitor columns return on their own port VEECAP over a
       TopMetal2 band. The top level carries 1.5 pH in the VEE exit and
       45 pH in the VEECAP line, estimated from the drawn shapes (design
       notes, "Core ground and wiring carried"). The output damping resistor
       went from 100 to 166 ohm.
     - ground_k and ground_delta at every corner, k_wide_stretch, with the
       split carried in every bench; the estimates in the design notes
   * - 44
     - The drawn mirror runs at about 9.8: the Kelvin line's 1.2 ohm and the
       EMIT route's resistance are carried nowhere, and Q1 runs at 6.45 mA
       with the kit's highest metal and via resistance, under the
       q1_current floor.
     - serious
     - Both resistances estimated from the drawing with the metals'
       temperature coefficients and carried in the top level and the mirror
       bench (typical and the kit's highest), more TopVia1 and TopVia2 cuts
       at the EMIT and VEEREF exits, and the Qref strips lengthened from 0.5
       to 0.59 um to recentre the ratio. The model carries the route too.
     - mirror_ratio with ideal ties, typical and highest wiring;
       q1_current and the project row q1_current_metal_high
   * - 45
     - K with 50 pH of ground sits on the row's 30 GHz edge, and X gained
       13.5 fF in the redraw.
     - serious
     - The VEE link over the X buses became the slotted VEECAP band, the
       crossing's Metal4 stops outside Q2 and its Metal3 widens away from
       OUT (X to OUT 5.8 to 4.4 fF). K's lowest value to 40 GHz is printed
       beside the row, and its minimum stays at 30 GHz.
     - ground_k; the ground bench's k_min_40g (no row), in the design notes
       at every corner
   * - 46
     - The X crossing peaks at 94 % of its current-density limit and the
       Q1 strip past the collector band at 84 %, where the table assumed an
       even split. OUT, PEAK and BASE end 29 to 38 um inside the core.
     - minor
     - The crossing's Metal3 carries its column's current on 3.3 um (73 %),
       the band covers the third contact (73 %), the X buses widen to
       1.65 um (73 %), and the table gives peaks from resistive ladders.
       OUT and PEAK reach the top edge and BASE the right edge, inside the
       table, with their capacitance in the extraction.
     - the current-density table in the design notes; LVS and the
       extracted benches
   * - 47
     - CI took 35.5 to 41.3 minutes on clean clones of the core with its
       ground and wiring carried, past the 30-minute aim: each corner of the
       tone, two-tone and model two-tone transients waited 530 ns for a
       supply ramp to settle.
     - serious
     - The two-tone bench starts from the operating point with the supply
       held at vdd and reads 140 to 200 ns; IIP3 moved by at most 0.002 dB
       at every corner. The tone bench keeps the supply ramp that its rows
       ask for and runs to 400 ns, its gain within 0.0004 dB of the 600 ns
       run. Both, and the wake-up bench, factor with KLU. Sign-off runs
       the two-tone transient once a corner: both IIP3 rows read the
       model_twotone bench, which runs the twotone deck beside the model,
       and CI's ``make`` runs three benches at a time beside the sign-off,
       compression first
       (design notes, "Two-tone bench started from the operating point").
     - the CI run's time, recorded in the README; tone, iip3_transistors,
       iip3_model_agreement and the wake-up rows at every corner
   * - 48
     - A supply ramp with EN high and the reference late put 2.15 to
       2.30 V on Q2: the VCAS divider waited for the reference.
     - serious
     - The VCAS divider follows EN alone.
     - startup_vce, mode_vce and wakeup at every corner
   * - 49
     - The 50 pH ground figure assumed the mixer's input on the board
       ground, unstated; on the amplifier's VEE, K falls below 1 near 30 GHz.
     - minor
     - The datasheet and README state the condition.
     - ground_k, as run
   * - 50
     - Two of the kit's rules broke on the drawn core, unreported by the DRC
       that signoff runs: M2.e between each Qref's Kelvin and QC bands, and
       LU.b along the EN pull-down, more than 20 um from a tie.
     - serious
     - The Kelvin band stands 0.24 um clear, and a ptap1 below the
       pull-down's middle joins VEE.
     - the core's DRC and LVS; both rules in a KLayout check run apart
       (design notes, "Layout failures met")
