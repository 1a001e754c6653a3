# Viedra

Viedra is a D-band up-conversion mixer IP on IHP SG13G2. It takes a 2 GHz differential IF and
puts out the 140 GHz upper sideband into 50 ohm, from a 138 GHz LO of 4 dBm. The LO drives a
balanced npn13G2 cascode in common mode, so both the common-emitter and the common-base stage
mix (double mixing) while the LO cancels at the differential output. One pin (RANGE) selects a
high-linearity or a low-power bias range. The IP runs from 1.9 to 2.1 V over -40 to 85 C.

```
                      LO 138 GHz, 50 ohm
                           |
                      [lo_match]                 lumped, inductor Q = 15
                        |      |
                       LOE    LOB
    +-------------------|------|----------------------+
    |  viedra_core      v      v                      |
IFP-+->[if_buffer]--->[mixer_quad]--RFP,RFN-----------+-->[rf_balun]--> RF 140 GHz, 50 ohm
IFN-+->     ^             ^   ^                       |      ^ centre tap, CM trap
    |       |   IF CM     |   | CE base current,      |      VCC
RANGE->[bias_mirror]------+---+ CB base bias          |
    +-------------------------------------------------+
```

## Results

RESULTS_TABLE

## Getting started

The project needs the `signoff` command (the sign-off tool installed on the design machines),
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands do all the set-up on a fresh
machine:

```
make conv    # installs the Python packages, then runs the conversion bench at tt and prints its figures
make test    # installs the Python packages, runs the unit tests and `signoff run` on each configuration
```

`make test` is what CI runs (`.ci/run`). Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list
(`signoff/pending`), which the test command prints.

## Files

| Path | Contents |
|---|---|
| cir/viedra.spice | top level: core, LO match and RF balun |
| cir/viedra_core.spice | the drawn core: quad, IF buffer, bias mirror and estimated wire loads |
| cir/mixer_quad.spice | T1/T2 common emitter, T3/T4 common base, LO coupling, CE base resistors |
| cir/if_buffer.spice | 50 ohm terminations, npn13G2v followers, tails, IF coupling |
| cir/bias_mirror.spice | reference and range switch, replica loop, CB base bias, IF common mode |
| cir/lo_match.spice | LO match and split to LOE and LOB |
| cir/rf_balun.spice | transformer balun, tuning, common-mode trap, VCC feed |
| cir/inductor.spice | lumped inductor and transformer, Q = 15 at 140 GHz |
| cir/core_wires.spice | estimated wire loads of the undrawn core |
| benches/ | ngspice decks and the measurement module (measure.py) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, planted faults (tests/faults) |
| doc/ | datasheet, design review table, design failures |

## Benches

BENCH_TABLE
