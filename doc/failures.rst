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

Peak V_CE still at 1.40 to 1.41 V with a tracking CB base
----------------------------------------------------------

The CB base now sits a drop below VCC that grows with temperature. A divider at 0.486 VCC
drives an npn13G2v V-to-I converter, and its collector current flows in a 412 ohm resistor
from VCC. In the operating point with the LO off, the T1 collector, taken midway between the
two ranges, is 1.008 V at fast_cold and 1.004 V at fast_hot, where the fixed drop gave 1.027
and 1.100 V. conv still reads 1.404 V (T3, high range) and 1.413 V (T2, low range) at
fast_hot, and 1.401 and 1.402 V at fast_cold (conv by ``signoff sim`` at each corner,
schematic).

Two effects hold the peak there. The whole-run peak comes from the first two LO cycles after
the LO starts: T1 peaks at 12 ps and T3 at 16 ps, while the tied CB base overshoots to 2.35 V
(2.24 V once settled) and the collectors ring up to 2.22 V (fast_cold, high range). The settled
peaks are 0.07 to 0.11 V lower (scratch transients of the whole IP, 12 ns, fast_cold and
fast_hot). At turn-on the T1 and T3 peaks add up to about 2.76 V in either range, which leaves
40 mV for both devices together. The second effect is the range. The T1 collector sits 28 to
41 mV lower in the high range, because T3's V_BE and its base current through the 2 kohm CB base
resistor grow with the quad current, and the CB bias must not move with RANGE. The best balance
puts the high-range T3 and the low-range T1 at the same peak, 1.40 to 1.41 V.

Not fixed in the bias mirror. At the fast corners a_LO is 0.37 to 0.39 V and a_cm 31 to 46 mV,
so 2 a_LO + a_cm is about 0.8 V against the 0.7 V that the stack allows, and the LO amplitude
at the CB base must fall by about 15%. In scratch runs with 8 ohm in series with the LOB branch
(a stand-in, not a design), a_LO fell to 0.31 to 0.33 V and the whole-run peak to 1.383 V at
fast_cold and 1.386 V at fast_hot (1 ns runs, which hold the turn-on peak), but the gain at tt
in the high range fell by 2.4 dB (12 ns run). A smaller CB coupling MIM (8.8 um square instead
of 9.8 um) raised the peak to 1.42 V, because it detunes the branch.

Reference spread not narrowed
-----------------------------

The reference still moves from -21% to +27% of typical. The spread comes from process and
supply, not from temperature: in the high range the loop bench's operating point gives 106 and
102 uA at fast_cold and fast_hot, and 67.8 and 66.1 uA at slow_cold and slow_hot, because the
rppd sees VCC less a V_GS of about 1.06 V. By hand analysis a V_BE/R or a PTAT current alone
does not narrow the extremes, since fast_cold pairs a low rppd with a high V_BE and slow_hot the
reverse. Only their sum (a bandgap-type current) leaves the rppd's own 10%.

A scratch prototype of a self-biased delta-V_BE cell (eight npn13G2v units against one, a PMOS
mirror, a V_BE/R resistor on the base node and a start-up kick) gave 91 and 58 uA at tt, but
114 uA at slow_hot and 139 uA at fast_hot, and at both cold corners it settled in a
low-current state of 10 to 26 uA. With the two branch currents forced equal by the mirror, the
current can only rise with temperature, and at -40 C the cell had no operating point. A flat
current needs the two branch voltages forced equal by an amplifier, which at 1.9 V with
sg13_hv devices (V_GS of 0.8 to 1.0 V) was not built. The reference is unchanged.
