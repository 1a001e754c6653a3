Wiring of the drawn core
========================

The sign-off extracts the drawn core with capacitance only, and Magic's resistance extraction
gives no net that touches an npn13G2 terminal any resistance. This note gives what we know of
the rest of the wiring: the floor plan that keeps the RF paths short, the current density of every
DC path, the resistance and inductance of every RF path from the layout script's own report, the
lines to the lumped networks, the wiring ladders that the RF benches insert into the extraction,
and the records made on them.

Floor plan
----------

The quad is one row of sixteen cascode columns at the core's top edge, each a CE unit with the CB
unit of its own half standing over it, with a dummy column at each end and a 13 um gap on the
axis. T2 and T4 stand where T1 and T3 stand mirrored about the axis (order 2 2 1 1 1 1 2 2, then
1 1 2 2 2 2 1 1), so both halves have exactly mirrored wiring and both centroids lie on the axis.
The layout script stops when the order breaks that mirror.

- LO. Each CE base has its own LO coupling MIM right under it (sixteen of 3.44 um, 146 fF a
  side as before). LOE enters on the axis from the bottom on TopMetal1 and reaches every MIM's
  top plate through a four-level binary tree whose branch points sit midway between the two
  units they feed, so every unit has the same path. The bottom plate climbs to its base through
  16 vias a level. LOB climbs the axis on TopMetal2 to the CB base MIM in the gap.
- RF. Each CB collector climbs through 12 vias a level and four TopVia1 to a TopMetal1 stub.
  Each net has a high bus on TopMetal2 and a low bus on TopMetal1 in each half (rfp high on the
  left and low on the right). A low-bus unit joins its bus from the stub, a high-bus unit climbs
  through two TopVia2 and crosses the low bus on TopMetal2. The buses cross once on the axis, where
  each net changes layer once through two TopVia2, with 8 um of TopMetal2 and 15.05 um of
  TopMetal1 each, so rfp and rfn carry equal wiring (4.54 ohm and 49.2 pH to the farthest unit,
  against 4.38 and 4.99 ohm before). The layout script stops when the two crossings' lengths or
  via counts differ. RFP and RFN leave at the top edge, 5 um either side of the axis, where the
  balun sits, and a vss pin between them, with a via wall and a Metal1/Metal2 strip down the axis
  into the plane, is the return of the balun's centre-tap trap (7.8 pH and 0.52 ohm with the
  10 um to the balun, of which 4.35 pH lie outside the core).
- Ground. The CE emitters join a Metal1 and Metal2 bar through the row, which drops between the
  columns into a Metal1 and Metal2 plane under the MIMs and the LO tree. The plane has two 1 um
  slits between the tree's bars (no plate may be 30 um wide), and the VSS pin sits on it beside
  the LO pins, so the LO current returns right under its own tree.
- DC and IF. The IF buffer, the bias mirror, R_B and the decoupling MIMs form a side block left
  of the quad (the channel layout of the earlier core), and reach the quad by bp, bn and vb3
  only. bp and bn rise between two ground risers. The lines that join the bases (bp, bn) and the
  middle nodes (midp, midn) swap heights on the axis, so both nets of each pair see the same
  neighbours.

The picture of the quad shows the RF paths (doc/plots/viedra_quad_rf.png, ``make layout-plot``):
TopMetal2 buses in orange, the TopMetal1 LO tree and collector stubs in red, the ground plane in
grey.

.. image:: plots/viedra_quad_rf.png

Current density
---------------

Every DC path is sized from its current at fast_cold in the high range, from the operating point
of the schematic IP, times a margin of 1.25, against the kit's figures (SG13G2 process
specification, current densities): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um (0.6 mA for 0.2 to
0.3 um), TopMetal1 15 mA/um, TopMetal2 16 mA/um, Via1 to Via4 0.4 mA, TopVia1 1.4 mA and TopVia2
10 mA a via. The script stops with the list of every short element. The currents and the via
counts and widths drawn for them stand in one table at the top of the script, and
tests/test_layout_script.py plants a short via array and a narrow supply track.

.. list-table::
   :header-rows: 1

   * - Path
     - Current (mA)
     - Drawn
   * - Quad unit, collector and emitter
     - 1.18
     - 12 Via1 to Via4, 4 TopVia1, 2 TopVia2, 1.5 um Metal2
   * - Collector bus, each
     - 9.4
     - 4 um TopMetal2
   * - Quad ground plane beside the VSS pin (quad half and side block)
     - 15.2
     - 31.6 um of Metal1 and Metal2
   * - IF follower and its tail
     - 1.77 to 1.85
     - 6 vias a level, 1.2 um stubs and tracks, tail strips strapped on 1.2 and 0.6 um of Metal2
   * - Bias replica unit and its PMOS
     - 1.19
     - 4 vias a level, 0.8 um, PMOS fingers widened to 0.8 um
   * - CB base bias and IF common-mode branches
     - 0.35 to 0.46
     - 2 vias a level, 0.8 um tracks
   * - Side block supply and ground
     - 5.8
     - 4 um Metal4 tracks, 4 um Metal3 strap, 21 vias a level into the quad's plane
   * - Every other terminal
     - below 0.11
     - one via a level, 0.4 um

The tails keep two fingers, each strip strapped along its length on Metal2 through a Via1 every
0.6 um, and the replica PMOS keeps four fingers with its strips widened to 0.8 um of Metal1. Eight
narrow fingers a tail would have done as well, but they added 12 transistors to the extraction
and 23% to the cost of a transient step.

RF paths
--------

The layout script (``make gds``) writes build/gds/viedra_core_wiring.json with every RF path
from its pin, or its MIM, to its farthest device. Via counts are counted in the drawn layout at
every unit, and the fewest sets the path. Resistance takes the kit's sheet resistance (Metal2 to
Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011 ohm a square) and via resistance (Via1 to Via4
9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm a via, typical; 20, 4 and 2.2 ohm at the kit's high
end). Inductance takes Hammerstad's quasi-static microstrip impedance in air, L = Z0 / c, with the
strip's thickness neglected, over the ground plane where a line runs over it and over the
substrate elsewhere, and Rosa's formula for the partial inductance of a straight bar for each
via stack. The figures below are layout estimates, from the report that ``make gds`` writes for
the final layout.

.. list-table::
   :header-rows: 1

   * - Path
     - From, to
     - Length (um), layers
     - Vias a level
     - R typical / high (ohm)
     - L (pH)
   * - loe
     - LOE pin to the top plate of an end unit's MIM
     - 85.3, TopMetal1
     - none
     - 0.54 / 0.54
     - 41.2
   * - lob
     - LOB pin to the CB base MIM
     - 37.5, TopMetal2
     - 4 TopVia2
     - 0.38 / 0.65
     - 22.0
   * - bp, bn
     - a unit's MIM bottom plate to its base
     - 4.4, Metal5 and the stack
     - 16 Via1 to Via4
     - 2.46 / 5.21
     - 3.4
   * - cb
     - CB base MIM to the end CB unit's base
     - 53.5, Metal3 and Metal4 together
     - 18 Via3 and Via4 in the tabs, 18 Via1 to Via3 at a unit
     - 3.97 / 7.03
     - 22.0
   * - midp, midn
     - CE collector to the CB emitter above it
     - 4.6, Metal2
     - 12 Via1
     - 1.02 / 1.93
     - 2.2
   * - rfp
     - end T3 collector to the RFP pin
     - 83.9, TopMetal1 and TopMetal2
     - 12 Via1 to Via4, 4 TopVia1, 2 TopVia2
     - 4.38 / 9.05
     - 55.4
   * - rfn
     - end T4 collector to the RFN pin, through the crossing
     - 83.9, TopMetal1 and TopMetal2
     - as rfp, and 4 and 4 TopVia2 at the crossing
     - 4.99 / 10.20
     - 53.7
   * - vss
     - end CE emitter to the VSS pin
     - 65.1, Metal1 and Metal2 together
     - none
     - 0.36 / 0.36
     - 1.4

The LO path is the farthest unit's own; with all sixteen units driven together the tree is
12.8 pH more at LOE (the root 2.6 pH and the weighted branches) and 0.16 ohm. The CE emitters'
loop closes through the plane under the LO tree, so the inductance common to the sixteen
emitters is the tree's trunk, counted in loe. The emitter's own bar and strap add 1.4 pH and
0.36 ohm.

The command bench ``wiring`` prints the largest high-end resistance of the LO paths (loe, lob,
bp, bn, cb) and of the RF paths (midp, midn, rfp, rfn, vss). Their project rows hold them to
12 ohm and 14 ohm, about 1.4 times the drawn figures (7.0 and 10.2 ohm, cb and rfn), so a
change that adds a few ohm passes while a via array drawn as one via fails. A single via adds 9
to 19 ohm on an LO path (planted fault wiring_base_via: 24.0 ohm). The margin costs little where
it is largest. The cb path is in series with the LOB branch, where the LO match's 4.9 ohm
damping resistor moved the gain at tt by 0.07 dB and the CB drive phase by 0.3 to 0.4 deg (conv
and lo_phase, extracted, whole CI runs before and after it), so 5 ohm more on cb costs about as
much.

Lines to the lumped networks
----------------------------

The LO match sits 15 um below the LO pins and the balun 10 um above the RF pins, so the LO match
lies 87 um from the balun. The lines between are lumped series elements of the top level
(cir/feeds.spice), with values from the same formula: LOE 7.11 pH and 0.09 ohm (TopMetal1,
3 um), LOB 8.61 pH and 0.041 ohm (TopMetal2, 4 um), RFP and RFN 6.24 pH and 0.028 ohm each
(TopMetal2, 4 um). A unit test holds them to the report. The LO match (15 pH to LOE, 100 pH and
a 4.9 ohm rsil resistor to LOB, a 64 fF shunt MIM) and the balun (27 pH primary, 38 pH secondary,
200 fF trap) were tuned again with them in place. The resistor damps an oscillation at half the
LO frequency that the retuned networks first allowed at fast_cold (Design failures).

The mutual inductance of the LO feed (LO match to the tree, the tree's branches weighted by
their share of the current) and each RF path (pin line and half of the balun's primary, taken as
one octagon of the turns' mean diameter carrying the current twice), by Neumann's formula on
filaments in the plane of the layout, is 1.87 pH from LOE and 3.07 pH from LOB to each of RFP and
RFN. It is the same to both to the last digit, because the LO paths lie on the axis and the RF
paths are mirror images, so it drives the collectors in common mode only. The retune attempts on
the wired core coupled the feed lines by these figures (Design failures, Networks on the wired
core); the top level as signed off does not carry them yet.

Wired sign-off
--------------

Magic extracts capacitance only, and its resistance extraction leaves every npn13G2 terminal net
without resistance, while at 138 GHz one picohenry is 0.87 ohm. The RF benches of the sign-off
therefore run through benches/wired.py, the project's back-annotation step. It reads signoff's
own extraction of the core ($SIGNOFF_NETLIST), inserts the wiring ladders of the layout script's
report, writes the wired netlist into the run folder, runs the bench's plain deck on it with
$SIGNOFF_HEADER, and then the bench's measurement step. It exits non-zero when the report or the
netlist cannot be read, a net or a unit count differs from the report, ngspice reports an error,
or the measurement fails. conv, iso, stab and fixed_leak are command benches on it, and the
model's block runs and lo_phase call it from model/characterise.py. settle, loop and balun see no
RF through the core and stay as they were. A project's own extraction may hold only resistors and
capacitors beside the kit's devices, so the wiring cannot enter through signoff's ``extracted``
key (pending row wired_core, a tool row).

The ladders follow the drawing, a tree a net rooted at the net's pin or at a point the report
names:

- loe: the trunk, every bar and riser of the binary tree with its branch points, and a leaf to
  each LO MIM's top plate,
- lob: the TopMetal2 line to the CB base MIM,
- bp and bn: the track from R_B through the side block, the joining line along the row and each
  column's pad stack, with the MIM's bottom plate and the base at their own nodes,
- xquad_cb: the tabs of the CB base MIM, the cb line with a node at each column and each base's
  via stacks, and xrb3 at the line's end,
- xquad_midp and xquad_midn: each column's CE collector to its CB emitter, and the joining lines,
- rfp and rfn: each collector stack to its bus tap, the buses, the crossing and the pin line,
- vss: each CE emitter through the bar, its strap and the plane to the pin,
- vcc, vbias and vb3: the side block's supply and bias lines, resistance only.

Each segment carries its resistance, typical at tt and the fast corners and the kit's high end at
the slow corners, and its inductance, both from the same formulas as the path report. Magic
numbers the devices without their place, so the units of one kind and half take the columns of
that half in netlist order. Their mismatch draws are independent, so the statistics do not move.
Four nodes, vce_t1 to vce_t4, hold the largest collector-emitter voltage of each stage and half
at every instant, read at the units' own terminals, and conv takes its peak V_CE from them.

Each net's extracted capacitance follows its ladder. Capacitance to a supply is spread over the
ladder's nodes by length (half of each adjacent segment) and lumped a node to VSS. Capacitance
between two wired nets goes to the columns where both have units, or else from each net's
columns to the other's nearest column, half from each side. The rest stays at the roots, and
chains through untapped nodes become one segment. Spreading every capacitor by length on both
ends made the step three times as costly as the bare extraction's (Design failures, Wired
netlist three times slower than the extraction).

tests/test_wired.py holds a small tree to hand values: 14 pH in common mode (trunk 10 pH, two
bars of 6 pH, four leaves of 4 pH) and 4 pH between the p and n leaves, where a star of one
element a unit would give 20 pH. On the drawn tree the layout tests give 15.35 pH for all sixteen
leaves with the root and 2.00 pH a side between the halves. The tests also plant a missing net, a
wrong unit count, a tap off the ladder, a garbled report and an unknown corner, which must fail.

The LO match and the balun are not yet retuned on the wired core (Design failures, Networks on
the wired core), so the benches still run with ``--bare``, the same plain decks on the
extraction without its wiring, and the top level keeps the networks, the feed lines and the
centre-tap trap as they were signed off. Taking ``--bare`` out of signoff/viedra.toml puts the
wired core under the sign-off (pending row wired_networks).

Resistance extraction
---------------------

``make rc-compare`` runs conv at tt and slow_hot on the bare extraction (``--bare``, no wiring
inserted) twice, extracted with capacitance only and with Magic's resistance (``parasitics =
"rc"`` in a copy of the configuration), and writes runs/rc_compare.txt. The run on commit
eaee090, before the benches ran through the wiring script, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, c / rc
     - slow_hot, c / rc
   * - Conversion gain, high range (dB)
     - 1.66 / 4.81
     - -3.93 / -0.71
   * - Conversion gain, low range (dB)
     - 0.83 / 3.73
     - -5.67 / -2.40
   * - Peak V_CE, high / low range (V)
     - 1.207 / 1.174 against 1.339 / 1.304
     - 1.224 / 1.167 against 1.284 / 1.227
   * - Supply power, high / low range (mW)
     - 35.9 / 24.4 against 32.9 / 23.2
     - 25.9 / 17.8 against 24.2 / 16.8

With resistance the gain is 2.9 to 3.3 dB higher, the quad draws less current and the peak V_CE
rises by up to 0.13 V, which leaves 0.06 V to the specification's 1.4 V at tt. Magic gives no
npn13G2 terminal any resistance, so this run sees the resistance of the LO tree, the MIM
plates, the bias and IF lines and the supplies, and none of the via stacks at the units. The
record lists the half-LO figure as missing on both sides, because the run started before conv's
configuration declared that figure's unit, and signoff then left the row unjudged. The conv logs
of both runs give it below 0.002 mV.

Bounding run
------------

The bounding run inserted the report's estimates as a star, one series R and L a unit with a
common element at the net. The wired sign-off replaced it by the ladder that the layout draws
(benches/wired.py), and ``make bounding`` is gone.

Wired against bare extraction
-----------------------------

The records from here on run outside CI (``benches/wiring_runs.py``, one Makefile target each). Each
runs on the drawn core as it stands in build/gds, two simulations at once unless JOBS is set, keeps
its runs under build/records and writes its table to runs/. A record fails when a run fails or a
figure is missing. Its header names the date, the commit the work tree is based on, and the values
of the LO match and the balun that the runs used, because both networks are still being retuned. A
record whose networks change during its runs fails. Every run quoted below used the LO match with
xcsh 6.5 um square, xle 15 pH and xlb 100 pH, and the balun with lp 27 pH, ls 38 pH, xcp 1.2 um
square and xct 11.5 um square. The final layout differs from the layouts of commits 4ae195d to
d06683a only by the substrate tie columns beside the IF tails, and its wiring report is the same
byte for byte. Of the records below, only wired-compare was run again on the final layout; the
others name the earlier work trees they ran on.

``make wired-compare`` runs conv, fixed_leak and lo_phase at tt and slow_hot on the wired core
(the configuration as it is) and on the bare extraction (a generated copy of the configuration in
which each of these benches' commands gets ``--bare``). runs/wired_compare.txt lists every figure
the benches print, on both netlists, with its shift (wired less bare).

The run of ``make wired-compare COMPARE_CORNERS=tt,slow_hot JOBS=4`` on 2026-12-24 (work tree at
commit 86803b2, the final layout, signoff's capacitance-only extraction through wired.py with and
without ``--bare``, runs/wired_compare.txt) gave at tt:

.. list-table::
   :header-rows: 1

   * - Figure, high / low range
     - Bare
     - Wired
     - Shift
   * - Conversion gain (dB)
     - 1.43 / 0.58
     - -6.86 / -8.19
     - -8.29 / -8.77
   * - Peak V_CE at the units (V)
     - 1.207 / 1.174
     - 1.524 / 1.477
     - +0.317 / +0.303
   * - Quad current (mA)
     - 13.28 / 8.99
     - 13.19 / 9.56
     - -0.09 / +0.57
   * - Supply power (mW)
     - 35.85 / 24.37
     - 35.65 / 25.49
     - -0.20 / +1.12
   * - Nominal LO leak at RF (dBm)
     - -47.3 / -48.7
     - -49.3 / -50.3
     - -2.0 / -1.5
   * - 138 GHz common mode at RFP and RFN (mV)
     - 46.2 / 35.6
     - 114.3 / 91.5
     - +68.1 / +55.8
   * - Gain drift over 10 ns (dB)
     - 0.004 / 0.007
     - 0.003 / 0.046
     - -0.000 / +0.039
   * - fixed_leak (dB)
     - 55.4 / 57.3
     - 57.9 / 57.0
     - +2.4 / -0.3
   * - CB drive phase (deg)
     - -52.8 / -51.9
     - -20.9 / -24.4
     - +31.9 / +27.5

On the wired core at tt the high-range gain misses the specification's -6 dB and the peak V_CE
its 1.4 V, the low range's drift comes to 0.046 dB against the project's 0.05 dB, and the CB
drive phase moves 28 to 32 deg towards the top of its band. These are the networks that were
tuned on the bare extraction, which the configuration still simulates (``--bare``) until they
are retuned on the wired core. The half-LO figure stays at or below 0.005 mV on both netlists.
runs/wired_compare.txt holds every figure, with the RF tones.

At slow_hot the same run gave:

.. list-table::
   :header-rows: 1

   * - Figure, high / low range
     - Bare
     - Wired
     - Shift
   * - Conversion gain (dB)
     - -4.34 / -6.06
     - -13.18 / -15.11
     - -8.84 / -9.05
   * - Peak V_CE at the units (V)
     - 1.222 / 1.165
     - 1.415 / 1.362
     - +0.193 / +0.197
   * - Quad current (mA)
     - 9.88 / 6.68
     - 9.78 / 6.72
     - -0.10 / +0.03
   * - 138 GHz common mode at RFP and RFN (mV)
     - 43.3 / 35.0
     - 97.5 / 80.3
     - +54.2 / +45.3
   * - fixed_leak (dB)
     - 56.7 / 57.3
     - 63.2 / 62.7
     - +6.5 / +5.4
   * - CB drive phase (deg)
     - -55.8 / -52.8
     - -37.9 / -47.7
     - +17.9 / +5.2

At slow_hot the wired core loses about 9 dB in both ranges, so the high range reads 7 dB below
the specification's -6 dB, and the peak V_CE passes 1.4 V by 15 mV. With the tt record this is
the case for retuning the networks before the wired core can be signed off (Design failures,
Networks on the wired core).

An earlier run the same day, on wired.py and conv.sp before the wired netlist joined untapped
chains and conv read the peak V_CE at the units, failed, because lo_phase stopped at its wired
operating point (``Transient op failed, timestep too small`` at a CB unit).

Resistance of the report against Magic's
----------------------------------------

Magic gives resistance to the pieces of the LO tree, the MIM plates, the supplies and the bias
and IF lines, and the report's ladders cover some of the same nets. ``make rc-check`` compares
the two on those nets with conv at tt in three runs:

a. the bare extraction, capacitance only,
b. the bare rc extraction,
c. the capacitance-only extraction with the report's ladders of those nets alone, their
   inductance set to zero (a generated copy of the report, passed to wired.py with ``--report``).

The shifts of runs b and c from run a must agree within 1 dB of gain, 5% of the quad current (of
its value in run a) and 20 mV of peak V_CE, in both ranges. The record prints the three runs, both
shifts and the verdict. If they disagree, the report is corrected.

The same target traces the rc shift to its nets. It runs the rc extraction once for each group
of nets below with Magic's resistors on that group shorted (``benches/wired_rc.py --short``,
every piece joined to its net's main node), and prints each figure with the part of the rc
figure that the group carries (the full rc run less the shorted one).

.. list-table::
   :header-rows: 1

   * - Group
     - Nets
   * - supplies
     - vcc, vss
   * - bias
     - vb3, vbias, vtail, xquad_cb and the bias mirror's nets (xbias_*)
   * - if
     - ifp, ifn, vifcm and the IF buffer's nets (xbuffer_*)
   * - lo
     - loe, lob, bp, bn (the LO tree and the LO MIMs' plates)
   * - rest
     - every other net with Magic's resistance (the inner nodes of the long rppd resistors, range)

``make rc-check`` has not been run. It takes eight conv runs at tt, six of them on the rc
extraction at about 25 minutes each.

Wired core on the rc extraction
-------------------------------

benches/wired_rc.py is the back-annotation for the rc extraction, built on wired.py's functions.
On each net that Magic left whole (the collectors and the middle nodes) it inserts the report's
ladder as wired.py does. On each net that Magic split into pieces it keeps Magic's resistance and
adds only the ladder's common-mode inductance, from the ladder's inductors by nodal analysis with
all taps tied, as one series inductor between the net's port and everything else on the net.
On a net that is no port of the core, the devices that its ladder does not tap feed it, so they
share one node behind the inductor. Units are matched on the net names of their pieces
(``X18 loe__label5xt0 bp__w_51521_12226t7 cap_cmim`` is the LO MIM of a p unit). The netlist's
first line says which nets got a ladder and which an inductor, and of what value.

``make rc-wired`` runs conv on it at tt, fast_cold and fast_hot and prints gain, quad current and
peak V_CE in both ranges, with peak V_CE against its target of 1.3 V.

For the records that compare, ``--bare`` writes the rc extraction as it is and ``--short GROUP``
writes it with one group's resistors shorted. Both add wired.py's peak V_CE sensors
(vce_t1 to vce_t4), which conv reads.

``make rc-wired`` has not been run. To show that wired_rc.py runs, a scratch configuration (not
a record) ran benches/step_probe.sp at tt on the rc extraction through it, wired, bare and with the
lo group shorted, and through wired.py on the capacitance-only extraction with the report's
resistance alone. All four finished. With the report of 2026-12-21 the wired rc netlist carries
the ladders of rfp, rfn, xquad_midp and xquad_midn, and these common-mode inductances:

.. list-table::
   :header-rows: 1

   * - Net
     - Common-mode inductance (pH)
     - Placed
   * - loe, lob, vss
     - 15.35, 21.99, 0.09
     - at the port
   * - bp, bn
     - 45.59, 25.79
     - at the R_B resistor of each (X8, X38)
   * - xquad_cb
     - 1.82
     - at the CB base MIM (X53)
   * - vcc, vbias, vb3
     - none
     - wired.py takes these as resistance alone

Middle node impedance
---------------------

``make zmid`` runs benches/zmid.sp through wired.py at fast_cold and slow_hot in both ranges,
with the LO and the IF off. The deck drives AC currents into the middle nodes (+0.5 A into
xquad_midp and -0.5 A into xquad_midn for the differential mode, +0.5 A into each for the common
mode) from 1 to 300 GHz in 0.25 GHz steps. We take Z_dm = (v(midp) - v(midn)) / 0.5 A and Z_cm
as the mean of the two voltages over the 1 A in all. A negative real part would mean that the CB
stage with its base wiring can oscillate at that frequency when the node's load does not
outweigh it. The record prints the least real part, its frequency and the impedance at 69 and
138 GHz.

On the wired core xquad_midp is the root of its ladder, at the Metal3 bridge on the axis, and
each unit hangs behind the 0.3 um Metal4 joining line (6.7 ohm to the nearest unit) and the 9 ohm
of its Via2 and Via3. Driven there, the figure is mostly that line. The record therefore also runs a
generated copy of the deck (zmid_units) that spreads each drive over the eight units' nodes where
the CE collector meets the CB emitter, 1/8 of the current each, and reads the mean voltage of
those nodes. The node names come from the report's ladders.

The run of ``make zmid`` on 2026-12-21 (work tree at commit 5cb9e2c with uncommitted changes,
the wired netlist of wired.py on signoff's capacitance-only extraction) gave:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Units, dm: least Re (ohm) at (GHz)
     - Units, cm: least Re (ohm) at (GHz)
     - Units, cm: Z at 69 GHz (ohm)
     - Root, dm / cm: least Re (ohm)
   * - fast_cold, high
     - 8.56 at 97.25
     - -0.84 at 60.25
     - 12.1 - 22.3j
     - 21.0 / 3.36
   * - fast_cold, low
     - 9.65 at 300
     - 2.51 at 51.0
     - 13.1 - 22.1j
     - 26.4 / 6.15
   * - slow_hot, high
     - 8.28 at 300
     - 2.36 at 300
     - 10.9 - 13.3j
     - 38.6 / 9.52
   * - slow_hot, low
     - 7.49 at 300
     - 2.16 at 300
     - 10.9 - 14.8j
     - 37.2 / 9.23

Every real part is positive except one. The common mode at the units goes negative at fast_cold
in the high range, from 57.5 to 61.25 GHz, with its least of -0.84 ohm at 60.25 GHz (reactance
+33 ohm), just below a parallel resonance near 63 GHz where the real part is about 55 ohm.
fast_cold is also the corner where the pumped cascode oscillated at half the LO frequency before
the LOB damper went in. This run has the LO off, so the pumped case rests on the half-LO row and
on ``make lo-up``, which has not been run. An earlier run the same day, on wired.py before it
joined untapped chains of its ladders and took vcc, vbias and vb3 as resistance alone, gave
+0.56 ohm at 59.5 GHz for the same case.

LO drive 3 dB up
----------------

``make lo-up`` runs conv at fast_cold on the wired core with the LO 3 dB up (a generated copy of
benches/conv.sp with lo_open 1.415 V in place of 1.002 V and nothing else changed) and prints the
gain, the peak V_CE and the 69 GHz common mode at the collectors (half_lo_cm_mv) in both ranges.

The run of ``make lo-up JOBS=2`` on 2026-12-21 (work tree at commit 4ae195d, finished on b83be39,
networks as built, runs/lo_up.txt) failed: the wired conv at fast_cold outlasted wired.py's
44 minutes in the low range, so the record prints no figure. The high range had finished, and its
run folder (build/records/lo-up/lo_up/spec/conv/fast_cold) gives, read by hand with
benches/measure.py over 37 to 38 ns: a gain of -2.4 dB, a peak V_CE of 1.90 V at a T3 unit and
1.41 V at a T1 unit, and 0.006 mV of 69 GHz common mode at the collectors, with 22.6 mA of quad
current. The 69 GHz mode does not grow there, but the peak V_CE is far past 1.4 V, as it is at tt
with the LO at its own level. The record needs a longer time-out on the wired core (the copy keeps
the bench's own 44 minutes) and networks retuned on the wired core before it means much.

Step cost
---------

``make step-cost`` runs benches/step_probe.sp (1.5 ns of the whole IP with the LO on) at tt on
the wired core and on the bare extraction, and divides ngspice's transient analysis time by its
transient timepoints.

The run of ``make step-cost`` on 2026-12-21 (work tree at commit 5cb9e2c with uncommitted
changes) gave:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Lines
     - Transient CPU (s)
     - Timepoints
     - ms a timepoint
   * - Wired (wired.py on signoff's capacitance-only extraction)
     - 1354
     - 23.7
     - 7132
     - 3.32
   * - Bare extraction (wired.py ``--bare``)
     - 455
     - 10.1
     - 5976
     - 1.70

A timepoint of the wired core costs 1.96 times the bare one, and with its 19% more timepoints the
transient costs 2.3 times as much. The two runs shared the machine with other work, so the
figures carry a few percent of load. An earlier run the same day, on wired.py before it joined
untapped chains and took vcc, vbias and vb3 as resistance alone, gave 6.45 against 2.10 ms a
timepoint (3.1 times). conv and iso take about 85% of the CI's CPU time, so at 2.3 times their
cost the whole CI would still run well over its ceiling of 200 CPU minutes.
