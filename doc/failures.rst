Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures
come from the schematic with estimated wire loads unless the entry says extracted. Unless an
entry names a scratch or block run, it comes from the whole sign-off run that the README names.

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

klayout exits with status 0 on a script's sys.exit
---------------------------------------------------

The first run of ``klayout -zz -n sg13g2 -r layout/viedra_core.py`` printed nothing, wrote no
GDS and still exited with status 0. The script had stopped at one of its own checks with
``sys.exit("message")``, which klayout 0.30.8 swallows in ``-r`` mode (a plain
``raise SystemExit(3)`` does give status 3). The script now prints its message to stderr and
raises ``SystemExit(1)``, and tests/test_layout_script.py checks that a wrong unit count and a
net without a track both end with a non-zero status.

Follower emitter length differed from the schematic
---------------------------------------------------

The first ``signoff extract signoff/viedra_core.toml`` said "xbuffer/xqfp is npn13g2v
emitters=2 length=2.5 in the schematic and emitters=2 length=1 in the layout", and the same for
xqfn. The schematic gives no emitter length, so the model's 2.5 um applies, while the kit's
npn13G2V PCell draws 1.0 um by default. The script now draws both followers with le = 2.5 um,
exactly as simulated.

First DRC of the drawn core
---------------------------

The first ``signoff run signoff/viedra_core.toml --only drc`` failed on eleven rules. Each was a
drawing slip of the script, none a fault of the kit's PCells:

- pSD.b (17): CE units at a 7.0 um pitch leave 0.30 um between the PCells' pSD frames, under the
  0.31 um rule. The units now stand 0.4 um apart.
- V3.c1 (24): the Metal3 stubs ended at the centre of the Via3 under a MIM tab. Every stub now
  runs half its width past both vias.
- M2.b (50): square Metal2 landing pads on an npn13G2 collector or base bar came within 0.16 um
  of the emitter's Metal2 plate. They are now 0.2 um tall and lie along the bar.
- M2.d (112) after that fix: those pads were below the 0.144 um^2 minimum area. They are now
  0.75 x 0.2 um.
- LU.a (4): one ntap1 beside a 55 um wide PMOS group. One ntap1 strip now runs under the whole
  group.
- LU.b (1): the 28 um wide IF tails had a ptap1 on one side only. Each tail now has one on both
  sides.
- Off-grid Via2, Via3, Via4, Metal3, Metal4 and Metal5 (212): every coordinate is now snapped to
  the 5 nm grid.

Wire loads of the drawn core far above the estimates
----------------------------------------------------

The extraction of the drawn core (``signoff extract signoff/viedra_core.toml``, capacitance
only) first gave 93 and 96 fF on the CE bases bp and bn, 81 fF on each middle node of the
cascode and 94 fF on the CB bases, where the estimated wire loads had 4 fF on each base and
nothing on the other two. At 138 GHz, 93 fF is 12 ohm, against the 8 ohm of the LO coupling MIM,
so the LO at the CE bases and the gain will fall once the RF benches run on the extracted core.
The cause is the floor plan: every pin drops to one channel, the eight units a side of the CE
row spread over about 130 um, and the base tracks run about 270 um from the LO coupling MIMs to
the end of the CE row, crossed by the stubs of every other net. Equal track lengths for each
pair, with the IF coupling MIMs moved next to the LO coupling MIMs, brought bp and bn within
2.5 fF of each other (they differed by 7.4 fF at first), and turning R_B so that its base ends
face the channel took 2 fF off each. Tracks 0.6 um apart coupled 24 fF between bp and bn alone,
so the quad's tracks now stand 2 um apart, which leaves 76 and 75 fF on the bases, 67 and 64 fF
on the middle nodes and 62 fF on the CB bases. By Magic's own per-um and per-um^2 figures, most
of what is left is the fringe of the base track (about 17 fF) and the Metal5 bottom plates of
the IF and LO coupling MIMs, which carry bp and bn (about 12 fF). Not fixed yet: the bases
would gain about 12 fF back on the MIMs' top plates (the schematic names the top plate first),
and the rest needs a compact quad with the CB units over the CE units and the middle nodes
joined locally, which a CB row beside the CE row does not allow.

Extracted core four times slower to simulate
--------------------------------------------

With the layout key set in signoff/viedra.toml, ``signoff sim signoff/viedra.toml stab --corner
tt`` took 286 s of wall time on the extracted core against 63 s with ``--schematic``. The
extraction lists each MOS finger as a device of its own, 106 PSP instances where the schematic
has 9. Two scratch runs of the same deck outside the project confirmed the cause: with the
parallel fingers merged back into one device each it took 80 s, and with the 296 wiring
capacitors removed but the fingers kept it took 249 s. If conv slowed by the same factor, it
would need about 90 CPU minutes a corner (conv was not run). Not fixed yet: a netlist with the
fingers merged could be handed to signoff through the cell's ``extracted`` key, which needs its
own script and tests.

Latch-up distance of the long PMOS fingers
------------------------------------------

With xprep drawn as four fingers of 60 um and xpout as two, ``signoff run
signoff/viedra_core.toml`` failed DRC on LU.a (4 places): the far ends of the fingers stood more
than 20 um from the tie strip under the PMOS group. A tie column now runs beside every PMOS
taller than 30 um, and the run passes DRC.

Latch-up distance of the long NMOS fingers
------------------------------------------

The IF tail NMOS xntp and xntn hang about 80 um below the side block's top edge, with a 1 um
ptap1 on each side at that edge only. An outside check of LU.b on the layout of commit d06683a,
which reads the rule for each part of N+ Activ outside the NWell, found two places more than 20 um
from a tie; a KLayout script run here by hand on that layout put them at the lower 52 um of each
device's Activ. ``signoff run signoff/viedra_core.toml`` passed DRC, because the kit's deck
passes a whole Activ shape once any part of it is within 20 um of a tie. A tie column now runs
down each side of both devices, for their whole length, and the layout script stops with an error
when an NMOS deeper than 20 um lacks one.

Wire loads of the stacked quad
------------------------------

The CB row now stands over the CE row, with midp, cb and midn on Metal4 lines between the rows.
The first extraction of it (``signoff extract signoff/viedra_core.toml``) gave 27.8 and 27.9 fF
on the middle nodes, 47.8 fF on cb and 56.7 and 57.1 fF on the bases. Of this, 12 fF lay between
cb and each middle node, and it stayed at 12 fF when the lines were moved from 1.5 um to 3 um
apart. The cause was the stubs, not the lines: the CB base and emitter stubs ran 0.3 um apart on
Metal3 all the way from the unit to the lowest line, and the CE base stub ran beside the CE
emitter stub down to the channel in the same way. The base stubs of both rows now run on Metal5,
which gives 24.1 and 24.3 fF on the middle nodes, 36.9 fF on cb and 43.9 and 43.1 fF on the bases
(rfp and rfn 12.0 and 12.1 fF). cb still ran from xcb and xrb3 along a channel track and up a
40 um riser beside the quad. xcb now stands last among the LO coupling MIMs with its top plate
hooked up to the cb line on TopMetal1, and xrb3 stands upright between xcb and the quad, so cb
never enters the channel. That brought cb to 26.2 fF (bases 43.9 and 42.7 fF). Spacing the base tracks 4 um from their neighbours instead of 2 um,
in the same run as the wider lines, changed the bases by less than 1 fF.

Not reached: bases below about 40 fF (cb is 1.2 fF above its aim of about 25 fF). The base
tracks still span about 220 um, from the IF coupling MIMs past the LO coupling MIMs to the end of
the CE row. We have not split the remainder between the tracks and the metal inside the kit's
npn cells. The bases also differ by 1.2 fF (bp above bn). Swapping the order of the LO or of the
IF coupling MIMs in scratch drawings left that difference at 1.0 fF, so its cause is elsewhere
and not found yet.

Settle fault on the drawn core
------------------------------

With the layout key set in signoff/viedra.toml, the settle fault patched only the schematic, so
the simulated netlist (the extraction of the unchanged GDS) never saw it. The patch now changes
the xccomp line of the bias mirror and its entry in the layout's size table, and its entry
rebuilds the GDS. On a patched copy, ``signoff sim signoff/viedra.toml settle --corner
slow_hot`` on the extracted core gave 477 and 564 ns (97 and 82 ns without the patch). Note that
the 114 um MIM also breaks MIM.g (at most 5625 um^2 a MIM) in the kit's DRC, which the faults
check of the models configuration does not run.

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

Conversion gain lost on the extracted core
------------------------------------------

conv on the drawn core with the LO split and eight CB units a side (``signoff sim`` at slow_hot
and tt, extracted) gave -8.45 dB at slow_hot in the high range, under the -6 dB limit, and
-3.1 dB at tt. An AC run of the extracted core with the balun, a differential test current at
the collectors and the LO off showed why: the output peaked at 106 GHz and lay 4.2 dB lower at
140 GHz. Each collector carries 12 fF of wiring and the capacitance of eight CB units, against
the 6 fF estimate that the first cut's 110 pH primary was tuned with. The balun now has 70 pH
windings (28 um octagons), a 1.2 um tuning MIM and a 16 um trap MIM. In the same AC run the
140 GHz output rose by 3.9 dB, and the balun bench gives 2.4 to 2.9 ohm of common-mode impedance
and a fixed leak of 41.7 dB or more at every corner.

Gain windows at slow_cold in the low range
------------------------------------------

With the 0.8 pF IF coupling MIMs, conv read at 26 to 28 ns against 16 to 18 ns gave a drift of
0.062 dB at slow_cold in the low range (``signoff sim``, schematic), over the 0.05 dB of the
conv_settled row. The low range settles more slowly, because its lower base current raises the
resistance that discharges the coupling MIM. conv then read at 32 to 34 ns against 22 to 24 ns.
On the extracted core with the LO split and the retuned balun the same corner and range still
drifted by 0.059 dB (conv by ``signoff sim`` at slow_cold, extracted). The gain there falls with
a time constant of about 9 ns to the end of the run, while the high range and the other corners
drift by 0.02 dB or less. conv now reads at 36 to 38 ns against 26 to 28 ns, where the same
waveform gives about 0.03 dB.

Probes that the extraction renames
----------------------------------

The first conv run on the extracted core voided both ranges: the quad current summed the
collector currents of the T3/T4 instances, and the extraction names its devices X0, X1 and so
on. conv now reads the quad current in the balun's VCC feed, which carries every T3/T4
collector current, and probes inner nets by their flat names (xquad_midp).

Early isolation window outside the waveform
-------------------------------------------

A 16-sample iso run on the extracted core voided every sample: the bench saved from 9 ns and
its early window started at exactly 9 ns, before the first saved point (9.0002 ns). The bench
now saves from 7.5 ns. From the saved waveforms of that run, the isolation over 11 to 12 ns
was 33.8 dB (high range) and 35.4 dB (low range) as mean minus 3 sigma, and it rose by at most
0.2 dB from one nanosecond to the next. That drift is why iso now stops at 10 ns.

Looser tolerance for iso not taken
----------------------------------

Two mismatch samples of iso at tt (schematic, 14 ns, both ranges) were run at reltol 1e-4,
3e-4 and 1e-3. The looser runs read the isolation low, by 0.31 to 0.76 dB at 1e-3 and 0.10 to
0.36 dB at 3e-4, for a saving of about 30% and 20% of the steps. The saving did not justify a
bias of that size in the row's own figure, so iso keeps reltol 1e-4.

Cost of the extracted core
--------------------------

A 3 ns LO-on transient at tt (one range, one process on a quiet machine) took 34.1 s of CPU on
the extracted core against 24.6 s on the schematic. Without the 311 wiring capacitors it took
27.6 s, and without the four shorted dummy units 28.5 s. Both stay: the wiring is what the
extraction is for, and the dummies keep the row ends matched.

Layout fault's build broken by a second build
---------------------------------------------

The second whole CI run on a clean clone failed at the layout fault: its copy's ``make gds``
stopped with "No such file or directory: '/tmp/bondpad_code_pre.py'" from the kit's PCell
library, and ptap1 did not build. The library writes a preprocessed module under a fixed name in
the temporary folder, loads it and deletes it, and signoff builds the two faults' copies at the
same time, so one build deleted the other's file. The first whole run had passed the same step by
chance. ``make gds`` now gives each build its own temporary folder (build/tmp), and the layout
tests give each drawing its own. Three copies then built at once without error, and the layout
fault, applied to a copy by hand and rebuilt, still failed the fixed_leak row at every corner
(15.3 to 18.4 dB, ``signoff sim``, extracted). The whole CI was not run again after this fix.

CB stage read as a memoryless transconductance
----------------------------------------------

The model's first block runs read each stage's gm at every LO phase as the IF-rate current over
the IF-rate voltage of its own junction. For the CE stage that works, because its base carries
almost only the IF. For the CB stage the ratio depended on the drive: the 2 GHz signal and a
4 GHz probe current into the middle nodes gave different waveforms (a 0.65 S peak against
0.19 S in the high range), and the model missed the transistors by 5.2 dB in the high range
and 17.7 dB in the low range at tt (scratch runs of ``model/characterise.py``, extracted). At
138 GHz the CB unit is far from memoryless, and its junction voltage is set by the current that
the CE stage pushes into the middle node. The model now describes the CB stage from the middle
node as a current transfer, measured with small probe currents into that node.

CB carry read from probes too far from the signal
-------------------------------------------------

With probes at 132 and 148 GHz and 4 and 8 GHz (0.5 ns windows, so tones on a 2 GHz grid), the
CB stage's carry of a middle-node current came out as 1.78 at -111 deg and 1.44 at -140 deg.
The carry moves that fast with frequency near the band (its cause, probably a resonance of the
middle node, was not traced), and read at the interpolated point the model was 0.8 dB low at tt
(scratch run of ``model/characterise.py``, extracted). The small-signal window is now 2 ns, so
the probes can sit at 139.5 and 140.5 GHz and at 1 and 3 GHz, half a gigahertz either side of
the signal's own products.

CE current read at its sensor
-----------------------------

The sensor between the CE collectors and the middle node also carries what the node's 140 GHz
swing (3 mV) drives into the CE units' own output admittance (about 9 mS + j20 mS). The probe
transfer already counts that admittance as part of the node, so the model counted it twice and
read 0.57 dB (high) and 0.73 dB (low) below the transistors at tt (scratch runs of
``model/characterise.py``, extracted). The CE product is now the short-circuit current, the
sensed current less the admittance, which the RF probes measure, times the node's sidebands.
The error at tt fell to 0.06 and 0.04 dB.

CB transfer probed at every IF level
------------------------------------

To let the CB stage compress in the model as well, the probes were left on through every IF
level with 2 ns windows (a scratch run at tt, extracted). Above -30 dBm the CB stage's share
then jumped from level to level (0.15, 0.24, 0.03, 0.22 and 0.58 from -20 to -2 dBm), so the
model's compression curve was no longer smooth. The likely cause is that the large sidebands
drift while the bias settles after each IF step and spread into the probe bins half a gigahertz
away, which was not checked further. The probes stay in the small-signal window, the model
keeps the CB transfer from there, and the model's output P1dB is recorded beside the
transistors' own (Datasheet, Linearity).

RF floor plan: the balun tuned 35 GHz low
-----------------------------------------

The first RF floor plan, with the LO match and balun of the earlier core and no feed lines, gave
-7.63 dB in the high range at tt (conv, extracted, a scratch run). The TopMetal2 buses, the
TopMetal1 stubs and the stacks above the CB units load each collector with 34 to 39 fF against
14.5 fF before, so the 70 pH primary peaked near 105 GHz. An AC sweep of the whole IP with the
collector currents injected at the CB units put the peak back at 140 GHz with a 27 pH primary
and a 38 pH secondary. Windings that small are single turns, so the balun model now takes the
halves' coupling of a single turn (-0.1, Neumann's formula on the octagon) and its small overlap
capacitance (4 fF), where it had the interleaved halves (0.6) and 12 fF of a two-turn winding.
The balun's own common-mode leak went from 37 dB to 50 to 58 dB with that (balun bench, every
corner).

RF floor plan: coupling between the twin lines
----------------------------------------------

The first extraction had 17 fF between the midp and midn lines, 15 fF between the rfp and rfn
buses and 23 fF between bp and bn, where the earlier core had 2, 4.5 and 7 fF. midp and midn
carry the 140 GHz product in antiphase, so that capacitance shunted the output. The middle-node
lines became 0.3 um wide and 1.6 um apart, the buses 4 um apart, and a stub of the low bus
stops at it instead of running on under the high bus: 5.8 fF (midp to midn) and 10.1 fF (rfp to
rfn). bp to bn stays at 27 fF, which carries no current because both carry the LO in common mode.

RF floor plan: fixed LO leak of 35 dB
-------------------------------------

fixed_leak read 34.6 dB at tt on the first RF floor plan (row: at least 40 dB). The extraction
showed the cause: 19.2 fF from midn to the cb line against 7.6 fF from midp, because the midn
line ran 0.55 um under the cb line and the midp line 2.2 um away, and bn's riser beside the vb3
riser (1.3 fF to vb3 against 0.3 fF for bp). cb carries the CB base's LO swing. The joining
lines of each pair now swap heights on the axis, and bp and bn rise between two ground risers.
fixed_leak read 51.2 to 53.7 dB at tt after it.

LO drive lost to the feed lines
-------------------------------

With the 7.1 pH LOE and 8.6 pH LOB feed lines in place and the LO match unchanged, the power
into LOE fell from 0.58 to 0.32 mW and the match took 1.47 of 2.5 mW (scratch 2.5 ns runs, tt,
extracted). A sweep of the LOE inductor and the shunt MIM put about 0.6 mW at LOE with 15 pH and
64 fF. The LO tree's own 15 pH, which the bounding run adds, takes it to 0.7 mW, so the match
sits between the two.

CB drive phase out of its band at slow_hot
------------------------------------------

With the LOB inductor at 131 pH, lo_phase read -62.1 deg at slow_hot (row: -60 to -15 deg). A
larger inductor moved it the wrong way (-65.7 deg at 145 pH, -70.2 deg at 165 pH), a smaller one
the right way: at 100 pH the phase lies between -56.9 and -44.7 deg over the corners with the
final balun, and LOB still gets about 0.2 mW.

Isolation rows missed on the RF floor plan
------------------------------------------

On the redrawn core the 16 fixed-seed iso samples gave 23.0 dB (high) and 24.2 dB (low) mean
minus 3 sigma with the first balun, 21.5 and 24.0 dB with the single-turn balun, and 21.8 and
22.9 dB once the LOB branch took its damping resistor (whole CI run on commit 1c8faa2), where the
earlier core had 30.8 and 34.0 dB (row: at least 30 dB). LO-only runs of the extracted core with
one unit perturbed by one kit sigma (14 ns, tt, the leak budget's method on the extracted
netlist, scratch) give the terms:

- T1/T2 42.4 dB and T3/T4 41.6 dB for all 16 units of each, 39.0 dB rms, against 43.8 and
  46.9 dB (42.1 dB rms) on the earlier core.
- The high range's gain rose by 1.4 dB (0.78 to 2.16 dB at tt), which raises every leak term
  with it. Referred to the same gain, T1/T2 is unchanged and T3/T4 is 1.2 dB worse.
- Both terms lie within about 40 deg of one phase, so the random leak runs nearly along one line,
  whose isolation in dB spreads by about 9.7 dB. On the earlier core a fixed leak of 44.3 dB
  (the core's own asymmetry at 42 dB and the balun's common-mode leak at 41.7 dB), as large as
  the random leak, kept the total off zero and the spread small. The redrawn core is symmetric
  (fixed_leak 51 to 54 dB) and the single-turn balun leaks 50 to 58 dB, so the statistic now
  follows the random leak alone. The leak budget's model predicts 24.0 dB for the redrawn core
  and 30.6 dB for the earlier one, against 21.5 and 30.8 dB measured.

Attempts, each on the same LO-only runs (predicted mean minus 3 sigma of the population, high
range): trap tuned for the least common-mode swing at the collector pins (T3/T4 +2.7 dB, 23.9 dB,
and it pushed the CB drive phase out of its band at fast_cold); weaker and stronger CE drive
(23.3 to 24.1 dB, and 22.9 dB); CB base at an RF ground through 2 pF (T3/T4 +3.5 dB, T1/T2
-2.3 dB, 23.2 dB); balun 4 pH either side of its tuning (23.4 and 25.6 dB); a private base node
a unit behind 20 and 100 ohm (24.2 and 24.6 dB). None reaches 30 dB. The rows stay on the
pending list with the whole run's figures; more units a side and the attack on the largest terms
belong to the work on isolation margin.

Eight-finger tails slowed every bench
-------------------------------------

The follower tails first went to eight fingers so that no PCell strip carried more than its
Metal1 allows. The extraction then held 20 sg13_hv_nmos devices instead of 8, and a 1.5 ns LO-only
transient of the whole IP took 20.9 s of CPU against 16.9 s with two fingers (scratch runs, tt),
23% more on every LO-driven bench. The tails are back at two fingers, with each strip strapped on
Metal2 along its length.

Oscillation at half the LO frequency at fast_cold
-------------------------------------------------

The whole CI on the redrawn core read vce_max at 2.04 V (row: 1.4 V), conv_settled at 0.13 dB
and no model at fast_cold, low range. A rerun of that conv deck with the middle node saved showed
a 69 GHz tone growing from 1 ns and holding 0.8 V at midp and 62 mV of common mode at the
collectors: the LO-pumped cascode oscillated at half the LO frequency, locked to it. The balun's
centre tap (200 fF against its 40 pH feed) resonates near 56 GHz, so the collectors' common mode
sees 13 - j34 ohm at 69 GHz, and the CB bases are fed through the LO match's 100 pH. Scratch
runs of 6 ns at fast_cold, low range, read the 69 GHz common mode in 1 ns windows: the tone grew
with the LO at 4 dBm and at 3 dBm, and decayed with the LO at 1 dBm, with the trap MIM at its
old 385 fF, with 15 ohm and 1 pF across the centre tap, or with 5 or 10 ohm in series with the
LOB inductor. A damper across the centre tap spoils the 138 GHz trap (|Zcm| from 2 to 7 or
8 ohm), and 30 ohm there made the oscillation stronger. The fix is a 4.9 ohm rsil resistor in
series with the LOB inductor: it moves the CB drive phase by less than 0.5 deg, and with the LO
3 dB above its 4 dBm the tone decays at fast_cold in both ranges and at fast_hot and slow_cold in
the low range. The stab bench kicks the circuit with the LO off, so it cannot see a pumped mode;
the conv bench now reports the 69 GHz common mode at the collectors under the half_lo row.

Bounding run beyond its aim
---------------------------

With the wiring report's inductance and via resistance inserted a unit at a time in the extracted
core (``make bounding``, commit eaee090), the gain at tt rose by 5.9 dB (high range) and 4.9 dB
(low range) and the nominal LO leak by 11.8 dB, against an aim of 1 and 2 dB. fixed_leak fell to
36.8 dB at tt and cb_drive_phase left its band at tt and slow_hot. Scratch runs of fixed_leak
and lo_phase with one group of estimates taken out at a time trace the phase to the LO feeds'
coupling to the RF feeds together with the inductance between the collectors and the RF pins, and
most of the fixed leak to the LOB line and the cb line. The networks were tuned on the
capacitance-only core, whose units' capacitance sits at the pins. No fix is drawn yet. It needs a
shorter LOB path, less mutual inductance between the LO feeds and the collector buses, and
networks tuned on the bounded core. The star insertion was later replaced by the ladder of the
wired sign-off (Wiring of the drawn core), which puts about 2 pH a side, not 25 pH, in the
half-to-half mode of the LO tree.

Wired netlist three times slower than the extraction
----------------------------------------------------

The first wired netlist of the drawn core spread every extracted capacitor of a wired net over its
ladder by length, on both ends where both nets were wired. A 1.5 ns run of the whole IP with the
LO on (benches/step_probe.sp, tt, scratch) took 6.4 ms a timepoint against 2.2 ms on the bare
extraction: 2080 spread capacitors made the matrix much denser. With every capacitor kept at the
nets' roots it took 4.4 ms, and with 10 000 rather than 6 000 timepoints, because the ladders'
small inductors then ring undamped at very high frequencies. The fix in benches/wired.py keeps the
spread where it matters and drops the rest:

- capacitance to a supply is spread over the wired net's ladder and lumped a node to VSS,
- capacitance between two wired nets goes to the columns where both have units, or else from
  each net's columns to the other's nearest column, half from each side,
- every other capacitor stays at its nets' roots,
- chains of segments through untapped nodes become one segment (a pi section),
- the side block's supply and bias lines (vcc, vbias, vb3) carry their resistance alone.

The same probe then took 3.5 to 3.7 ms a timepoint (the machine was shared, so about 10%), 409
spread capacitors, 242 inductors and 284 resistors. Taking one net's ladder at a time, bp and bn
and the collector ladders cost the most, the LO tree and the emitter return almost nothing.
Resistance alone in every ladder still cost 3.3 ms, so the extra nodes, not the inductors, set
the cost. At that cost conv and iso, about 85% of the CI time, would take the whole CI to about
230 CPU minutes, above the ceiling of 200, so the budget needs shorter runs or a cheaper ladder
before the wired core can be signed off (pending row wired_networks).

V_CE read at the pins of a wired core
-------------------------------------

conv read the peak V_CE of T1 at the middle node and of T3 between RFP and the middle node. On
the wired core those names are the roots of their ladders (the Metal3 bridge on the axis and the
RFP pin), not any unit's terminals. In a scratch run at fast_cold (balun retuned, next entries)
T3 read 1.62 V between the roots after 4 ns where its units saw 1.53 V. benches/wired.py now adds
four nodes, vce_t1 to vce_t4, each holding the largest collector-emitter voltage of one stage and
half at every instant, read at the units' own terminals, and conv takes its peaks from them. On
the bare extraction they read the same as before.

Trap return of 7.8 pH
---------------------

The balun's common-mode trap needs a return to the quad's ground plane. The layout draws it as a
vss pin between the RF pins on TopMetal1 with a via wall and a Metal1/Metal2 strip down the axis
into the plane, 7.8 pH and 0.52 ohm with the 10 um outside stretch to the balun (4.35 pH of it).
No shorter path fits between the RF pins, which stand 10 um apart. In a scratch AC run at the
LO-off operating point, with 1/8 A into every CB collector, the common-mode impedance at the
collectors of the bare extraction rose from 10.9 to 59 ohm at tt with that return: the 200 fF
trap resonates with it near 138 GHz in parallel, not in series. Cut to a 7 um MIM (about 75 fF)
the trap gave 3.4, 6.1 and 6.3 ohm at tt, slow_hot and fast_cold on the wired core with a
retuned balun. The return is drawn, but the top level does not carry it yet, because the balun is
not retuned (next entry).

Networks on the wired core
--------------------------

On the wired core the LO match and the balun as built lose most of their gain at slow_hot. Scratch
runs of the high range alone (LO and IF on, 8 to 10 ns, gain read over the last nanosecond, which
was within 0.05 dB of 20 ns at tt), with the feed lines' couplings and the trap return in the top
level:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt (dB)
     - slow_hot (dB)
     - fast_cold (dB)
     - Peak V_CE at the units, fast_cold (V)
   * - bare extraction, networks as built, couplings but no trap return
     - 2.06
     - -3.08
     - not run
     - not run
   * - wired, networks as built, trap MIM 7 um
     - -5.90
     - -12.13
     - -1.50
     - 1.46 at the middle node's root
   * - wired, balun retuned (primary 8 pH, secondary 60 pH, 10 um MIM across the primary,
       trap MIM 7 um), LOE inductor 3, 6 or 10 pH
     - 0.04 to 0.08
     - -6.36 to -6.49
     - 4.90 to 4.93
     - 1.47 (T1) and 1.53 (T3) after 4 ns, 1.58 over the whole run

The balun was retuned by AC runs at the LO-off operating point: 1/8 A into every CB collector,
the differential transimpedance to the RF port at 136 to 140 GHz and the common-mode impedance at
the collectors at 138 GHz, at tt, slow_hot and fast_cold. With the 12.6 pH of each collector
ladder (all eight units tied) between the collectors and the pins, the transimpedance at 140 GHz
fell from 72 ohm (bare) to 24 ohm with the balun as built. A small primary with a large MIM across
it, which makes the ladders part of an L section, gave 50, 40 and 61 ohm at tt, slow_hot and
fast_cold. The LOE inductor moved the gain by under 0.2 dB with that balun. Typical instead of
high-end via resistance at slow_hot gave 0.7 dB.

No attempt meets both the gain at slow_hot (-6 dB) and the peak V_CE at fast_cold (1.4 V). The
spread from slow_hot to fast_cold grows to 11 dB on the wired core, against 9.2 dB on the bare
extraction, and at fast_cold the collectors carry 202 mV of 138 GHz and 36 mV of 276 GHz common
mode, most of it driven through the LO feeds' coupling to the RF feeds (3.07 pH from LOB, 1.87 pH
from LOE). The next attempt needs less of that coupling and a flatter quad current (9.9 to
18.8 mA over the corners today, pending row reference_spread) before the networks can be tuned.
Until then the sign-off judges the bare extraction through benches/wired.py with ``--bare``, and
the top level keeps the networks, feed lines and trap as they were signed off (pending row
wired_networks).


Isolation rows after the symmetric crossing
-------------------------------------------

With the RF crossing made symmetric the isolation rows fell from 21.8 and 22.9 dB to 17.5 and
18.1 dB (whole CI run on commit 4ae195d, bare extraction), while fixed_leak rose from 46.7 to
51.9 dB at worst. The crossing removed the last fixed difference between rfp and rfn, so the
random leak of the units, which runs nearly along one line, is all that sets the statistic, and
its 16 samples spread by 8.2 and 8.8 dB. No sample fell below 30 dB (33.4 dB at least). The
crossing stays, because a fixed leak added to narrow the spread makes every part leak more. The
rows remain on the pending list for the work on isolation.

lo_phase stopped at the wired operating point
---------------------------------------------

The first record of the wired core against the bare extraction (``make wired-compare`` at tt, on
the wiring script before it joined untapped chains) failed because lo_phase stopped at its
operating point on the wired core ("Transient op failed, timestep too small" at a CB unit). The
ladders then held every via level and every chain node as its own node, with spread capacitance
at each. With the chains joined and the capacitance placed as the Wired netlist entry describes,
lo_phase, conv and fixed_leak ran on the wired core at tt and slow_hot (Wiring of the drawn core,
Wired against bare extraction).

LO-up record out of time
------------------------

``make lo-up`` at fast_cold failed because the wired conv outlasted the 44 minutes that its copy
of the configuration kept from the sign-off bench: the wired core costs about twice the bare step,
and with the LO 3 dB up more. The record now lengthens the bench's and signoff's time-outs three
times, as the rc records do. It has not been run again.

