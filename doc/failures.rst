Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in. Every
figure comes from the schematic with estimated wire loads. Unless an entry names a scratch or
block run, it comes from the whole sign-off run that the README names.

Transient stops at the first time point
---------------------------------------

A 138 GHz transient of the quad with a time step of 0.12 ps stopped with "timestep too small,
initial timepoint" on an npn13G2 unit, with the LO on or off. The cause is the first step that
ngspice derives from a small print step, which is too short for the HBT's thermal node to
converge. The fix is a 1 ps print step with the maximum step set separately (``tran 1p T 0 0.3p``).

Conversion gain moved with the step control
-------------------------------------------

A first scratch run of the quad alone, with a crude, unmatched LO drive, gave a 140 GHz output that moved by up to
1.5 dB between maximum steps of 0.05 and 0.3 ps, with a clean spectrum (no oscillation). The
140 GHz term was the small difference of large harmonics there. On the whole circuit with the
real LO match (conv, high range, tt, 36 ns) the gain was 2.355, 2.343 and 2.336 dB at maximum
steps of 0.2, 0.3 and 0.4 ps with ``reltol=1e-4``, while a looser tolerance (``reltol=3e-4``
or ``trtol=20``) moved it by 0.08 dB and the nominal LO leak by 1.5 dB. The RF benches
therefore run with ``reltol=1e-4`` and a 0.3 ps maximum step.

RF benches cut off by their time limit
--------------------------------------

The first whole sign-off run stopped conv at four corners and four iso samples at their limits
of 20 and 15 minutes. A range takes 10 to 13 minutes of one core at 138 GHz, because the step
is held near 0.21 ps by the truncation error and each step costs about 2.2 ms. The limits were
raised to 45 and 30 minutes. The CPU budget of the plan (5 minutes a conv corner) is missed
by a factor of about 5.

Peak V_CE above 1.4 V at fast_hot
---------------------------------

conv at fast_hot put 1.44 V on a T2 unit in the high range and 1.49 V in the low range, over the
1.4 V limit, and 1.41 V at fast_cold in the low range, while T3 at fast_cold reached 1.375 V. The CB base sits a fixed drop below VCC, so the middle node follows
V_BE3 down at hot and T1/T2 take the whole supply rise, and the LO swing at the tied CB base
moves the middle node by a further quarter volt. Shifting the CB base bias moves the fault from
one corner to the other. Not fixed yet: the fix needs a CB base bias that tracks temperature
and a flatter reference current.

Isolation spread too wide
-------------------------

iso at tt gave 28.5 to 60.7 dB over 16 samples in the high range, a mean minus 3 sigma of
13.4 dB (16.4 dB in the low range). The random half-to-half leak (near 35 dB) is of the same size
as the balun's fixed leak (43 dB at tt with no mismatch), so some samples cancel and the spread
grows. Not fixed yet:
the random part must drop by about 15 dB, so that the fixed term dominates.

Replica follower out of headroom
--------------------------------

In the bias mirror's own block runs, the planned sg13_hv PMOS source follower from the replica
collector to V_bias needed 0.9 to
1.0 V of V_GS. At fast_cold, where V_bias is about 1.05 V, the replica collector would sit near
0.1 V and saturate. The replica now feeds a PMOS diode, one finger of which is compared with a
mirrored share of the reference, and a PMOS common-source stage drives V_bias.

Loop margin at fast_cold
------------------------

In the block's own first-cut runs (bias mirror with the quad as load, AC loop break), without a
lead capacitor the 285 kohm replica base line acted as a 3 ns delay in the bias loop,
and the phase margin at fast_cold was 37 to 43 degrees. A 37 fF MIM across the line restores
it to 76 degrees or more at every corner.

LO leak budget of the first cut
-------------------------------

The leak budget (``make leak-budget``, schematic with estimated wire loads, tt, LO only, 14 ns)
put the random LO leak of the first cut at 32.9 dB rms in the high range and 33.3 dB rms in the
low range, against about 50 dB rms that the isolation rows need. T3/T4 (34.3 dB) and T1/T2
(38.4 dB) carry nearly all of it. The T3/T4 term does not fall with the quad current. It follows
the 365 mV LO swing at the tied CB base, most likely through each unit's collector-base
capacitance.
The CE bases swung only 91 mV, because the LOB branch took most of the LO power. The table is in
the leak budget note. Three attempts followed.

Isolation attempt 1: LO power moved to the CE bases
---------------------------------------------------

The LOB branch of the LO match went from 60 to 150 pH and the LOE branch from 64 to 33 pH (shunt
MIM 46 to 52 fF), so the CE bases get most of the LO power. In the budget runs (tt, high range,
T1/T2 and T3/T4 only, scratch copies of the design) both terms fell. The LO swing at the CB
base fell from 365 to 134 mV and the swing at the CE bases rose from 91 to 136 mV (both taken on
attempt 2, which has the same LO match). An intermediate split (100 and 39 pH) is listed for the
trend.

.. list-table:: Budget, high range, tt (schematic)
   :header-rows: 1

   * - Split (LOB / LOE)
     - T1/T2 (dB)
     - T3/T4 (dB)
     - Random leak (dB rms)
     - Fixed leak (dB)
     - Predicted median / 5th percentile of sets of 16 (dB)
   * - 60 / 64 pH, first cut
     - 38.4
     - 34.3
     - 32.9
     - 43.1
     - 18.8 / 12.0
   * - 100 / 39 pH
     - 43.4
     - 42.8
     - 40.1
     - 43.8
     - 27.0 / 21.0
   * - 150 / 33 pH, attempt 1
     - 47.9
     - 44.8
     - 43.1
     - 44.5
     - 31.9 / 27.8

Conversion gain at tt in the high range stayed at 2.35 dB (scratch conv, high range only, 36 ns,
phasor at 34 to 36 ns), against 2.33 dB in the first cut. The 16 transistor samples of the
shortened scratch iso (14 ns a range, phasor at 12 to 14 ns, seeds as in sign-off) gave a mean
minus 3 sigma of 32.2 dB in the high range (36.2 to 47.9 dB, sigma 3.06 dB) and 35.2 dB in the
low range (38.1 to 46.1 dB, sigma 2.52 dB). These figures come from the shortened scratch bench,
not from the iso bench of the sign-off run, which runs 36 ns.

Isolation attempt 2: eight T3/T4 units a side
---------------------------------------------

With the LO split of attempt 1, T3/T4 was still the larger term. Each side's CB stage became
eight npn13G2 units at Nx=1 in place of four at Nx=2, the same area at the same density, so the
sigma of each side's area falls by 1.4. New instances xt3_4 to xt3_7 and xt4_4 to xt4_7 were
added. In the budget runs (tt, high range, T1/T2 and T3/T4 only) the T3/T4 term improved from
44.8 to 48.3 dB and the random leak from 43.1 to 45.3 dB rms, with T1/T2 at 48.4 dB. The prediction
for sets of 16 was a median of 34.4 dB and a 5th percentile of 31.0 dB. Conversion gain at
slow_hot in the high range was -2.79 dB (scratch conv, high range only, 36 ns), against -2.34 dB
in the first cut and a target of -4 dB. Pushing the split further (LOB 250 pH, LOE 30 pH) made
the T3/T4 term worse (46.7 dB), because the T1 LO current then sets the CB base swing through
T3/T4 and its phase slips.

The 16 transistor samples of the shortened scratch iso (14 ns a range, phasor at 12 to 14 ns)
gave a mean minus 3 sigma of 33.1 dB in the high range (36.7 to 46.7 dB, sigma 2.94 dB) and
35.3 dB in the low range (38.4 to 48.1 dB, sigma 2.75 dB). The iso bench of the sign-off run
(36 ns) has not been run on this circuit.

Attempt 2 costs the double mixing. With the CB base AC grounded the gain at tt in the high range
is 2.44 dB, against 1.94 dB in the normal circuit (scratch conv, high range only), so the CB
stage now takes 0.5 dB away where the first cut gained 4.6 dB from it. The CE bases carry the
gain alone, and the CB base swing (134 mV) sits about 64 deg ahead of them. The gain rows still
hold, but the specification's double mixing, where both stages add RF current, no longer adds
anything. Not fixed: keeping a CB share brings back the CB drive and with it the T3/T4 leak.

Isolation attempt 3: CB base held by a shunt MIM
------------------------------------------------

To remove the T3/T4 term, a 146 fF MIM from the CB base to VSS was added to attempt 2, with
the LOB branch at 150 pH, at 250 pH, and at 60 pH to drive the lower CB base impedance in step
with the CE bases. The budget runs (tt, high range, T1/T2 and T3/T4 only) show the T3/T4 term
gone, but the T1/T2 leak rose by 6 dB, so the random leak was worse than in attempt 2.

.. list-table:: Budget, high range, tt (schematic)
   :header-rows: 1

   * - Circuit
     - T1/T2 (dB)
     - T3/T4 (dB)
     - Random leak (dB rms)
     - Predicted median / 5th percentile of sets of 16 (dB)
   * - attempt 2
     - 48.4
     - 48.3
     - 45.3
     - 34.4 / 31.0
   * - shunt MIM, LOB 150 pH
     - 42.2
     - 77.8
     - 42.2
     - 30.8 / 27.3
   * - shunt MIM, LOB 250 pH
     - 42.2
     - 68.7
     - 42.2
     - 30.4 / 26.9
   * - shunt MIM, LOB 60 pH
     - 42.3
     - 55.1
     - 42.1
     - 30.7 / 27.0

The 60 pH version converts at 1.95 dB at tt in the high range (scratch conv), the same as
attempt 2. Attempt 3 was not kept, and no 16-sample run was made of it, because the budget
already predicted a lower figure than attempt 2. Attempt 2 stays as the design.

Isolation after three attempts
------------------------------

Attempt 2 is the best of the three. Its whole budget (``make leak-budget``, every kind, both
ranges) puts the random leak at 44.7 dB rms in the high range and 46.5 dB rms in the low range,
against the 50 dB rms that the leak budget asks for. Its 16 samples on the shortened scratch iso
give 33.1 and 35.3 dB, above the 30 dB limit, but the model puts 20% of seed sets below 30 dB in
the high range. The iso bench of the sign-off run (36 ns) was run on the first three samples only, which
agree with the scratch bench within 1.2 dB, so the isolation rows stay open until its 16
samples have run. What limits the figure is the pair of transistor terms:
T1/T2 falls only as the CE pair switches harder, and harder CE switching lets the T1 LO current
set the CB base swing and raise T3/T4. The double mixing was given up on the way (see attempt 2).
