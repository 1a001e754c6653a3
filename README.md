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
(build/signoff/viedra/spec/table.md), and "met" and "missed" are its words. The model rows
compare the Python model with the extracted core (Datasheet, Model), and the last five rows are
the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, high range, typical corner | at least -6 | 0.78252 | dB | tt | 0.78252 | 0.78252 | met |
| Conversion gain, high range | at least -6 | -4.4144 | dB | slow_hot | -4.4144 | 4.8627 | met |
| Conversion gain, low range | at least -12 | -5.8038 | dB | slow_hot | -5.8038 | 4.7344 | met |
| Highest collector-emitter voltage of any npn13G2 under full LO drive, both ranges | at most 1.4 | 1.2269 | V | fast_hot | 1.1358 | 1.2269 | met |
| LO-to-RF isolation, high range, IF off, mean minus 3 sigma over mismatch | at least 30 | 30.766 | dB | tt, 3sigma of 16 samples | 30.766 | 52.891 | met |
| LO-to-RF isolation, low range, IF off, mean minus 3 sigma over mismatch | at least 30 | 34.025 | dB | tt, 3sigma of 16 samples | 34.025 | 54.436 | met |
| Supply power, high range, LO and IF on | at most 42 | 35.685 | mW | tt | 35.685 | 35.685 | met |
| Supply power, low range, LO and IF on | at most 29 | 24.315 | mW | tt | 24.315 | 24.315 | met |
| Range switch to core bias current within 2% of final, LO and IF off, both directions | at most 200 | 97.376 | ns | slow_hot | 31.73 | 97.376 | met |
| Phase margin of the bias replica loop, both ranges | at least 45 | 72.539 | deg | fast_cold | 72.539 | 112.97 | met |
| RF port ring-down after a kick, late window over early window, LO and IF off, both ranges | at most -40 | -113.18 | dB | slow_hot | -223.32 | -113.18 | met |
| Model against transistors on conversion gain, both ranges | at most 1 | 0.2002 | dB | fast_cold | 0.033451 | 0.2002 | met |
| Output 1 dB compression point, high range (model) | at least -12 | -11.234 | dBm | slow_hot | -11.234 | -0.62004 | met (stretch) |
| Conversion gain settled: windows 10 ns apart agree, both ranges | at most 0.05 | 0.029736 | dB | fast_hot | 0.001064 | 0.029736 | met |
| Common-mode impedance of the balun at each collector, 138 GHz | at most 10 | 2.9221 | ohm | slow_hot | 2.3503 | 2.9221 | met |
| Isolation ceiling set by the balun's own common-mode leak, 12 mA a collector, perfect matching | at least 30 | 41.669 | dB | fast_cold | 41.669 | 43.563 | met |
| Fixed LO leak of the core alone at 138 GHz, no mismatch, half the difference of runs with RFP and RFN swapped at the balun, both ranges | at least 40 | 42.256 | dB | fast_cold | 42.256 | 53.119 | met |
| Lead of the CB stage's base-emitter LO drive over the CE stage's at 138 GHz, both ranges | at least -60, at most -15 | -33.043 | deg | fast_cold | -41.513 | -33.043 | met |

Supply power, quad current and peak V_CE with the LO and IF on, from the same run (conv, 36 to
38 ns, peak V_CE over each whole run), and the reference current from the loop bench's
operating point (schematic blocks):

| Corner | Power high / low (mW) | Quad current high / low (mA) | Peak V_CE high / low (V) | Reference high / low (uA) |
|---|---|---|---|---|
| tt | 35.7 / 24.3 | 13.2 / 9.0 | 1.201 / 1.173 | 83.8 / 52.9 |
| slow_cold | 28.5 / 19.6 | 11.5 / 8.0 | 1.160 / 1.136 | 67.8 / 42.6 |
| slow_hot | 26.0 / 17.8 | 9.9 / 6.7 | 1.198 / 1.146 | 66.1 / 42.7 |
| fast_cold | 51.3 / 36.4 | 18.7 / 13.5 | 1.209 / 1.203 | 106.4 / 65.8 |
| fast_hot | 45.7 / 31.1 | 15.8 / 10.6 | 1.227 / 1.203 | 102.0 / 64.9 |

Power is judged at tt only. The 16 isolation samples (iso, fixed seeds, tt) spread from 37.1 to
49.6 dB in the high range (median 41.2 dB, sigma 3.7 dB) and from 39.1 to 50.4 dB in the low
range (median 43.9 dB, sigma 3.4 dB). The high-range row is met by 0.8 dB on this one set of
seeds. `make iso200` ran 200 samples of the same bench: the mean minus 3 sigma is 30.02 dB in
the high range and 33.64 dB in the low range (Datasheet, LO leakage and isolation), so the
high range meets the release bar with no margin.

The Python model (`model/`, Datasheet, Model) builds each stage's switched gm as a rectangle
from block runs on the extracted core at every corner and combines the two stages by equation
3.5 of the thesis on D-band up-conversion mixers. It agrees with the transistors of the same run
within 0.20 dB. The CB stage's own product is 0.17 to 0.25 of the output current, so double
mixing is only partly realised, and the model's compression comes about 2 dB late. Missed rows,
caveats and parts not built yet stand in `signoff/pending` with their reasons.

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

The core's own run (`signoff run signoff/viedra_core.toml`, same CI run) ends in SIGNOFF PASS:
DRC clean, LVS matched, and its row met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quad DC current at its operating point, LO and IF ports terminated, both ranges | at least 6.3, at most 20.7 | 6.9362 | mA | slow_hot | 6.9362 | 18.864 | met |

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
| model/viedra_model.py | the Python model: switched gm of each stage as a rectangle, equation 3.5, compression, LO leakage |
| model/characterise.py | the block runs on the extracted core behind the `model` and `lo_phase` benches |
| layout/viedra_core.py | klayout script that draws the core (`make gds`) |
| layout/plot.py | picture of the drawn core (`make layout-plot`) |
| benches/ | ngspice decks, the shared port block (ports.inc), the measurement module (measure.py), the leak budget (leak_budget.py) and the crossed conditions (crossed.toml) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the measurements, the model, the layout script and the leak budget, planted faults (tests/faults) |
| doc/ | datasheet, design review table, design failures, leak budget, crossed corners, plots and their script |

## Benches

| Bench | Deck | Drive | Prints | CPU, tt / slow_cold |
|---|---|---|---|---|
| conv | benches/conv.sp | LO 4 dBm, IF -30 dBm, each range from its own operating point, 42 ns, RANGE switched at 38.5 ns | cg_high_db, cg_low_db, power_high_mw, power_low_mw, vce_max_v (once a range), cg_drift_db, quad current, LO leak, 138 GHz common mode at RFP/RFN, npn13G2v peak, RF tones at 136, 138, 140 and 276 GHz | 9.0 / 10.5 min |
| iso | benches/iso.sp | LO only, IF sources off, each range from its own operating point, 10 ns | isolation_high_db, isolation_low_db, drift | 2.1 to 2.6 min a sample |
| settle | benches/settle.sp | LO and IF off, RANGE toggled both ways through 1 kohm with 100 ps edges, 1.1 us after each | settle_ns (once a direction) | 3 / 4 s |
| stab | benches/stab.sp | LO and IF off, a 10 mA, 2 ps kick at the LO port and at the RF port in separate runs, both ranges | ringdown_db at RF, LOE, LOB and the mean of RFP/RFN (16 values) | 63 / 82 s |
| loop | benches/loop.sp | AC loop gain of the replica loop, broken at vsense by double injection, both ranges (schematic blocks) | pm_deg, iref_ua (once a range) | 1 / 1 s |
| balun | benches/balun.sp | AC at 138 and 140 GHz on the balun with a stand-in CB stage | zcm_ohm, cm_rejection_db, cm_leak_iso_db, gain and load | below 1 s |
| fixed_leak | benches/fixed_leak.sp | AC at 138 GHz into the LO port of the whole IP, no mismatch, run with RFP and RFN swapped at the balun | fixed_leak_iso_db (the core alone), total_leak_iso_db | 2 / 3 s |
| model | `python3 model/characterise.py model` | each range from its own operating point: LO 4 dBm, IF -30 dBm for 4 ns with small probe currents into the middle nodes, then in the high range IF steps up to -1 dBm; an AC run of the balun | cg_error_db (once a range), op1db_dbm, op1db_transistor_dbm, each stage's alpha and g_max, the CB share, carry and gm lead, the model's gain and isolation | 104 / 126 s |
| lo_phase | `python3 model/characterise.py phase` | LO only, 2 ns a range | cb_drive_deg (once a range) | 26 / 31 s |

The RF figures come from measure.py, which takes a single-bin DFT of the RF port over whole
0.5 ns periods (conv at 36 to 38 ns against 26 to 28 ns for the drift row, iso at 9 to 10 ns).

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, rebuilds with
`make gds` and runs its row on at every corner. Its first lines say that it is a deliberate
test bug.

| Fault | Slip | Row that catches it | Caught in the run above |
|---|---|---|---|
| settle_mim_10x | the bias loop's compensation MIM drawn ten times too large, schematic and layout | settle | yes: 564 ns at slow_hot, 8 of 10 values over 200 ns |
| layout_rfp_beside_loe | one collector line routed beside LOE in the drawn core | fixed_leak | yes: 15.3 to 18.4 dB at every corner |
| lob_inductor_slip | the LOB inductor of the LO match entered as 15 pH for 150 pH | cb_drive_phase | yes: a lead of 56 to 66 deg at every corner |

## CI time

The whole CI (`/usr/bin/time bash .ci/run` on a clean clone of commit 700ffec with a copy of
shared/ beside it and an empty HOME, on this 8-core machine, with nothing else running) took
29.8 minutes of wall time and 109.3 CPU minutes (6509.8 s user, 48.3 s system), inside the
budget of 150 and the ceiling of 200. It ran 80 unit tests, which passed, and ended in SIGNOFF
PASS for viedra and for viedra_core. Earlier whole runs on 7eefc93 (31.0 minutes, 113.9 CPU
minutes) and a816424 (30.9 minutes, 112.8 CPU minutes) wrote the same figures (values.csv
identical). Every figure in this README comes from these runs, apart from the 200-sample
isolation run. `make test` runs at most four simulations at once, because a run on shared cores
takes more CPU time the more runs share them, so on a 2-core machine the same CI should take
about an hour. The CPU times in the Benches table are the wall times of the single-thread runs
in the run on 7eefc93, four at a time. Its faults check, which builds the three patched copies
and reruns their rows at every corner, took 170 s of wall time (172 s on 700ffec).

## Longer runs

| Target | What it runs | Record |
|---|---|---|
| `make leak-budget` | one LO-only perturbation run per device kind at tt, both ranges, schematic, and the numpy prediction of the isolation rows | doc/leak_budget.rst |
| `make crossed` | loop, settle, balun, fixed_leak and conv at the crossed conditions of benches/crossed.toml, extracted core | doc/crossed_corners.rst |
| `make iso200` | iso over 200 mismatch samples at tt, extracted core | doc/datasheet.rst (LO leakage and isolation) |
| `make plots` | the datasheet's plots from a finished sign-off run and the iso200 run | doc/plots |
