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
                                          │ VEEREF (Kelvin) ── Le's ground   Le ── VEE   PEAK ── RL ── VCC
 core grounds: VEE exit (devices, VCAS and VCC cells beside Q2) and VEECAP (capacitor columns) ── Le's ground
 EN ──┬── ENB: reference switch xmpref, IREF hold, VCAS divider (xmptop, and xmncas through RUN)
      └── NAND with IREF ── RUNB: Qh collector feed and hold (QHC clamped at 2 VBE)
 VBIAS ── inverter ── LOWB: X held near VCC/2 until Q1 conducts; VCAS keep-alive always on
```

| cell | file | contents |
|---|---|---|
| core | cells/core.sp, layout/core.py | Q1 (ten npn13G2, Nx = 5), Cex, Q2 (one Nx = 10), output damping, VCAS divider, base-current compensated mirror (Qref, Qd, Qh) with its grounds on a Kelvin port VEEREF, Riso, RL, decoupling (capacitor columns on their own ground port VEECAP, and 2 pF VCAS and VCC cells beside Q2) with its supply damping, and the enable stage: the reference switch on the pin-side port REFPIN, the reference and bias senses, the power-down switches, the VCAS keep-alive, the X hold and the QHC clamp (HV MOS, rhigh and two npn13G2 diodes); the drawn cell |
| ladder | cells/ladder.sp | pad and wiring capacitance, Cc, L1, Lg |
| inductor | cells/inductor.sp | lumped spiral, Q = 10 at 5 GHz, 5 fF/nH at each end |
| lna | cells/lna.sp | top level (amplifier with HB tied to the core's IREF node, and EN); amplifier holds the ladder, the core, Le = 0.15 nH (0.02 nH of it the EMIT route inside the core) and Lpk = 2 nH, brings the pin IREF to the core's REFPIN, and carries the core's wiring that extraction cannot see: the Kelvin return (0.89 ohm) from VEEREF and the EMIT route's resistance beyond xstrap (0.096 ohm), both with the metals' temperature coefficient, 1.5 pH in the VEE exit and 45 pH in the VEECAP line (parameter wires: 1 typical, 2 the kit's highest metal and via resistance) |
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
ladder and the inductors as schematic, and with the core's wiring that the
extraction cannot see carried in the top level (the ground split, the Kelvin
return and the EMIT route, estimated from the drawn shapes in the design
notes). signoff labels the figures "schematic" because the ladder has no
layout, and its notes name the ladder as the only block simulated from the
schematic. Every figure below comes from the `signoff run
signoff/inirung.toml` that `.ci/run` made through `make test` on a clean
clone of revision 1829cd4, with HOME empty. The model figures come from the
`model` and `model_twotone` benches of the same run, on the extracted core.
Its verdict is SIGNOFF OPEN: every row is met at every corner except the four
rows of the band to 10.6 GHz, which have no bench yet and stand in
signoff/pending with the ESD pair. `.ci/run` took 2006 s (33.4 minutes) on
that clean clone, `make` running beside `make test`, past the 30-minute
aim; its compression bench at tt took 26 of signoff's 30 minutes (design
notes, "Compression bench with KLU").

| figure | bench | extracted, tt | extracted, worst corner | limit |
|---|---|---|---|---|
| S21, lowest from 3.1 to 8 GHz | sparam | 13.58 dB | 12.50 dB (slow_hot) | at least 11 dB |
| S21 at 5 GHz | sparam | 16.09 dB | | |
| S11, highest from 3.1 to 8 GHz | sparam | -11.72 dB | -10.26 dB (slow_hot) | at most -8 dB |
| Rollett K, lowest from 0.1 to 30 GHz | sparam | 4.09 | 3.71 (fast_hot) | above 1 |
| abs(Delta), highest from 0.1 to 30 GHz | sparam | 0.734 | 0.746 (fast_hot) | below 1 |
| Rollett K, lowest from 0.1 to 100 GHz | sparam | 2.55 | 2.29 (fast_cold) | above 1 (stretch) |
| K with 50 pH of ground inductance (mixer and port on the board ground), 0.1 to 30 GHz | ground | 1.51 | 1.26 (fast_hot) | above 1 (project row) |
| K with 50 pH of ground inductance (mixer and port on the board ground), 0.1 to 40 GHz | ground | 1.46 | 1.22 (fast_cold) | |
| abs(Delta) with 50 pH of ground inductance | ground | 0.734 | 0.746 (fast_hot) | below 1 (project row) |
| peak VCC impedance, 0.1 to 30 GHz | supply | 25.1 ohm | 26.2 ohm (fast_hot) | at most 30 ohm (project row) |
| noise figure, highest from 3.1 to 8 GHz | noise | 1.70 dB | 2.50 dB (slow_hot) | at most 5 dB |
| noise figure at 4 GHz | noise | 1.23 dB | 1.65 dB (slow_hot) | at most 3.5 dB (stretch) |
| power gain at 5 GHz, -30 dBm, from a supply ramp | tone | 16.08 dB | 15.13 dB (slow_hot) | at least 11 dB |
| two-tone IIP3 at 3.4 GHz, transistors | model_twotone (the twotone deck) | 2.36 dBm | -1.54 dBm (fast_cold) | at least -10 dBm (project row) |
| IIP3 at 3.4 GHz, model | model | 2.63 dBm | -1.38 dBm (fast_cold) | at least -10 dBm |
| IIP3, model less transistor two-tone | model_twotone | 0.27 dB | 0.28 dB (slow_hot) | within 1.5 dB (project row) |
| S21 at 5 GHz, model against transistors | model | 0.18 dB | 0.20 dB (fast_cold) | at most 1 dB |
| supply power, active | bias | 19.04 mW | | at most 22 mW |
| supply power, ten mismatch samples | bias | 20.23 mW | | at most 22 mW |
| S21, ten mismatch samples | sparam | 13.33 dB | | at least 11 dB |
| Q1 current | bias | 6.74 mA | | 6.5 to 7.5 mA (project row) |
| Q1 current, wiring at the kit's highest metal and via resistance | bias | 6.71 mA | | 6.5 to 7.5 mA (project row) |
| VCAS | bias | 1.90 V | | |
| VCE, highest at 2.625 V | bias | 1.31 V | 1.37 V (slow_cold) | at most 1.5 V |
| VCE, lowest at 2.375 V and -40 C | bias | 0.79 V | 0.78 V (slow_cold) | at least 0.6 V |
| helper loop phase margin | loop | 68.8 deg | 67.8 deg (fast_cold) | at least 45 deg |
| input pin capacitance | pincap | 29 fF | 29 fF | at most 300 fF |
| supply current in power-down, reference off | powerdown | 4.09 uA | 6.84 uA (fast_hot) | at most 10 uA |
| supply current in power-down, reference on | powerdown | 4.09 uA | 6.84 uA (fast_hot) | at most 10 uA |
| VCE in power-down, highest at 2.625 V | powerdown | 1.36 V | 1.41 V (fast_hot) | at most 1.5 V |
| VCE at any instant of the mode sequences, 2.625 V | modes | 1.42 V | 1.47 V (slow_hot) | at most 1.5 V |
| VCE at any instant of a 2 us supply ramp with EN high, 2.625 V | startup | 1.38 V | 1.44 V (slow_hot) | at most 1.5 V |
| supply current with EN high and no reference, 2.625 V | startup | 151 uA | 174 uA (fast_hot) | |
| wake-up to 0.2 dB and 2 deg at 5 GHz | wakeup | 44.1 ns | 58.1 ns (slow_cold) | at most 100 ns |
| wake-up with EN 1 us before the reference, from the reference | wakeup | 44.1 ns | 58.3 ns (slow_cold) | |
| wake-up after 1 us of power-down | wakeup | 40.9 ns | 52.7 ns (slow_cold) | |
| wake-up with EN 200 ns into the supply ramp | wakeup | 48.3 ns | 62.7 ns (slow_hot) | |
| S21 in power-down, highest from 3.1 to 10.6 GHz | sparam | -34.6 dB | -34.0 dB (fast_hot) | |

The first release's schematic figures and the input compression are in the
datasheet, from revision 246358f. The power-down figures on the schematic,
the attempts that led to the present enable stage, and the figures that
moved with it are in the design notes.

The modes bench runs one transient at 2.625 V through a 2 us supply ramp
with EN low, the reference coming and going in power-down, wake-ups with EN
and the reference in either order or together, 1 us of power-down, 20 us of
EN high without the reference, and the reference removed while EN is high.
The highest VCE is Q2's (1.465 V at slow_hot) or Q1's (1.461 V at
fast_hot), and Qh stays under 0.89 V. The startup bench ramps the supply
from 0 V in 2 us with EN high throughout, the reference flowing from the
start or arriving 1 us or 8 us after the ramp. The VCAS divider follows EN
alone, so VCAS follows the ramp and Q2 holds X one VBE under it; the highest
VCE is Q1's (1.437 V at slow_hot) or Q2's (1.423 V at slow_cold). EN high
without the reference therefore draws the divider's 0.13 to 0.17 mA.

The core and its power-down mode are signed off on their own in the same CI
run (`signoff/core.toml`, SIGNOFF PASS). The kit's DRC, as signoff runs it,
finds no violation. Two of the kit's rules that this run does not report on
the core, M2.e and LU.b, hold in a KLayout check run apart on the GDS (design
notes, "Layout failures met"). LVS matches the HBTs, the HV MOS and the rhigh
resistors (78 devices and 14 ports), and the mirror ratio reads 10.07 to
10.18 at tt, slow_cold and fast_hot with the Kelvin return and the EMIT route
tied ideally, at their typical estimates and at the kit's highest metal and
via resistance. The core is 301.2 by 180.4 um.

Six planted faults are caught in that run:

- mirror_series, the Qref emitter strips joined in series (layout and
  schematic), takes Q1 to 8.47 mA at tt (row q1_current).
- le_unit_slip, Le written as 0.13p instead of 0.13n, takes the model's IIP3
  to -12.34 dBm at fast_cold (row iip3).
- powerdown_switch, the VCAS divider's lower power-down switch left out with
  the divider straight to VEE (layout and schematic), takes the power-down
  current to 12.83 uA at fast_hot (row powerdown_current), the only corner
  that catches it.
- divider_top, the divider's upper switch left out with CTOP on VCC (layout
  and schematic), puts 1.88 to 2.07 V across Q1 in power-down at every corner
  (row powerdown_vce).
- reference_path, the reference switch left out with REFPIN strapped to IREF
  (layout and schematic), lets 0.53 to 4.65 mA flow in power-down with the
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

The core's own ground and wiring are carried in every bench. The capacitor
columns return on their own port VEECAP, and a 2 pF VCAS cell and a 2 pF VCC
cell stand beside Q2 and the load on a plate that leaves as VEE at the right
edge, beside EMIT and VEEREF, where Le's ground end lands. The top level
carries 45 pH in the VEECAP line, 1.5 pH in the VEE exit, the Kelvin return
and the EMIT route's resistance, each estimated from the drawn shapes, and
the Qref strips recentre the mirror. OUT and PEAK reach the top edge and BASE
the right edge, X lost its coupling to OUT in a trimmed crossing, and the
output damping resistor went from 100 to 166 ohm, which holds K with 50 pH of
ground above 1.2 at every corner with the mixer and the port on the board
ground. Every current-carrying shape is under 80 %
of its limit at fast_hot, by peak rather than an even split
(doc/design_notes.rst, "Core ground and wiring carried"). Carrying the split
shows a power-down isolation of -34 dB rather than the -45 dB that the one
ground node gave.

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
for rows that are unmet or pending. `.ci/run` runs `make` (three benches at
a time) beside `make test`, and prints signoff/pending. The GDS is built, never committed.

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
