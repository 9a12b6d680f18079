# inirung

inirung is a 3.1 to 8 GHz ultra-wideband low-noise amplifier for the receive
path of a short-range UWB radio, on IHP SG13G2 at 2.5 V. It is a single-ended
npn13G2 cascode with inductive emitter degeneration. The input is a doubly
terminated bandpass LC ladder whose last section is the degenerated transistor
itself, so the real part of the base impedance, close to omegaT times Le,
terminates the ladder near 50 ohm across the band. The output drives a mixer
input (100 fF) with a 50 ohm port in parallel.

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
| core | cells/core.sp, layout/core.py | Q1 (ten npn13G2, Nx = 5), Cex, Q2 (one Nx = 10), output damping, VCAS divider, base-current compensated mirror (Qref, Qd, Qh), Riso, RL, decoupling with its supply damping; the drawn cell |
| ladder | cells/ladder.sp | pad and wiring capacitance, Cc, L1, Lg |
| inductor | cells/inductor.sp | lumped spiral, Q = 10 at 5 GHz, 5 fF/nH at each end |
| lna | cells/lna.sp | top level (amplifier with HB tied to IREF); amplifier holds the ladder, core, Le = 0.15 nH (0.035 nH of it the EMIT strap) and Lpk = 2 nH |

The core's port HB is the base of the helper transistor Qh. The top level ties
it to IREF, and the loop bench opens the helper loop there.

| port | function |
|---|---|
| RFIN | RF input, 50 ohm |
| RFOUT | RF output, DC coupled to the mixer |
| VCC | 2.375 to 2.625 V |
| VEE | ground (never named GND, because ngspice grounds every node called gnd) |
| IREF | PTAT reference current, 700 uA at 27 C |

## Results

All figures come from the schematic (no layout is drawn yet), in the run
`signoff run signoff/inirung.toml` that `.ci/run` made through `make test` on a
clean clone of this revision. The table gives the tt corner (2.5 V, 27 C). The
verdict of that run is SIGNOFF OPEN, because the model rows wait for the model
(see signoff/pending).

| figure | bench | tt | limit |
|---|---|---|---|
| S21, lowest from 3.1 to 8 GHz | sparam | 14.30 dB | at least 11 dB |
| S21 at 5 GHz | sparam | 16.28 dB | |
| S11, highest from 3.1 to 8 GHz | sparam | -13.38 dB | at most -8 dB |
| Rollett K, lowest from 0.1 to 30 GHz | sparam | 1.63 | above 1 |
| abs(Delta), highest from 0.1 to 30 GHz | sparam | 0.733 | below 1 |
| noise figure, highest from 3.1 to 8 GHz | noise | 1.55 dB | at most 5 dB |
| noise figure at 4 GHz | noise | 1.18 dB | at most 3.5 dB (stretch) |
| power gain at 5 GHz, -30 dBm, from a supply ramp | tone | 16.27 dB | at least 11 dB |
| two-tone IIP3 at 3.4 GHz | twotone | 2.32 dBm | at least -10 dBm (project row) |
| supply power | bias | 19.68 mW | at most 22 mW |
| Q1 current | bias | 7.01 mA | 6.5 to 7.5 mA (project row) |
| VCAS | bias | 1.90 V | |
| helper loop phase margin | loop | 76.4 deg at 318 MHz | at least 45 deg |
| input pin capacitance | pincap | 29 fF | at most 300 fF |

Over the five corners, the same run gives S21 of at least 13.36 dB, S11 of at
most -11.56 dB, a noise figure of at most 2.26 dB and K of at least 1.30 (all
at slow_hot), an IIP3 of at least -1.21 dBm (fast_cold), a power gain at 5 GHz
of at least 15.41 dB (slow_hot), a phase margin of at least 75.8 deg
(slow_cold), and VCE from 0.79 to 1.44 V at the supply and temperature
extremes. Under ten mismatch samples at tt, the supply power stays at or below
21.28 mW and S21 at or above 14.14 dB.

## Use

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with
venv, and the sign-off command `signoff`. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending with its reason.

```
make          # every bench once at tt, printing its figures
make test     # pytest, then signoff run signoff/inirung.toml
```

Both commands create the Python environment (.venv, with numpy, scipy,
scikit-rf, matplotlib and pytest) on first use. `.ci/run` calls `make test`
and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| cells | circuits, one block a file |
| benches | ngspice testbenches and the pin capacitance command |
| rfmeas | measurement code: ngspice output, S-parameters, K, noise figure, tones |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | pytest suite, with its inputs in tests/cases |
| doc | design review and design notes |
