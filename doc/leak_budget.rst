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
root of its device count times a unit normal draw. A numpy draw of 200000 samples gives the
population's mean minus 3 sigma of the isolation in dB. Sets of 16 samples (20000 sets, sample
standard deviation) give the median and the 5th percentile of the figure that the isolation
rows judge. The row needs about 50 dB rms of random leak beside a fixed leak near 43 dB.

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
