LO leak budget
==============

The LO reaches the quad in common mode, so a perfectly matched quad leaks only what the balun
passes of the common-mode collector current. Every mismatch between the two halves adds a
differential 138 GHz current. The budget finds each device kind's share of that random leak by
perturbation, so that the design can attack the largest terms instead of trial samples.

How the budget is made
----------------------

``make leak-budget`` runs ``benches/leak_budget.py``. For each range it runs the whole IP at tt
with the LO only (4 dBm, IF sources off), 14 ns, and reads the complex 138 GHz phasor of the
RF port over 12 to 14 ns (four whole 0.5 ns periods). One run has no perturbation and gives the
fixed leak. Each further run moves one device on the P side by one kit sigma and gives that
device's contribution, the change of the phasor. The N-side partner gives the negative, so each
device of a kind adds its own independent draw times the same contribution.

The runs use plain ngspice with the tt header that ``signoff sim`` writes (taken from a short
``loop`` run), the kit's non-mismatch libraries, one thread and ``reltol=1e-4``. The perturbed
device is the kit's own mismatch subcircuit, renamed and with its random draw replaced by a set
number of standard deviations:

.. list-table::
   :header-rows: 1

   * - Device
     - Draw in the kit's mismatch library
     - Perturbed as
   * - npn13G2, npn13G2v
     - area factor ``qarea = agauss(1, 0.1, 1)`` on each instance, whatever its Nx
     - qarea = 1.1 (2 sigma: 1.2)
   * - cap_cmim
     - ``cap_carea_mm = agauss(1, 0.01, 1)``, applied as 1%/sqrt(area in um2)
     - cap_carea_mm = 1.01
   * - rppd
     - three draws in r3_cmc (sheet resistance, width and length), each scaled by the area
     - all three along the gradient of R, found by a DC run of the resistor alone, so that R
       moves by exactly its own one-sigma step
   * - sg13_hv_nmos (follower tail)
     - delvto, factuo, w and l
     - delvto only, the largest for a 155 um by 1 um device

The linear model adds the fixed phasor and, for each kind, the contribution times the square
root of its device count times a unit normal draw. A numpy draw of 200000 samples (seed 7) gives
the population's mean minus 3 sigma and its 0.135% quantile of the isolation in dB. Sets of 16
samples (20000 sets, sample standard deviation) give the median and the 5th percentile of the
figure that the isolation rows judge. The same four figures are given for each kind alone, with
no fixed leak, and for the whole model with it. The row needs about 50 dB rms of random leak
beside a fixed leak near 43 dB.

The budget runs on two netlists. The schematic is the IP as the circuits describe it. The wired
core is signoff's capacitance-only extraction of viedra_core with the wiring report's ladders
inserted by ``benches/wired.py`` at tt. In the extraction every quad unit of one half carries the
same nodes, so the wired core perturbs the T1 and the T3 unit that ``wired.assign_units`` places
in one column of the P half. Another kind can be run on the wired core only when exactly one
extracted device carries its nodes. R_B is drawn as two resistors in series and the follower tail
as two fingers, so these two stay on the schematic. The output names the column and each kind
that was not run on the wired core.

Each netlist also gets one run with the IF on (-30 dBm available) for 38 ns a range. Its
140 GHz tone at the RF port over 36 to 38 ns, where conv reads its settled figures, is the wanted
tone. Every leak is also given in dBc, the 138 GHz leak power against this wanted tone of the
same netlist and range. Because both tones pass the same output network, dBc is the figure that
the core sets, and it can be compared between netlists of different gain.

``make leak-budget`` runs at most two ngspice processes at once and keeps every finished deck:
a deck whose text is unchanged is not run again. ``LEAK_REPORT`` and ``LEAK_EXTRACTED`` give a
wiring report and an extracted netlist other than the ones that ``build/gds`` would give.

The 2-sigma check runs T1 and T3 again at twice the kit sigma. A ratio of 1.0 and no phase
change between the two contributions means that the leak is linear in that device.

First cut
---------

Run: ``make leak-budget`` on the first cut (commit 9b4742d), schematic with estimated wire
loads, tt. "One" is the isolation that one device at one sigma would give on its own, "all" is
the root sum of squares of every device of the kind.

.. list-table:: High range, fixed leak 43.1 dB at -44 deg
   :header-rows: 1

   * - Kind
     - Sigma
     - Devices
     - One (dB)
     - Phase (deg)
     - All (dB)
     - 2 sigma over 1 sigma
   * - T1/T2 unit
     - 10% of area
     - 16
     - 50.4
     - -125
     - 38.4
     - 0.99, 0 deg
   * - T3/T4 unit
     - 10% of area
     - 8
     - 43.4
     - 156
     - 34.3
     - 0.99, -1 deg
   * - R_B
     - 0.343% of R
     - 2
     - 63.5
     - 57
     - 60.5
     -
   * - LO coupling MIM
     - 0.10% of C
     - 2
     - 81.1
     - 165
     - 78.1
     -
   * - IF coupling MIM
     - 0.036% of C
     - 2
     - 99.5
     - -118
     - 96.4
     -
   * - IF termination
     - 0.976% of R
     - 2
     - 86.4
     - 105
     - 83.4
     -
   * - IF follower
     - 10% of area
     - 2
     - 60.4
     - -46
     - 57.4
     -
   * - Follower tail
     - delvto
     - 2
     - 94.6
     - 137
     - 91.6
     -

.. list-table:: Low range, fixed leak 44.5 dB at -49 deg
   :header-rows: 1

   * - Kind
     - Devices
     - One (dB)
     - Phase (deg)
     - All (dB)
     - 2 sigma over 1 sigma
   * - T1/T2 unit
     - 16
     - 53.3
     - -123
     - 41.3
     - 0.99, 0 deg
   * - T3/T4 unit
     - 8
     - 43.1
     - 158
     - 34.1
     - 0.99, -1 deg
   * - R_B
     - 2
     - 65.9
     - 58
     - 62.9
     -
   * - LO coupling MIM
     - 2
     - 84.0
     - 174
     - 81.0
     -
   * - IF coupling MIM
     - 2
     - 95.5
     - -118
     - 92.5
     -
   * - IF termination
     - 2
     - 87.9
     - 92
     - 84.8
     -
   * - IF follower
     - 2
     - 63.5
     - -24
     - 60.5
     -
   * - Follower tail
     - 2
     - 103.5
     - 179
     - 100.5
     -

.. list-table:: Random leak and prediction, first cut
   :header-rows: 1

   * - Range
     - Random leak (dB rms)
     - Population mean - 3 sigma (dB)
     - Median of sets of 16 (dB)
     - 5th percentile of sets of 16 (dB)
   * - high
     - 32.9
     - 17.9
     - 18.8
     - 12.0
   * - low
     - 33.3
     - 17.9
     - 18.6
     - 11.9

The budget confirms the earlier probe (T3/T4 34.5 dB, T1/T2 38.8 dB, R_B 61 dB, 33.1 dB
together, with Nx raised 10% as a stand-in): T3/T4 34.3 dB, T1/T2 38.4 dB, R_B 60.5 dB, 32.9 dB
together. The model is linear in both transistor kinds to 1%. The 16 transistor samples of the
whole sign-off run that the README names (36 ns, phasor at 34 to 36 ns) gave 13.4 and 16.4 dB, inside the predicted
spread of the 16-sample figure.

Two facts from the first cut steer the design:

- The T3/T4 term is the same in both ranges although the quad current differs by a third, so it
  does not come from the LO current. It follows the LO swing at the tied CB base (365 mV at tt,
  high range): with a 146 fF MIM from the CB base to VSS as a trial, the term fell by 11.5 dB.
  We take the path to be each unit's collector-base capacitance, which scales with its area.
- The T1/T2 term falls with the quad current (3 dB from the high to the low range). Doubling the
  LO coupling MIMs did not move it (38.0 dB), so the base drive's stiffness is not the cause.
  The CE base swing is only 91 mV, weak switching, because the LOB branch takes most of the LO
  power.

Attempts
--------

The design failures note records each attempt. In short:

.. list-table:: Isolation attempts, tt (schematic)
   :header-rows: 1

   * - Attempt
     - Change
     - Random leak, high range (dB rms)
     - Predicted median / 5th percentile of sets of 16, high range (dB)
     - 16 samples, mean - 3 sigma, high / low (dB)
   * - first cut
     -
     - 32.9
     - 18.8 / 12.0
     - 13.4 / 16.4 (iso in the sign-off run, 36 ns)
   * - 1
     - LO power moved from the CB base to the CE bases
     - 43.1
     - 31.9 / 27.8
     - 32.2 / 35.2 (scratch iso, 14 ns)
   * - 2
     - attempt 1 with eight T3/T4 units a side at Nx=1
     - 45.3
     - 34.4 / 31.0
     - 33.1 / 35.3 (scratch iso, 14 ns)
   * - 3
     - attempt 2 with a shunt MIM on the CB base
     - 42.2
     - 30.8 / 27.3
     - not run, not kept

The predictions of attempts 1 to 3 come from budgets of T1/T2 and T3/T4 alone in the high range,
because every other kind was 57 dB or more in the first cut.

Budget of attempt 2
-------------------

Run: ``make leak-budget`` on attempt 2 (commit e282a0e), schematic with estimated wire loads, tt.

.. list-table:: Attempt 2, isolation of each kind (dB)
   :header-rows: 1

   * - Kind
     - Devices
     - One, high
     - All, high
     - One, low
     - All, low
   * - T1/T2 unit
     - 16
     - 60.4
     - 48.4
     - 64.3
     - 52.3
   * - T3/T4 unit
     - 16
     - 60.3
     - 48.3
     - 60.9
     - 48.9
   * - R_B
     - 2
     - 63.3
     - 60.3
     - 66.5
     - 63.5
   * - LO coupling MIM
     - 2
     - 75.1
     - 72.1
     - 76.1
     - 73.1
   * - IF coupling MIM
     - 2
     - 94.3
     - 91.3
     - 90.1
     - 87.1
   * - IF termination
     - 2
     - 85.0
     - 81.9
     - 85.3
     - 82.3
   * - IF follower
     - 2
     - 57.8
     - 54.8
     - 58.0
     - 55.0
   * - Follower tail
     - 2
     - 84.4
     - 81.4
     - 84.1
     - 81.1

The 2-sigma runs give 0.99 and 0.98 of the one-sigma contribution with no phase change, so the
model is still linear.

.. list-table:: Attempt 2, random leak and prediction against the transistor samples
   :header-rows: 1

   * - Range
     - Fixed leak (dB)
     - Random leak (dB rms)
     - Population mean - 3 sigma (dB)
     - Median / 5th percentile of sets of 16 (dB)
     - 16 samples, scratch iso (dB)
   * - high
     - 45.0
     - 44.7
     - 31.4
     - 32.3 / 27.0
     - 33.1
   * - low
     - 46.2
     - 46.5
     - 34.2
     - 34.7 / 30.5
     - 35.3

The transistor samples land near the predicted median in both ranges. The random leak is still
5 dB short of the 50 dB rms budget in the high range. The model puts 20% of seed sets below
30 dB in the high range and 4% in the low range. T1/T2 and T3/T4 are now equal, and the IF follower (54.8 dB) is third. Both
transistor terms fall only slowly with any further lever that we tried:

- More LO power to the CE bases lowers T1/T2 but lets the T1 LO current set the CB base swing,
  whose phase slips, and T3/T4 rises.
- A shunt MIM on the CB base removes T3/T4, but T1/T2 rises by 6 dB with it.
- More T1/T2 units at the same area would need a lower current density, which costs gain and
  loads the LO match and the IF. It was not tried.

The scratch iso runs 14 ns a range and reads the phasor at 12 to 14 ns. To check it against
the sign-off bench, the iso bench itself (36 ns, phasor at 34 to 36 ns) was run on the first
three samples of attempt 2 (``signoff sim signoff/viedra.toml iso --corner tt --samples 3``).
Its mean minus 3 sigma over three samples means nothing, so only the samples are compared.

.. list-table:: Attempt 2, isolation of the same seeds on both benches (dB, schematic)
   :header-rows: 1

   * - Sample
     - High, scratch 14 ns
     - High, iso 36 ns
     - Low, scratch 14 ns
     - Low, iso 36 ns
   * - 1
     - 40.8
     - 41.1
     - 41.7
     - 42.9
   * - 2
     - 36.7
     - 36.5
     - 38.4
     - 38.4
   * - 3
     - 45.6
     - 46.1
     - 45.7
     - 45.8

The two benches agree within 0.5 dB except for one low-range sample (1.2 dB). The 16-sample
figure of the iso bench has not been run on attempt 2.

CB stage's share of the gain
----------------------------

The CB stage's share is measured by a tt run of the high range with the CB base AC grounded: the
core's LOB pin is tied to VSS, so the CB base sees VSS through its 146 fF coupling MIM, and the
LOB branch of the LO match drives a dummy of its own LO-on impedance (27.8 ohm in series with
218 fF, from the LO-on phasors at LOB). Both runs are scratch conv decks, high range only,
36 ns, gain read at 34 to 36 ns.

.. list-table:: Conversion gain, high range, tt (schematic)
   :header-rows: 1

   * - Circuit
     - Normal (dB)
     - CB base AC grounded (dB)
     - CB share (dB)
   * - first cut (from the design review of the first cut, F5, 18 ohm with 128 fF dummy)
     - 2.25
     - -2.37
     - +4.6
   * - attempt 2
     - 1.94
     - 2.44
     - -0.5

In attempt 2 the CB stage no longer adds conversion gain. The CE bases now switch hard enough to
carry the gain alone, and the CB base swing (134 mV) sits about 64 deg ahead of the CE bases,
where it takes away a little. The leak that the CB drive caused is gone with its gain share.

Schematic against the wired core
--------------------------------

Run: ``make leak-budget LEAK_REPORT=build/leak_wired/viedra_core_wiring.json
LEAK_EXTRACTED=build/leak_wired/net/viedra_core.spice``, 2026-12-21 from 06:40 to 07:28 UTC, on
a work tree based on commit 5cb9e2c with uncommitted changes, tt, both ranges. The wiring report
(with its ladders) and the GDS were copied from ``build/gds``, and the netlist is their extraction
by ``signoff extract signoff/viedra_core.toml viedra_core --out build/leak_wired/extract --to
build/leak_wired/net``. The GDS in ``build/gds`` was the same file before and after the
extraction. Every schematic deck had already been run with the same text by earlier calls of the
script on this tree, and the run took those from its cache. The output is
``build/leak/budget.txt``.

Of the circuits, only ``cir/feeds.spice`` differed from the commit: it held the couplings of the
LO feeds to the RF feeds (klo 0.432, krf 0.150, kloe_rfp and kloe_rfn 0.281, klob_rfp and
klob_rfn 0.419). The LO match and the balun stood as follows:

.. list-table:: LO match and balun of the run
   :header-rows: 1

   * - Instance
     - Value
   * - xcsh, LO shunt MIM
     - w = l = 6.5 um
   * - xle, CE branch inductor
     - 15 pH
   * - xlb, CB branch inductor
     - 100 pH
   * - xtr, balun windings
     - lp = 27 pH, ls = 38 pH
   * - xcp, primary tuning MIM
     - w = l = 1.2 um
   * - xct, common-mode trap MIM
     - w = l = 11.5 um

The circuits in the work tree changed while the run went on (``cir/feeds.spice``,
``cir/rf_balun.spice`` and ``cir/viedra.spice``). The script reads them once at its start, so
every deck of the run used the state above, and each run folder holds the copies that its deck
read (``build/leak/NETLIST/RANGE/RUN/cir``).

On the wired core the T1 unit X88 and the T3 unit X64 were perturbed, both in column 2 of the
report (P half, x = -45.55 um). R_B (no single extracted rppd between vbias and bp) and the
follower tail (two extracted fingers) stay on the schematic. The LO coupling MIM of column 2
(X18), the IF coupling MIM (X9), the IF termination (X51) and the IF follower (Xbuffer_xqfp) are
found in the extraction, but they were not run on the wired core.

.. list-table:: Each kind, rms of all devices, tt
   :header-rows: 1

   * - Kind
     - Devices
     - Schematic, high (dB / dBc)
     - Schematic, low (dB / dBc)
     - Wired, high (dB / dBc)
     - Wired, low (dB / dBc)
   * - T1/T2 unit
     - 16
     - 52.7 / -13.3
     - 53.7 / -13.3
     - 48.3 / -10.5
     - 49.6 / -11.3
   * - T3/T4 unit
     - 16
     - 50.4 / -11.0
     - 51.8 / -11.4
     - 37.6 / +0.2
     - 38.4 / 0.0
   * - R_B
     - 2
     - 66.6 / -27.1
     - 70.0 / -29.6
     - schematic only
     - schematic only
   * - LO coupling MIM half
     - 16
     - 79.4 / -39.9
     - 81.1 / -40.7
     - not run
     - not run
   * - IF coupling MIM
     - 2
     - 98.9 / -59.4
     - 94.2 / -53.9
     - not run
     - not run
   * - IF termination
     - 2
     - 94.3 / -54.8
     - 100.5 / -60.1
     - not run
     - not run
   * - IF follower
     - 2
     - 62.4 / -23.0
     - 63.1 / -22.7
     - not run
     - not run
   * - Follower tail
     - 2
     - 89.2 / -49.7
     - 90.5 / -50.2
     - schematic only
     - schematic only

The 2-sigma runs of T1 and T3 give 0.99 to 1.01 of the one-sigma contribution and at most 2 deg
of phase on both netlists, so the model is linear in both. The wanted tone was read over 36 to
38 ns. In the wired runs the halves of that window, 36 to 37 ns and 37 to 38 ns, agree within
0.001 dB.

.. list-table:: Side by side on T1/T2 and T3/T4, the kinds that both netlists ran, tt
   :header-rows: 1

   * - Figure
     - Schematic, high
     - Wired, high
     - Schematic, low
     - Wired, low
   * - Conversion gain (dB)
     - -5.46
     - -3.78
     - -6.34
     - -4.37
   * - Fixed leak (dB / dBc)
     - 61.9 / -22.5
     - 46.8 / -9.0
     - 63.7 / -23.3
     - 48.2 / -9.9
   * - T1/T2 unit (dBc)
     - -13.3
     - -10.5
     - -13.3
     - -11.3
   * - T3/T4 unit (dBc)
     - -11.0
     - +0.2
     - -11.4
     - 0.0
   * - Random leak (dB rms / dBc)
     - 48.4 / -9.0
     - 37.3 / +0.5
     - 49.6 / -9.3
     - 38.1 / +0.3
   * - Sets of 16, median / 5th percentile (dB)
     - 34.3 / 27.6
     - 22.6 / 16.2
     - 35.4 / 28.6
     - 23.1 / 16.5
   * - Population, mean - 3 sigma (dB)
     - 33.5
     - 22.0
     - 34.6
     - 22.5
   * - Population, 0.135% quantile (dB)
     - 39.1
     - 27.2
     - 40.2
     - 28.1

The predictions include the fixed leak of the same netlist. With every kind, the schematic's
random leak is 48.2 dB rms (-8.7 dBc) in the high range and 49.4 dB rms (-9.0 dBc) in the low
range, and its prediction moves by 0.2 dB or less against the table above.

Each kind alone, with no fixed leak, shows how far one kind takes the rows on its own. In the high
range T1/T2 gives a median of 31.4 dB and a 5th percentile of 18.3 dB over sets of 16 on the
schematic, and 27.0 and 13.9 dB on the wired core. T3/T4 gives 29.1 and 16.0 dB on the schematic,
and 16.3 and 3.2 dB on the wired core. Its 0.135% quantile on the wired core is 27.5 dB.

What the run shows:

- The wired core has 1.7 to 2.0 dB more gain than the schematic, but its random leak is 11.1 to
  11.5 dB higher, so it is 9.5 dB worse in dBc. The random leak is as strong as the wanted tone.
- Nearly all of that comes from T3/T4, whose term is 12.8 dB higher in the high range (11.1 dB in
  dBc). T1/T2 rises by 4.4 dB (2.8 dB in dBc).
- The fixed leak of the wired core is 15 dB higher than the schematic's and stands only 9 to 10 dB
  under the wanted tone.
- On the wired core even the 0.135% quantile of the population (27.2 and 28.1 dB) misses 30 dB,
  and the median of sets of 16 is 7 dB short.

The budget takes one column's unit for every unit of its kind. A scratch check in the high range
perturbed the units of columns 8 (x = 10.05 um, next to the axis) and 15 (x = 59.75 um, the right
edge) as well, with the same nominal deck and copies of its run folder edited by hand:

.. list-table:: One unit at one sigma, wired core, high range, tt
   :header-rows: 1

   * - Column
     - T1 unit (dB)
     - T1 phase (deg)
     - T3 unit (dB)
     - T3 phase (deg)
   * - 2
     - 60.3
     - 13
     - 49.7
     - 62
   * - 8
     - 62.6
     - -3
     - 52.7
     - 62
   * - 15
     - 63.3
     - 32
     - 46.3
     - 53

The T3 term spreads by 6.4 dB over these three columns. Their power mean (48.8 dB) lies within
0.9 dB of column 2.
The wired figures above can therefore be off by a few dB either way until every column is run.
