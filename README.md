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

Every figure below comes from the schematic with estimated wire loads, made before the core was
drawn by one whole sign-off run, `signoff run signoff/viedra.toml` under `make test` on a
clean clone on an 8-core machine. The table is the one that run writes
(build/signoff/viedra/spec/table.md); "met" and "missed" are its words. The last three rows are
the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, high range, typical corner | at least -6 | 2.3275 | dB | tt | 2.3275 | 2.3275 | met on the schematic |
| Conversion gain, high range | at least -6 | -2.3413 | dB | slow_hot | -2.3413 | 6.6131 | met on the schematic |
| Conversion gain, low range | at least -12 | -2.6589 | dB | slow_hot | -2.6589 | 6.3334 | met on the schematic |
| Highest collector-emitter voltage of any npn13G2 under full LO drive, both ranges | at most 1.4 | 1.4919 | V | fast_hot | 1.2565 | 1.4919 | missed on the schematic |
| LO-to-RF isolation, high range, IF off, mean minus 3 sigma over mismatch | at least 30 | 13.39 | dB | tt, 3sigma of 16 samples | 13.39 | 59.931 | missed on the schematic |
| LO-to-RF isolation, low range, IF off, mean minus 3 sigma over mismatch | at least 30 | 16.42 | dB | tt, 3sigma of 16 samples | 16.42 | 57.696 | missed on the schematic |
| Supply power, high range, LO and IF on | at most 42 | 35.135 | mW | tt | 35.135 | 35.135 | met on the schematic |
| Supply power, low range, LO and IF on | at most 29 | 23.817 | mW | tt | 23.817 | 23.817 | met on the schematic |
| Range switch to core bias current within 2% of final, LO and IF off, both directions | at most 200 | 107.83 | ns | slow_hot | 35.626 | 107.83 | met on the schematic |
| Phase margin of the bias replica loop, both ranges | at least 45 | 75.882 | deg | fast_cold | 75.882 | 106.3 | met |
| RF port ring-down after a kick, late window over early window, LO and IF off, both ranges | at most -40 | -120.73 | dB | slow_hot | -223.71 | -120.73 | met on the schematic |
| Model against transistors on conversion gain, both ranges | at most 1 |  | dB |  |  |  | not measured |
| Output 1 dB compression point, high range (model) | at least -12 |  | dBm |  |  |  | not measured (stretch) |
| Conversion gain settled: windows 10 ns apart agree, both ranges | at most 0.05 | 0.0477 | dB | slow_cold | 0.00011361 | 0.0477 | met on the schematic |
| Common-mode impedance of the balun at each collector, 138 GHz | at most 10 | 4.3711 | ohm | slow_cold | 4.0268 | 4.3711 | met |
| Isolation ceiling set by the balun's own common-mode leak, 12 mA a collector, perfect matching | at least 30 | 33.323 | dB | fast_cold | 33.323 | 40.209 | met |

Supply power and quad current with the LO and IF on, from the same run (conv, 34 to 36 ns):

| Corner | Power high / low (mW) | Quad current high / low (mA) | Reference high / low (uA) |
|---|---|---|---|
| tt | 35.1 / 23.8 | 13.2 / 9.0 | 83.8 / 52.9 |
| slow_cold | 28.7 / 19.8 | 11.6 / 8.1 | 67.8 / 42.6 |
| slow_hot | 25.5 / 17.3 | 10.0 / 6.7 | 66.1 / 42.7 |
| fast_cold | 51.0 / 35.9 | 18.8 / 13.6 | 106.4 / 65.8 |
| fast_hot | 44.2 / 30.1 | 15.7 / 10.8 | 102.0 / 64.9 |

The reference current comes from the loop bench's operating point. Power is judged at tt only.
The isolation samples (iso, 16 fixed-seed mismatch samples at tt) spread from 28.5 to 60.7 dB
in the high range (median 34.6 dB) and from 27.9 to 55.6 dB in the low range (median 35.8 dB).
The few samples where the random leak cancels the balun's fixed leak raise the standard deviation
to 7.8 and 6.9 dB, so the mean minus 3 sigma falls far below every single sample.

Missed rows and parts not built yet stand in `signoff/pending` with their reasons.

## Drawn core

![viedra_core layout](doc/plots/viedra_core_layout.png)

`layout/viedra_core.py` draws viedra_core from the kit's PCells and writes
build/gds/viedra_core.gds (`make gds`, about 6 s). Every device size stands in one table at the
top of the script, keyed by the schematic's instance names, and the script stops with an error
when a unit count there differs from its floor plan. The picture is drawn from that GDS by
`make layout-plot`.

The core is 406 x 169 um. Two rows face one channel of Metal4 tracks, one track a net. The
upper row holds the IF coupling MIMs, the LO coupling MIMs (xcep, xcen, xcen, xcep, so both sides
share one centroid, then xcb), xrb3, the quad and the bias MIMs, and drops to the channel on
Metal3. The lower row holds the IF buffer, R_B (four segments in the order p n n p, under the LO
coupling MIMs), the bias mirror with the CB base bias beside its PMOS group, and rises on Metal5.

The quad is two rows, one over the other. The CE row holds T1 and T2 units in pairs in the order
11 22 22 11 11 22 22 11 with a dummy unit at each end. Each CB unit (T3 or T4) stands centred
over the two CE units of its own half, so the CB row reads 3 4 4 3 3 4 4 3, again with a dummy
at each end. Three Metal4 lines run between the rows (midp, cb, midn from the CE row up), and
every collector, emitter and base stub between the rows crosses all three, so both middle nodes
have the same length, crossings and neighbours. cb never enters the channel: the top plate of
xcb reaches the cb line by a TopMetal1 hook over its right edge, and xrb3 stands upright between
xcb and the quad with its vb3 end down to the channel. The CE bases drop to the bp and bn tracks,
which lie between ground tracks 4 um away, on Metal5, so they do not run beside the emitter
stubs. The collectors leave on Metal4 buses above the CB row. The base-side plate of every
coupling MIM is its top plate, which keeps the Metal5 bottom plates off the bases.

| Port | Layer | Place |
|---|---|---|
| vcc, vss, ifp, ifn, loe, lob | Metal4 | left edge, channel |
| range | Metal4 | right edge, channel |
| rfp, rfn | Metal4 | right end of the collector buses above the CB row |

The LO coupling MIMs are split into halves in the schematic too (xcep_0, xcep_1, xcen_0,
xcen_1), because LVS adds the perimeters of parallel MIMs and so cannot match two halves against
one square. The wide bias devices have long fingers (the IF tails xntp and xntn two fingers of
77.5 um, xprep four of 60 um, xpout two of 60 um), because at DC and a few MHz narrow fingers buy
nothing and each finger is a device of its own in the extracted netlist. Tie columns run beside
the long PMOS fingers, because the strip under the group is more than 20 um from their far ends.

`signoff/viedra_core.toml` (kind analog) holds DRC, LVS, extraction (capacitance only) and one
row on the core alone, the quad's DC current in each range from `benches/core_dc.sp`. Its whole
run ends in SIGNOFF PASS. The figures of that run, on the extracted core:

| Corner | Quad DC current high / low (mA) |
|---|---|
| tt | 13.85 / 8.96 |
| slow_cold | 11.92 / 7.68 |
| slow_hot | 10.51 / 6.94 |
| fast_cold | 18.86 / 12.00 |
| fast_hot | 16.47 / 10.67 |

Wiring on the RF nets, from `signoff extract signoff/viedra_core.toml` (total capacitance of
each net to every other net in build/extracted/viedra_core.spice). The first drawing had the CB
row beside the CE row, 28 um IF coupling MIMs and the base on the bottom plates.

| Net | Stacked quad (fF) | First drawing (fF) | Estimated before drawing (fF) |
|---|---|---|---|
| rfp / rfn | 12.0 / 12.1 | 11.1 / 10.4 | 6 / 6 |
| bp / bn | 43.9 / 42.7 | 76.5 / 75.1 | 4 / 4 |
| midp / midn (CE collector, CB emitter) | 24.1 / 24.3 | 66.6 / 64.3 | none |
| cb (CB bases) | 26.2 | 62.1 | none |
| loe / lob | 34.9 / 21.8 | 29.3 / 12.3 | 8 / 5 |
| ifp / ifn | 17.6 / 17.7 | 19.4 / 18.3 | 10 / 10 |

The RF rows of signoff/viedra.toml have not been rerun on the extracted core, so the results
table above still comes from the schematic with the old estimates. With the layout key set in
signoff/viedra.toml, `signoff sim signoff/viedra.toml settle` gives 54.8 ns (high to low) and
42.0 ns (low to high) at tt and 97.4 and 82.0 ns at slow_hot on the extracted core. The loop
bench instantiates the three blocks apart to break the loop at vsense, which the drawn core
joins to vbias, so it simulates the schematic (98.3 deg at tt, 72.5 deg at fast_cold).

The fixed-leak bench on the extracted core at tt gives a core leak of 49.3 dB in the high range
and 51.3 dB in the low range (43.1 and 44.7 dB with the balun's own leak added). The planted slip
of tests/faults/layout_rfp_beside_loe.patch puts 8.7 fF between rfp and loe and drops it to 23.6
and 23.8 dB.

The extracted core lists 16 MOS devices where the schematic has 9 instances (the first drawing
had 106 fingers). `/usr/bin/time signoff sim signoff/viedra.toml stab --corner tt` took 103 s of
CPU time on the extracted core and 63 s with `--schematic`, with the same verdict (worst
ring-down -120.7 dB against -121.5 dB). The first drawing took 286 s against 63 s of wall time.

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
| cir/viedra_core.spice | the drawn core: quad, IF buffer and bias mirror |
| cir/mixer_quad.spice | T1/T2 common emitter, T3/T4 common base, LO coupling, CE base resistors |
| cir/if_buffer.spice | 50 ohm terminations, npn13G2v followers, tails, IF coupling |
| cir/bias_mirror.spice | reference and range switch, replica loop, CB base bias, IF common mode |
| cir/lo_match.spice | LO match and split to LOE and LOB |
| cir/rf_balun.spice | transformer balun, tuning, common-mode trap, VCC feed |
| cir/inductor.spice | lumped inductor and transformer, Q = 15 at 140 GHz |
| layout/viedra_core.py | klayout script that draws the core (`make gds`) |
| layout/plot.py | picture of the drawn core (`make layout-plot`) |
| benches/ | ngspice decks and the measurement module (measure.py) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, planted faults (tests/faults) |
| doc/ | datasheet, design review table, design failures |

## Benches

| Bench | Deck | Drive | Prints | CPU, tt / slow_cold |
|---|---|---|---|---|
| conv | benches/conv.sp | LO 4 dBm, IF -30 dBm, each range from its own operating point, 48 ns, RANGE switched at 36.5 ns | cg_high_db, cg_low_db, power_high_mw, power_low_mw, vce_max_v (once a range), cg_drift_db, quad current, LO leak, 138 GHz common mode at RFP/RFN, npn13G2v peak | 19 / 21 min |
| iso | benches/iso.sp | LO only, IF sources off, each range from its own operating point, 36 ns | isolation_high_db, isolation_low_db | 14 to 15 min a sample |
| settle | benches/settle.sp | LO and IF off, RANGE toggled both ways through 1 kohm with 100 ps edges, 1.1 us after each | settle_ns (once a direction) | 3 / 4 s |
| stab | benches/stab.sp | LO and IF off, a 10 mA, 2 ps kick at the LO port and at the RF port in separate runs, both ranges | ringdown_db at RF, LOE, LOB and the mean of RFP/RFN (16 values) | 78 / 84 s |
| loop | benches/loop.sp | AC loop gain of the replica loop, broken at vsense by double injection, both ranges | pm_deg, iref_ua (once a range) | 3 / 3 s |
| balun | benches/balun.sp | AC at 138 and 140 GHz on the balun with a stand-in CB stage | zcm_ohm, cm_rejection_db, cm_leak_iso_db, gain and load | 1 / 1 s |

The CPU times are the wall times of single-thread ngspice runs in that sign-off run, with eight
runs sharing the machine. The RF figures come from measure.py, which takes a single-bin DFT of
the RF port over whole 0.5 ns periods (34 to 36 ns, and 24 to 26 ns for the drift check).

## CI time

The whole CI (`bash .ci/run` on a clean clone with an empty HOME) took 49 minutes of wall time
and 320 CPU minutes on 8 cores. This misses the aim of 30 minutes. conv takes about 20 CPU
minutes a corner against its budget of 5, and an iso sample about 14 against 4, because the
truncation error holds the step near 0.21 ps and a step of the whole IP costs about 2.2 ms. On a
2-core machine the same CI would take about 160 minutes, over the 120-minute limit. This stands
in `signoff/pending` (ci_time).

## Longer runs

`make iso200` runs the isolation bench over 200 mismatch samples. It has not been run: at the
measured cost it takes about 40 CPU hours.
