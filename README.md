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

Every figure below comes from the extracted core (capacitance only, lumped LO match and balun
around it), made by one whole sign-off run, `signoff run signoff/viedra.toml` under `make test`
on a clean clone on an 8-core machine. The table is the one that run writes
(build/signoff/viedra/spec/table.md), and "met" and "missed" are its words. The last four rows
are the project's own.

RESULTS_TABLE

QUAD_TABLE

Missed rows and parts not built yet stand in `signoff/pending` with their reasons. The largest
open item is double mixing: to meet the isolation and V_CE rows most of the LO power moved to the
CE bases, and the CB stage no longer adds conversion gain (Design failures, isolation attempts).

## Drawn core

![viedra_core layout](doc/plots/viedra_core_layout.png)

`layout/viedra_core.py` draws viedra_core from the kit's PCells into build/gds/viedra_core.gds
(`make gds`, a few seconds). Every device size stands in one table at the top of the script,
keyed by the schematic's instance names, and the script stops with an error when a unit count
differs from its floor plan. The quad is a CE row (T1/T2 units in the order 11 22 22 11 11 22 22
11 with a dummy at each end) under a CB row in which each T3/T4 unit stands over the CE unit of
its own half. The middle nodes and the tied CB base run on three lines between the rows, and
every stub crosses all three, so both halves see the same wiring. `signoff/viedra_core.toml`
(kind analog) holds DRC, LVS, the extraction and one row on the core alone, the quad's DC current
in each range (`benches/core_dc.sp`).

CORE_TABLE

## Getting started

The project needs the `signoff` command (the sign-off tool installed on the design machines),
ngspice 45, KLayout with its Python module and the IHP SG13G2 kit under `$PDK_ROOT`. The IP has
no logic, so there is no RTL, logic bench or digital flow. Two commands do all the set-up on a
fresh machine:

```
make conv    # installs the Python packages, then runs the conversion bench at tt and prints its figures
make test    # installs the Python packages, runs the unit tests, draws the core and runs `signoff run` on each configuration
```

`make test` is what CI runs (`.ci/run`). Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list
(`signoff/pending`), which the test command prints.

## Files

| Path | Contents |
|---|---|
| cir/viedra.spice | top level: core, LO match and RF balun |
| cir/viedra_core.spice | the drawn core: quad, IF buffer and bias mirror |
| cir/mixer_quad.spice | T1/T2 common emitter, T3/T4 common base, LO coupling, CE base resistors |
| cir/if_buffer.spice | 50 ohm terminations, npn13G2v followers, tails, IF coupling |
| cir/bias_mirror.spice | reference and range switch, replica loop, CB base bias, IF common mode |
| cir/lo_match.spice | LO match and split to LOE and LOB |
| cir/rf_balun.spice | transformer balun, tuning, common-mode trap, VCC feed |
| cir/inductor.spice | lumped inductor and transformer, Q = 15 at 140 GHz |
| layout/viedra_core.py | klayout script that draws the core (`make gds`) |
| layout/plot.py | picture of the drawn core (`make layout-plot`) |
| benches/ | ngspice decks, the shared port block (ports.inc), the measurement module (measure.py), the leak budget (leak_budget.py) and the crossed conditions (crossed.toml) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the measurements, the layout script and the leak budget, planted faults (tests/faults) |
| doc/ | datasheet, design review table, design failures, leak budget, crossed corners |

## Benches

| Bench | Deck | Drive | Prints | CPU, tt / slow_cold |
|---|---|---|---|---|
| conv | benches/conv.sp | LO 4 dBm, IF -30 dBm, each range from its own operating point, 42 ns, RANGE switched at 38.5 ns | cg_high_db, cg_low_db, power_high_mw, power_low_mw, vce_max_v (once a range), cg_drift_db, quad current, LO leak, 138 GHz common mode at RFP/RFN, npn13G2v peak | CPU_CONV |
| iso | benches/iso.sp | LO only, IF sources off, each range from its own operating point, 10 ns | isolation_high_db, isolation_low_db, drift | CPU_ISO |
| settle | benches/settle.sp | LO and IF off, RANGE toggled both ways through 1 kohm with 100 ps edges, 1.1 us after each | settle_ns (once a direction) | CPU_SETTLE |
| stab | benches/stab.sp | LO and IF off, a 10 mA, 2 ps kick at the LO port and at the RF port in separate runs, both ranges | ringdown_db at RF, LOE, LOB and the mean of RFP/RFN (16 values) | CPU_STAB |
| loop | benches/loop.sp | AC loop gain of the replica loop, broken at vsense by double injection, both ranges (schematic blocks) | pm_deg, iref_ua (once a range) | CPU_LOOP |
| balun | benches/balun.sp | AC at 138 and 140 GHz on the balun with a stand-in CB stage | zcm_ohm, cm_rejection_db, cm_leak_iso_db, gain and load | CPU_BALUN |
| fixed_leak | benches/fixed_leak.sp | AC at 138 GHz into the LO port of the whole IP, no mismatch, run with RFP and RFN swapped at the balun | fixed_leak_iso_db (the core alone), total_leak_iso_db | CPU_FIXED |

The RF figures come from measure.py, which takes a single-bin DFT of the RF port over whole
0.5 ns periods (conv at 36 to 38 ns against 26 to 28 ns for the drift row, iso at 9 to 10 ns).

## CI time

CI_TIME

## Longer runs

| Target | What it runs | Record |
|---|---|---|
| `make leak-budget` | one LO-only perturbation run per device kind at tt, both ranges, schematic, and the numpy prediction of the isolation rows | doc/leak_budget.rst |
| `make crossed` | loop, settle, balun, fixed_leak and conv at the crossed conditions of benches/crossed.toml, extracted core | doc/crossed_corners.rst |
| `make iso200` | iso over 200 mismatch samples at tt | not run yet (about 15 CPU hours) |
