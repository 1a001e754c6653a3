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
