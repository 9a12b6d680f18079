# inirung

inirung is a 3.1 to 8 GHz ultra-wideband low-noise amplifier for the receive
path of a short-range UWB radio, on IHP SG13G2 at 2.5 V. It is a single-ended
npn13G2 cascode with inductive emitter degeneration. The input is a doubly
terminated bandpass LC ladder whose last section is the degenerated transistor
itself, so the real part of the base impedance, close to omegaT times Le,
terminates the ladder near 50 ohm across the band. The output drives a mixer
input (100 fF) with a 50 ohm port in parallel. The amplifier has no logic, so
no logic bench, reset test or digital flow applies.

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
               VRF ── Riso ── VBIAS ── bias mirror ── IREF   Le ── VEE          PEAK ── RL ── VCC
```

| cell | file | contents |
|---|---|---|
| core | cells/core.sp, layout/core.py | Q1 (ten npn13G2, Nx = 5), Cex, Q2 (one Nx = 10), output damping, VCAS divider, base-current compensated mirror (Qref, Qd, Qh) with its grounds on a Kelvin port VEEREF, Riso, RL, decoupling with its supply damping; the drawn cell |
| ladder | cells/ladder.sp | pad and wiring capacitance, Cc, L1, Lg |
| inductor | cells/inductor.sp | lumped spiral, Q = 10 at 5 GHz, 5 fF/nH at each end |
| lna | cells/lna.sp | top level (amplifier with HB tied to IREF); amplifier holds the ladder, the core, Le = 0.15 nH (0.02 nH of it the EMIT route inside the core) and Lpk = 2 nH, and ties the core's VEEREF to VEE at Le's ground end |
| model | lnamodel, benches/model.py | the amplifier as a nodal circuit, one function a block, with a Volterra IIP3; its two benches take the parameters from simulations of core and ladder at the corner |

The core's port HB is the base of the helper transistor Qh. The top level ties
it to IREF, and the loop bench opens the helper loop there.

| port | function |
|---|---|
| RFIN | RF input, 50 ohm |
| RFOUT | RF output, DC coupled to the mixer |
| VCC | 2.375 to 2.625 V |
| VEE | ground (never named GND, because ngspice grounds every node called gnd) |
| IREF | PTAT reference current, 670 uA at 27 C |
| EN | enable, CMOS levels of the VCC domain, high for active; low or floating powers the amplifier down (design notes, section "Power-down mode") |

## Results

The core is drawn (layout/core.py) and every bench of
`signoff/inirung.toml` simulates its extraction, capacitance only, with the
ladder and the inductors as schematic. The extracted and model columns come
from the `signoff run signoff/inirung.toml` that `.ci/run` made through
`make test` on a clean clone of revision 246358f. Its verdict is SIGNOFF PASS,
with signoff/pending empty. A second clean-clone CI run, of revision 85480bd
(which only drops unused parts of the model), passed with the same figures. signoff labels those figures "schematic" because
the ladder has no layout; its notes name the ladder as the only block
simulated from the schematic. The model figures come from the model bench in
the same run, on the extracted core. That bench has since been split into
`model`, the model's own figures, and `model_twotone`, the model against the
transistor two-tone. At tt they give the same figures as the single bench
(design notes, section "The model"). The schematic column and the input
compression come from the `signoff sim ... --samples 0` runs of
`make datasheet` at the same revision (`--schematic` simulates cells/core.sp
with no wire loads), except the supply, tone, loop and VCAS rows, whose
schematic figures come from `signoff sim ... --schematic` at revision
b1b068a, with the same circuit. The compression bench has no row, so
`signoff run` does not run it. Both columns are at tt (2.5 V, 27 C), and every corner is in the
datasheet.

| figure | bench | schematic, tt | extracted, tt | extracted, worst corner | limit |
|---|---|---|---|---|---|
| S21, lowest from 3.1 to 8 GHz | sparam | 13.96 dB | 13.65 dB | 12.66 dB (slow_hot) | at least 11 dB |
| S21 at 5 GHz | sparam | 16.09 dB | 15.90 dB | | |
| S11, highest from 3.1 to 8 GHz | sparam | -13.13 dB | -11.54 dB | -10.16 dB (slow_hot) | at most -8 dB |
| Rollett K, lowest from 0.1 to 30 GHz | sparam | 26.6 | 14.4 | 12.1 (slow_hot) | above 1 |
| abs(Delta), highest from 0.1 to 30 GHz | sparam | 0.733 | 0.733 | 0.745 (fast_hot) | below 1 |
| Rollett K, lowest from 0.1 to 100 GHz | sparam | 6.80 | 3.97 | 3.72 (slow_hot) | above 1 (stretch) |
| K with 50 pH of ground inductance | ground | 2.61 | 1.58 | 1.18 (fast_hot) | above 1 (project row) |
| abs(Delta) with 50 pH of ground inductance | ground | 0.733 | 0.733 | 0.745 (fast_hot) | below 1 (project row) |
| peak VCC impedance, 0.1 to 30 GHz | supply | 25.9 ohm | 25.8 ohm | 26.7 ohm (fast_cold) | at most 30 ohm (project row) |
| noise figure, highest from 3.1 to 8 GHz | noise | 1.56 dB | 1.67 dB | 2.45 dB (slow_hot) | at most 5 dB |
| noise figure at 4 GHz | noise | 1.19 dB | 1.22 dB | 1.63 dB (slow_hot) | at most 3.5 dB (stretch) |
| power gain at 5 GHz, -30 dBm, from a supply ramp | tone | 16.09 dB | 15.90 dB | 15.02 dB (slow_hot) | at least 11 dB |
| two-tone IIP3 at 3.4 GHz, transistors | twotone | 2.96 dBm | 2.73 dBm | -1.84 dBm (fast_cold) | at least -10 dBm (project row) |
| IIP3 at 3.4 GHz, model | model | | 3.23 dBm | -1.64 dBm (fast_cold) | at least -10 dBm |
| IIP3, model less transistor two-tone | model_twotone | | 0.51 dB | 0.53 dB (slow_hot) | within 1.5 dB (project row) |
| S21 at 5 GHz, model against transistors | model | | 0.05 dB | 0.06 dB (slow_hot) | at most 1 dB |
| input 1 dB compression at 3.4 GHz | compression | -5.49 dBm | -5.39 dBm | -7.05 dBm (slow_hot) | |
| supply power | bias | 18.86 mW | 18.86 mW | | at most 22 mW |
| supply power, ten mismatch samples | bias | | 21.34 mW | | at most 22 mW |
| S21, ten mismatch samples | sparam | | 13.20 dB | | at least 11 dB |
| Q1 current | bias | 6.71 mA | 6.71 mA | | 6.5 to 7.5 mA (project row) |
| VCAS | bias | 1.90 V | 1.90 V | | |
| VCE, highest at 2.625 V | bias | | 1.34 V | 1.44 V (fast_hot) | at most 1.5 V |
| VCE, lowest at 2.375 V and -40 C | bias | | 0.79 V | 0.79 V (fast_hot) | at least 0.6 V |
| helper loop phase margin | loop | 76.5 deg | 66.9 deg | 65.4 deg (fast_cold) | at least 45 deg |
| input pin capacitance | pincap | 29 fF | 29 fF | 29 fF | at most 300 fF |

The model explains the 10 dB between the plan's first-order IIP3 estimate
and the two-tone runs (doc/design_notes.rst, "What sets IIP3"). The planted
model fault, Le written as 0.145p instead of 0.145n, takes the model's IIP3
to -14.3 dBm at fast_cold in the faults check of that run (row iip3). On the
redrawn core the slip is written in the 0.13 nH xle and takes the model's
IIP3 to -12.81 dBm at fast_cold.

The same CI run signs off the core on its own (`signoff/core.toml`, SIGNOFF
PASS): the kit's DRC finds no violation, LVS matches 49 devices and 10 ports,
and the mirror ratio (Q1 current over a constant 670 uA IREF, from a supply
ramp) reads 9.99 to 10.11 at tt, slow_cold and fast_hot. The core is 247.8 by
180.4 um. Both planted faults are caught in that run: the Qref emitter strips
joined in series take Q1 to 8.28 mA (row q1_current), and a Q1 base leaf cut
from its tree fails LVS.

The core was then redrawn for silicon (revision 399663b): the array takes
the core's right edge with a 38.4 um TopMetal2 EMIT exit (0.02 nH, carried in
xstrap), the Qref grounds return on a Kelvin port VEEREF that the amplifier
ties to VEE at Le's ground end, every current-carrying shape is under the
kit's current-density limit at fast_hot, and a NoMetFiller marker keeps chip
fill off the active block. The core is now 252.6 by 180.4 um, and
`signoff run signoff/core.toml` passes with 49 devices and 11 ports matched
and the mirror ratio at 9.99 to 10.11 with VEEREF tied ideally and 10.32 to
10.37 through the Kelvin line's estimated 1.5 ohm. On the extraction of that
revision the worst S21 is 12.63 dB and the worst S11 -10.15 dB (slow_hot),
the worst noise figure 2.47 dB (slow_hot) and K with 50 pH of ground 1.074
(fast_hot). The figures of the table above that moved, and the estimates
behind the layout, are in doc/design_notes.rst ("Drawn core").

![core layout](doc/core_layout.png)

The corner crossings (`make crossings`, outside CI) and the design failures met
on the way are in doc/design_notes.rst.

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
make datasheet   # the datasheet's plots and doc/datasheet_figures.rst (about 25 minutes)
```

The Python environment (.venv, with numpy, scipy, scikit-rf, matplotlib and
pytest) is created on first use. `.ci/run` calls `make test` and prints
signoff/pending. The GDS is built, never committed.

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
