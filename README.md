# inirung

inirung is a 3.1 to 8 GHz ultra-wideband low-noise amplifier for the receive
path of a short-range UWB radio, on IHP SG13G2 at 2.5 V. It is a single-ended
npn13G2 cascode with inductive emitter degeneration. The input is a doubly
terminated bandpass LC ladder whose last section is the degenerated transistor
itself, so the real part of the base impedance, close to omegaT times Le,
terminates the ladder near 50 ohm across the band. The output drives a mixer
input (100 fF) with a 50 ohm port in parallel. EN alone switches the
amplifier between active and a power-down mode of a few uA, whether the
chip's bias reference stays on or not, and it wakes to within 0.2 dB and
2 degrees of its gain in well under 100 ns. Its states change in the order
that the currents allow, so no HBT sees more than 1.5 V at any instant of any
order of supply, EN and reference. The enable stage is a circuit of the core
that acts on bias nodes only, so the amplifier has no logic, and no logic
bench, reset test or digital flow applies.

A Python model (lnamodel) gives S21, S11, S22, the noise figure and IIP3
against frequency, with its parameters from block simulations at the same
corner, and error budgets for the noise figure and the gain. The datasheet is
doc/datasheet.rst.

## Block diagram

```
            Cpad   Cc    node LAD     Lg          core
 RFIN ──┬───||───┬──────────────────┬─────────── BASE ──┬── Q1 ─── Q2 (cascode, VCAS) ──┬── RFOUT
       ═╪═       L1 (shunt)                             Cex                              Lpk
                 │                                  EMIT                                 │
               VRF ── Riso ── VBIAS ── bias mirror ── IREF ── xmpref ── REFPIN ── IREF pin
                                          │ VEEREF (Kelvin) ── VEE at Le     Le ── VEE   PEAK ── RL ── VCC
 EN ──┬── ENB: reference switch xmpref, IREF hold
      └── NAND with IREF ── RUNB: VCAS divider, Qh collector feed and hold (QHC clamped at 2 VBE)
 VBIAS ── inverter ── LOWB: X held near VCC/2 until Q1 conducts; VCAS keep-alive always on
```

| cell | file | contents |
|---|---|---|
| core | cells/core.sp, layout/core.py | Q1 (ten npn13G2, Nx = 5), Cex, Q2 (one Nx = 10), output damping, VCAS divider, base-current compensated mirror (Qref, Qd, Qh) with its grounds on a Kelvin port VEEREF, Riso, RL, decoupling with its supply damping, and the enable stage: the reference switch on the pin-side port REFPIN, the reference and bias senses, the power-down switches, the VCAS keep-alive, the X hold and the QHC clamp (HV MOS, rhigh and two npn13G2 diodes); the drawn cell |
| ladder | cells/ladder.sp | pad and wiring capacitance, Cc, L1, Lg |
| inductor | cells/inductor.sp | lumped spiral, Q = 10 at 5 GHz, 5 fF/nH at each end |
| lna | cells/lna.sp | top level (amplifier with HB tied to the core's IREF node, and EN); amplifier holds the ladder, the core, Le = 0.15 nH (0.02 nH of it the EMIT route inside the core) and Lpk = 2 nH, ties the core's VEEREF to VEE at Le's ground end, and brings the pin IREF to the core's REFPIN |
| model | lnamodel, benches/model.py | the amplifier as a nodal circuit, one function a block, with a Volterra IIP3; its two benches take the parameters from simulations of core and ladder at the corner |

The core's port HB is the base of the helper transistor Qh. The top level ties
it to the core's IREF node, behind the reference switch, and the loop bench
opens the helper loop there. The pin IREF enters the core at REFPIN.

| port | function |
|---|---|
| RFIN | RF input, 50 ohm |
| RFOUT | RF output, DC coupled to the mixer |
| VCC | 2.375 to 2.625 V |
| VEE | ground (never named GND, because ngspice grounds every node called gnd) |
| IREF | PTAT reference current, 670 uA at 27 C, from the chip's bias generator (an HV pMOS mirror on VCC); it may stay on in power-down |
| EN | enable, CMOS levels of the VCC domain, high for active; low or floating powers the amplifier down (design notes, section "Power-down mode") |

## Results

The core is drawn (layout/core.py) and every bench of
`signoff/inirung.toml` simulates its extraction, capacitance only, with the
ladder and the inductors as schematic. signoff labels the figures
"schematic" because the ladder has no layout, and its notes name the ladder
as the only block simulated from the schematic. Every figure below comes from
the `signoff run signoff/inirung.toml` that `.ci/run` made through `make test`
on a clean clone of revision 17245d2, with HOME empty. The model figures come
from the `model` and `model_twotone` benches of the same run, on the extracted
core. Its verdict is SIGNOFF OPEN: every row is met at every corner except
the four rows of the band to 10.6 GHz, which have no bench yet and stand in
signoff/pending with the ESD pair. `.ci/run` took 1459 s (24 minutes) on that
clean clone, with nothing else running on the 8-core machine, `make` running
beside `make test`.

| figure | bench | extracted, tt | extracted, worst corner | limit |
|---|---|---|---|---|
| S21, lowest from 3.1 to 8 GHz | sparam | 13.61 dB | 12.59 dB (slow_hot) | at least 11 dB |
| S21 at 5 GHz | sparam | 15.89 dB | | |
| S11, highest from 3.1 to 8 GHz | sparam | -11.47 dB | -10.07 dB (slow_hot) | at most -8 dB |
| Rollett K, lowest from 0.1 to 30 GHz | sparam | 12.7 | 10.8 (slow_hot) | above 1 |
| abs(Delta), highest from 0.1 to 30 GHz | sparam | 0.734 | 0.746 (fast_hot) | below 1 |
| Rollett K, lowest from 0.1 to 100 GHz | sparam | 3.56 | 3.45 (fast_hot) | above 1 (stretch) |
| K with 50 pH of ground inductance | ground | 1.45 | 1.07 (fast_hot) | above 1 (project row) |
| abs(Delta) with 50 pH of ground inductance | ground | 0.734 | 0.746 (fast_hot) | below 1 (project row) |
| peak VCC impedance, 0.1 to 30 GHz | supply | 25.5 ohm | 26.3 ohm (fast_cold) | at most 30 ohm (project row) |
| noise figure, highest from 3.1 to 8 GHz | noise | 1.68 dB | 2.48 dB (slow_hot) | at most 5 dB |
| noise figure at 4 GHz | noise | 1.22 dB | 1.63 dB (slow_hot) | at most 3.5 dB (stretch) |
| power gain at 5 GHz, -30 dBm, from a supply ramp | tone | 15.88 dB | 14.97 dB (slow_hot) | at least 11 dB |
| two-tone IIP3 at 3.4 GHz, transistors | twotone | 2.72 dBm | -1.84 dBm (fast_cold) | at least -10 dBm (project row) |
| IIP3 at 3.4 GHz, model | model | 3.18 dBm | -1.66 dBm (fast_cold) | at least -10 dBm |
| IIP3, model less transistor two-tone | model_twotone | 0.45 dB | 0.53 dB (slow_hot) | within 1.5 dB (project row) |
| S21 at 5 GHz, model against transistors | model | 0.05 dB | 0.06 dB (slow_hot) | at most 1 dB |
| supply power, active | bias | 18.93 mW | | at most 22 mW |
| supply power, ten mismatch samples | bias | 20.25 mW | | at most 22 mW |
| S21, ten mismatch samples | sparam | 13.42 dB | | at least 11 dB |
| Q1 current | bias | 6.69 mA | | 6.5 to 7.5 mA (project row) |
| VCAS | bias | 1.90 V | | |
| VCE, highest at 2.625 V | bias | 1.31 V | 1.37 V (slow_cold) | at most 1.5 V |
| VCE, lowest at 2.375 V and -40 C | bias | 0.79 V | 0.78 V (slow_cold) | at least 0.6 V |
| helper loop phase margin | loop | 68.6 deg | 67.6 deg (fast_cold) | at least 45 deg |
| input pin capacitance | pincap | 29 fF | 29 fF | at most 300 fF |
| supply current in power-down, reference off | powerdown | 4.09 uA | 6.84 uA (fast_hot) | at most 10 uA |
| supply current in power-down, reference on | powerdown | 4.09 uA | 6.84 uA (fast_hot) | at most 10 uA |
| VCE in power-down, highest at 2.625 V | powerdown | 1.36 V | 1.41 V (fast_hot) | at most 1.5 V |
| VCE at any instant of the mode sequences, 2.625 V | modes | 1.41 V | 1.48 V (slow_hot) | at most 1.5 V |
| wake-up to 0.2 dB and 2 deg at 5 GHz | wakeup | 47.3 ns | 62.1 ns (slow_cold) | at most 100 ns |
| wake-up with EN 1 us before the reference, from the reference | wakeup | 47.5 ns | 62.3 ns (slow_cold) | |
| wake-up after 1 us of power-down | wakeup | 44.1 ns | 56.3 ns (slow_cold) | |
| wake-up with EN 200 ns into the supply ramp | wakeup | 60.1 ns | 78.2 ns (slow_hot) | |
| S21 in power-down, highest from 3.1 to 10.6 GHz | sparam | -45.9 dB | -45.0 dB (fast_hot) | |

The first release's schematic figures and the input compression are in the
datasheet, from revision 246358f. The power-down figures on the schematic,
the attempts that led to the present enable stage, and the figures that
moved with it are in the design notes.

The modes bench runs one transient at 2.625 V through a 2 us supply ramp
with EN low, the reference coming and going in power-down, wake-ups with EN
and the reference in either order or together, 1 us of power-down, 20 us of
EN high without the reference, and the reference removed while EN is high.
The highest VCE is Q2's (1.476 V at slow_hot, 35 ns after EN falls) or Q1's
(1.454 V at fast_hot), and Qh stays under 0.89 V.

The core and its power-down mode are signed off on their own in the same CI
run (`signoff/core.toml`, SIGNOFF PASS): the kit's DRC finds no violation,
LVS matches the HBTs, the HV MOS and the rhigh resistors (76 devices and 13
ports), and the mirror ratio reads 10.04, 9.98 and 10.11 at tt, slow_cold
and fast_hot with VEEREF tied ideally, and 10.33 to 10.37 through 1.5 ohm,
the Kelvin line's estimate with margin. The core is 252.6 by 180.4 um.

Six planted faults are caught in that run:

- mirror_series, the Qref emitter strips joined in series (layout and
  schematic), takes Q1 to 8.26 mA at tt (row q1_current).
- le_unit_slip, Le written as 0.13p instead of 0.13n, takes the model's IIP3
  to -12.80 dBm at fast_cold (row iip3).
- powerdown_switch, the VCAS divider's lower power-down switch left out with
  the divider straight to VEE (layout and schematic), takes the power-down
  current to 12.83 uA at fast_hot (row powerdown_current), the only corner
  that catches it.
- divider_top, the divider's upper switch left out with CTOP on VCC (layout
  and schematic), puts 1.88 to 2.07 V across Q1 in power-down at every corner
  (row powerdown_vce).
- reference_path, the reference switch left out with REFPIN strapped to IREF
  (layout and schematic), lets 0.53 to 4.6 mA flow in power-down with the
  reference on, at every corner (row powerdown_reference_on).
- layout_base_leaf, a Q1 base leaf cut from its tree, fails LVS of the core.

The redrawn core puts the array at the core's right edge with a 38.4 um
TopMetal2 EMIT exit (0.02 nH, carried in xstrap), returns the Qref grounds on
the Kelvin port VEEREF, holds every current-carrying shape under the kit's
current-density limit at fast_hot, and keeps chip fill off the active block
with the kit's NoMetFiller marker (doc/design_notes.rst, "Drawn core"). The
reference switch, the senses and the clamp are drawn beside the reference
block and the X crossing (doc/design_notes.rst, "Drawn switch, senses and
clamp").

![core layout](doc/core_layout.png)

The corner crossings (`make crossings`, outside CI, last run on the first
release) and the design failures met on the way are in doc/design_notes.rst.

## Use

The project needs ngspice, Magic, netgen and KLayout, the IHP SG13G2 PDK under
`$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE` for the layout
script, Python 3 with venv, and the sign-off command `signoff`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in signoff/pending with its reason.

```
make             # the GDS, then every bench once at tt, printing its figures
make test        # the GDS, pytest, then signoff run on signoff/inirung.toml and signoff/core.toml
make gds         # build/gds/core.gds from layout/core.py
make layout-png  # doc/core_layout.png from the GDS
make crossings   # the short benches at the six corner crossings, into build/crossings
make views       # per-corner Touchstone, noise figure and model curves, into build/views
make datasheet   # the datasheet's plots, doc/datasheet_figures.rst and the modes (about 30 minutes)
make modes       # only the modes table and the wake-up plot of the datasheet
```

The Python environment (.venv, with numpy, scipy, scikit-rf, matplotlib and
pytest) is created on first use. `make` runs the benches in parallel and
fails only where a bench prints no figure, because `signoff sim` also exits 1
for rows that are unmet or pending. `.ci/run` calls `make`, then `make test`,
and prints signoff/pending. The GDS is built, never committed.

## Layout of the repository

| folder | contents |
|---|---|
| cells | circuits, one block a file |
| layout | the core's layout script and the script for its picture |
| benches | ngspice testbenches and the pin capacitance and model commands |
| crossings | the configuration of the corner crossings, run outside CI |
| rfmeas | measurement code: ngspice output and listing, S-parameters, K, noise figure, tones, compression, wake-up |
| lnamodel | the amplifier model: nodal circuit, blocks, Volterra IIP3, figures and budgets |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | pytest suite, with its inputs in tests/cases and the planted faults in tests/faults |
| doc | datasheet, design review, design notes, and the script that makes the datasheet's plots and tables |
