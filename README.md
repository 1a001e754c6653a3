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

Every figure below comes from the extracted core (capacitance only, with the lumped LO match,
feed lines and balun around it), made by one whole sign-off run, `signoff run
signoff/viedra.toml` under `make test` on a clean clone of commit b25cf61 on an 8-core machine.
The RF benches ran through `benches/wired.py --bare`, so on the extraction without its wiring
(Drawn core, below). The table is the one that run writes (build/signoff/viedra/spec/table.md),
and "met" and "missed" are its words, but for the note added to the model row's status. The run
ends in SIGNOFF OPEN: both isolation rows are missed and stand on the pending list. The model
rows compare the Python model with the extracted core (Datasheet, Model), and the last eight rows
are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, high range, typical corner | at least -6 | 1.4323 | dB | tt | 1.4323 | 1.4323 | met |
| Conversion gain, high range | at least -6 | -4.337 | dB | slow_hot | -4.337 | 5.5561 | met |
| Conversion gain, low range | at least -12 | -6.0573 | dB | slow_hot | -6.0573 | 5.7164 | met |
| Highest collector-emitter voltage of any npn13G2 under full LO drive, both ranges | at most 1.4 | 1.2353 | V | fast_cold | 1.156 | 1.2353 | met |
| LO-to-RF isolation, high range, IF off, mean minus 3 sigma over mismatch | at least 30 | 17.512 | dB | tt, 3sigma of 16 samples | 17.512 | 66.732 | missed |
| LO-to-RF isolation, low range, IF off, mean minus 3 sigma over mismatch | at least 30 | 18.042 | dB | tt, 3sigma of 16 samples | 18.042 | 70.852 | missed |
| Supply power, high range, LO and IF on | at most 42 | 35.855 | mW | tt | 35.855 | 35.855 | met |
| Supply power, low range, LO and IF on | at most 29 | 24.373 | mW | tt | 24.373 | 24.373 | met |
| Range switch to core bias current within 2% of final, LO and IF off, both directions | at most 200 | 101.59 | ns | slow_hot | 24.651 | 101.59 | met |
| Phase margin of the bias replica loop, both ranges | at least 45 | 72.54 | deg | fast_cold | 72.54 | 112.97 | met |
| RF port ring-down after a kick, late window over early window, LO and IF off, both ranges | at most -40 | -116.78 | dB | slow_hot | -239.96 | -116.78 | met |
| Model against transistors on conversion gain, both ranges | at most 1 | 0.32198 | dB | fast_cold | 0.026472 | 0.32198 | met against the block runs at 2 to 4 ns; missed against the settled gain: 1.04 dB at slow_hot, low range (whole CI run on commit 1c8faa2), pending model_settling |
| Output 1 dB compression point, high range (model) | at least -12 | -10.773 | dBm | slow_hot | -10.773 | 0.65335 | met (stretch) |
| Conversion gain settled: windows 10 ns apart agree, both ranges | at most 0.05 | 0.036556 | dB | slow_cold | 0.00085722 | 0.036556 | met |
| Common mode at the collectors at half the LO frequency, 69 GHz, under full LO drive, both ranges | at most 1 | 0.0024482 | mV | fast_cold | 3.54e-05 | 0.0024482 | met |
| Common-mode impedance of the balun at each collector, 138 GHz | at most 10 | 2.3624 | ohm | slow_hot | 1.2599 | 2.3624 | met |
| Isolation ceiling set by the balun's own common-mode leak, 12 mA a collector, perfect matching | at least 30 | 49.74 | dB | fast_cold | 49.74 | 57.775 | met |
| Fixed LO leak of the core alone at 138 GHz, no mismatch, half the difference of runs with RFP and RFN swapped at the balun, both ranges | at least 40 | 51.924 | dB | fast_cold | 51.924 | 57.597 | met |
| Lead of the CB stage's base-emitter LO drive over the CE stage's at 138 GHz, both ranges | at least -60, at most -15 | -56.29 | deg | slow_cold | -56.29 | -43.694 | met |
| Largest LO-path resistance of the drawn core, LO pin or LO MIM to its farthest device, high-end vias (layout estimate) | at most 12 | 7.0254 | ohm | tt | 7.0254 | 7.0254 | met |
| Largest RF-path resistance of the drawn core, farthest device to its pin, high-end vias (layout estimate) | at most 14 | 9.2084 | ohm | tt | 9.2084 | 9.2084 | met |

Supply power, quad current and peak V_CE with the LO and IF on, from the same run (conv, 36 to
38 ns, peak V_CE over each whole run at the units' own terminals), and the reference current
from the loop bench's operating point (schematic blocks):

| Corner | Power high / low (mW) | Quad current high / low (mA) | Peak V_CE high / low (V) | Reference high / low (uA) |
|---|---|---|---|---|
| tt | 35.9 / 24.4 | 13.3 / 9.0 | 1.207 / 1.174 | 83.8 / 52.9 |
| slow_cold | 28.5 / 19.4 | 11.5 / 7.9 | 1.185 / 1.156 | 67.8 / 42.6 |
| slow_hot | 25.9 / 17.7 | 9.9 / 6.7 | 1.222 / 1.165 | 66.1 / 42.7 |
| fast_cold | 51.7 / 36.0 | 18.9 / 13.3 | 1.235 / 1.200 | 106.4 / 65.8 |
| fast_hot | 46.4 / 31.6 | 16.1 / 10.9 | 1.229 / 1.187 | 102.0 / 64.9 |

Power is judged at tt only. The 16 isolation samples (iso, fixed seeds, tt) spread from 33.4 to
59.0 dB in the high range (median 39.8 dB, sigma 8.2 dB) and from 35.5 to 68.2 dB in the low
range (median 42.1 dB, sigma 8.8 dB), so the mean minus 3 sigma is 17.5 and 18.0 dB against the
specification's 30 dB. Before the RF crossing was made symmetric they read 21.8 and 22.9 dB. The
symmetric core's random leak runs nearly along one line, which widens the spread (Design
failures, Isolation rows missed on the RF floor plan). `make iso200` has not been run on the
redrawn core.

The Python model (`model/`, Datasheet, Model) builds each stage's switched gm as a rectangle
from block runs on the extracted core at every corner and combines the two stages by equation
3.5 of the thesis on D-band up-conversion mixers. It agrees with the transistors of the same run
within 0.32 dB, read 2 to 4 ns after the LO starts; against the settled gain it differs by up to
1.04 dB (slow_hot, low range, whole CI run on commit 1c8faa2), past the specification's 1 dB
(pending row model_settling). The CB stage's own product is 0.22 to 0.29 of the output current,
so double mixing is only partly realised, and the model's compression comes 1.7 to 3.6 dB late
(whole CI run on commit 1c8faa2).
Missed rows, caveats and parts not built yet stand in `signoff/pending` with their reasons.

## Drawn core

![viedra_core layout](doc/plots/viedra_core_layout.png)

![RF paths of the quad](doc/plots/viedra_quad_rf.png)

`layout/viedra_core.py` draws viedra_core from the kit's PCells into build/gds/viedra_core.gds
(`make gds`, a few seconds), with a wiring report beside it (build/gds/viedra_core_wiring.json).
Every device size stands in one table at the top of the script, keyed by the schematic's
instance names, and the script stops with an error when a unit count differs from its floor plan
or when a drawn DC path is short of its current.

The kit's rule LU.b asks that every part of N+ Activ outside the NWell stand within 20 um of a
substrate tie. The kit's deck, as the sign-off runs it, passes a whole Activ shape once any part of
it is that close, so it does not see a long finger whose far end is too far. A tie column
therefore runs down each side of the IF tail NMOS (xntp and xntn, two fingers of 77.5 um each),
and the script stops with an error when an NMOS that reaches deeper than 20 um lacks a tie on
either side. A KLayout script run here by hand, outside CI and not committed, on the layout of
commit b25cf61 (N+ Activ outside the NWell, less the ties grown by 20 um) found no part of N+ Activ
farther than that.

The quad is one row of sixteen cascode columns at the core's top edge (second picture: TopMetal2
in orange, TopMetal1 in red, the Metal1 and Metal2 ground plane in grey). T2 and T4 stand where T1
and T3 stand mirrored about the axis, so both halves have exactly mirrored wiring. Each CE base
has its own LO MIM under it, fed from the LOE pin on the axis by a TopMetal1 binary tree that gives
every unit the same path. The CB collectors climb to a TopMetal2 high bus and a TopMetal1 low bus a
net in each half. The buses cross once on the axis, where each net changes layer once through two
TopVia2, so rfp and rfn carry equal wiring (4.54 ohm and 49.2 pH each to the farthest unit, layout estimate
of the wiring report). RFP
and RFN leave at the top edge where the balun sits, with a vss pin between them for the return of
the balun's centre-tap trap. The CE emitters drop into a
ground plane under the MIMs and the tree, with the VSS pin beside the LO pins. The IF buffer, the
bias mirror and the decoupling MIMs stand left of the quad and reach it by DC and IF lines only.
doc/wiring.rst gives the floor plan, the current density of every DC path, the resistance and
inductance of every RF path, the wiring ladders that the report gives for every net of the quad
and for the side block's supply and bias lines, and the records made on them.

The RF benches run through `benches/wired.py`, which inserts those ladders into signoff's own
extraction and runs the bench's plain deck on the result, because no extraction that signoff
accepts can carry inductance (pending row wired_core). The LO match and the balun are not yet
retuned on the wired core: scratch runs of the retune missed either the gain at slow_hot or the
peak V_CE at fast_cold (Design failures, Networks on the wired core). Until they meet both, the
benches run with `--bare`, on the extraction without its wiring, and every figure below is the
bare extraction's (pending row wired_networks).

`signoff/viedra_core.toml` (kind analog) holds DRC, LVS, the extraction and one row on the core
alone, the quad's DC current in each range (`benches/core_dc.sp`).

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
| cir/viedra.spice | top level: core, LO match, feed lines and RF balun |
| cir/feeds.spice | lines from the core's LO and RF pins to the LO match and the balun |
| cir/viedra_core.spice | the drawn core: quad, IF buffer and bias mirror |
| cir/mixer_quad.spice | T1/T2 common emitter, T3/T4 common base, LO coupling, CE base resistors |
| cir/if_buffer.spice | 50 ohm terminations, npn13G2v followers, tails, IF coupling |
| cir/bias_mirror.spice | reference and range switch, replica loop, CB base bias, IF common mode |
| cir/lo_match.spice | LO match and split to LOE and LOB |
| cir/rf_balun.spice | transformer balun, tuning, common-mode trap, VCC feed |
| cir/inductor.spice | lumped inductor and transformer, Q = 15 at 140 GHz |
| model/viedra_model.py | the Python model: switched gm of each stage as a rectangle, equation 3.5, compression, LO leakage |
| model/characterise.py | the block runs on the extracted core behind the `model` and `lo_phase` benches |
| layout/viedra_core.py | klayout script that draws the core and writes its wiring report (`make gds`) |
| layout/wiring.py | the kit's wiring figures, inductance formulas, current-density check, and the `wiring` bench's command |
| layout/plot.py | pictures of the drawn core and of the quad's RF paths (`make layout-plot`) |
| benches/wired.py | back-annotation of the RF benches: inserts the layout report's wiring ladders into signoff's extraction and runs a plain deck on the result |
| benches/ | ngspice decks, the shared port block (ports.inc), the measurement module (measure.py), the leak budget (leak_budget.py), the crossed conditions (crossed.toml), the wiring records (wiring_runs.py, wired_rc.py) and the step-cost probe (step_probe.sp) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the measurements, the model, the layout script, the wiring script, the wiring figures and records and the leak budget, planted faults (tests/faults) |
| doc/ | datasheet, wiring of the drawn core, design review table, design failures, leak budget, crossed corners, plots and their script |

## Benches

conv, iso, stab and fixed_leak are command benches that run their plain decks through
`benches/wired.py`, with `--bare` until the networks are retuned on the wired core. The model and
lo_phase call the same step from model/characterise.py. The CPU column gives the wall span of each
single-thread run folder in the CI run on commit 4ae195d, four run at a time.

| Bench | Deck | Drive | Prints | CPU, tt / slow_cold |
|---|---|---|---|---|
| conv | benches/conv.sp | LO 4 dBm, IF -30 dBm, each range from its own operating point, 42 ns, RANGE switched at 38.5 ns | cg_high_db, cg_low_db, power_high_mw, power_low_mw, vce_max_v (once a range, at the units' terminals), cg_drift_db, quad current, LO leak, 138 GHz and 69 GHz common mode at RFP/RFN, npn13G2v peak, RF tones at 136, 138, 140 and 276 GHz | 10.6 / 10.5 min |
| iso | benches/iso.sp | LO only, IF sources off, each range from its own operating point, 10 ns | isolation_high_db, isolation_low_db, drift | 2.4 to 2.8 min a sample |
| settle | benches/settle.sp | LO and IF off, RANGE toggled both ways through 1 kohm with 100 ps edges, 1.1 us after each | settle_ns (once a direction) | 5 / 5 s |
| stab | benches/stab.sp | LO and IF off, a 10 mA, 2 ps kick at the LO port and the middle node midp in one run and at the RF port and the RFP pin in the other, both ranges | ringdown_db at RF, LOE, LOB, the mean of RFP/RFN and the middle nodes midp against midn (20 values) | 97 / 95 s |
| loop | benches/loop.sp | AC loop gain of the replica loop, broken at vsense by double injection, both ranges (schematic blocks) | pm_deg, iref_ua (once a range) | 3 / 2 s |
| balun | benches/balun.sp | AC at 138 and 140 GHz on the balun with a stand-in CB stage | zcm_ohm, cm_rejection_db, cm_leak_iso_db, gain and load | below 1 s |
| fixed_leak | benches/fixed_leak.sp | AC at 138 GHz into the LO port of the whole IP, no mismatch, run with RFP and RFN swapped at the balun | fixed_leak_iso_db (the core alone), total_leak_iso_db | 2 / 3 s |
| model | `python3 model/characterise.py model --bare` | each range from its own operating point: LO 4 dBm, IF -30 dBm for 4 ns with small probe currents into the middle nodes, then in the high range IF steps up to -1 dBm; an AC run of the balun | cg_error_db (once a range), op1db_dbm, op1db_transistor_dbm, each stage's alpha and g_max, the CB share, carry and gm lead, the model's gain and isolation | 129 / 134 s |
| lo_phase | `python3 model/characterise.py phase --bare` | LO only, 2 ns a range | cb_drive_deg (once a range) | 34 / 39 s |
| wiring | `python3 layout/wiring.py build/gds/viedra_core_wiring.json` | none: reads the layout script's wiring report | lo_path_ohm, rf_path_ohm | below 1 s |

benches/zcm.sp, the common-mode impedance at the CB collectors through wired.py's collector probe,
is not a sign-off bench yet: it judges the wired core, whose trap is not retuned. The RF figures
come from measure.py, which takes a single-bin DFT of the RF port over whole 0.5 ns periods
(conv at 37 to 38 ns against 27 to 28 ns for the drift row, iso at 9 to 10 ns against 8 to 9 ns).

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, rebuilds with
`make gds` and runs its row on at every corner. Its first lines say that it is a deliberate
test bug. The layout patches were moved to the script's present lines with the same slips.

| Fault | Slip | Row that catches it | Caught in the run above |
|---|---|---|---|
| settle_mim_10x | the bias loop's compensation MIM drawn ten times too large, schematic and layout | settle | yes: 567 ns at slow_hot, 8 of 10 values over 200 ns |
| layout_rfp_beside_loe | the far end of the RFP bus run round the quad to a spare pad beside the LO pins | fixed_leak | yes: 28.2 to 32.3 dB at every corner |
| lob_inductor_slip | the LOB inductor of the LO match entered as 10 pH for 100 pH | cb_drive_phase | yes: a lead of +85 to +127 deg at every corner |
| wiring_base_via | the Via1 array at every CE base drawn as a single via | lo_path_r | yes: 24.0 ohm against 12 ohm |

## CI time

The whole CI (`/usr/bin/time -v bash .ci/run` on a clean clone of commit b25cf61 with a copy of
shared/ beside it and an empty HOME, on an 8-core machine, with nothing else running) took
17.7 minutes of wall time and 64.6 CPU minutes (3829.9 s user, 43.3 s system), inside the budget
of 170 and below the ceiling of 200. By bench, summing the wall spans of its single-thread run
folders: conv 26.8 CPU minutes (4.8 to 6.0 a corner), iso 21.3 (1.1 to 2.0 a sample), model 6.0,
stab 4.4, lo_phase 1.8, settle 0.3, loop 0.1, fixed_leak 0.1, and balun and wiring below 0.1; the
unit tests took 35 s and the faults check, which builds the four patched copies and reruns their
rows at every corner, 86 s of wall time. It ran 252 unit tests, which passed, and ended in SIGNOFF
OPEN for viedra (the two isolation rows, on the pending list) and SIGNOFF PASS for viedra_core.
The runs after it on commit cd2b629, which changed documents and pending reasons only, and on
commit 6ff0674, whose layout script draws the same layout through one tie helper, wrote the same
results table with the same verdicts: 18.6 minutes of wall time and 66.9 CPU minutes (3965.6 s
user, 46.2 s system), and 18.9 minutes and 68.5 CPU minutes (4063.8 s user, 45.5 s system; conv
30.3, iso 22.5, model 5.2, stab 4.0, lo_phase 1.7, settle 0.3, loop 0.1, fixed_leak 0.1, balun
and wiring below 0.1; unit tests 53 s, faults check 95 s).

The same benches took more than twice as long in the whole runs on commits 4ae195d to d2dcff5,
made on this kind of machine on earlier days: 123.4 to 155.6 CPU minutes and 33.8 to 42.9 minutes
of wall time, with conv 53.1 to 71.0 and iso 40.9 to 54.3 CPU minutes. Those runs wrote the same
values.csv on the same decks and settings, and this run differs from them only by the side
block's substrate ties, so the CPU time of one whole run varies by more than a factor of two from
machine to machine; the margin to the budget is taken from the slowest of these runs (155.6
CPU minutes, commit 2e5f20b). `make test` runs at most four simulations at once, so on a 2-core
machine the same CI should take about 35 to 80 minutes of wall time. The wired netlist costs 1.7
to 2 times the bare step (`make step-cost`, Wiring of the drawn core), so signing off the wired
core as the benches stand would take the slowest of these runs to about 200 CPU minutes or more;
the budget needs shorter runs or a cheaper ladder first (pending row wired_networks). Every
figure in this README comes from the run on commit b25cf61, apart from the layout estimates of the
wiring report, the wiring records (doc/wiring.rst) and the figures that name another run.

## Longer runs

| Target | What it runs | Record |
|---|---|---|
| `make leak-budget` | one LO-only perturbation run per device kind at tt, both ranges, on the schematic and on the wired core (T1 and T3 units), with the wanted tone of each netlist, in dB and dBc, and the numpy prediction of the isolation rows | doc/leak_budget.rst |
| `make crossed` | loop, settle, balun, fixed_leak and conv at the crossed conditions of benches/crossed.toml, extracted core | doc/crossed_corners.rst |
| `make iso200` | iso over 200 mismatch samples at tt, extracted core | doc/datasheet.rst (LO leakage and isolation) |
| `make plots` | the datasheet's plots from a finished sign-off run and the iso200 run | doc/plots |
| `make rc-compare` | conv at tt and slow_hot on the core extracted with Magic's resistance as well, against capacitance only | doc/wiring.rst |
| `make wired-compare` | conv, fixed_leak and lo_phase at tt and slow_hot on the wired core against the bare extraction | doc/wiring.rst |
| `make rc-check` | conv at tt on the bare, the rc and the report's resistance alone, and the rc shift traced to its nets | doc/wiring.rst |
| `make rc-wired` | conv on the wired core on the rc extraction at tt, fast_cold and fast_hot | doc/wiring.rst |
| `make zmid` | the middle node's impedance from 1 to 300 GHz on the wired core at fast_cold and slow_hot | doc/wiring.rst |
| `make lo-up` | conv at fast_cold with the LO 3 dB up on the wired core | doc/wiring.rst |
| `make step-cost` | 1.5 ns of the whole IP with the LO on, wired against bare, in ms a timepoint | doc/wiring.rst |
