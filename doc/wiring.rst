Wiring of the drawn core
========================

The sign-off extracts the drawn core with capacitance only, and Magic's resistance extraction
gives no net that touches an npn13G2 terminal any resistance. This note gives what we know of
the rest of the wiring: the floor plan that keeps the RF paths short, the current density of every
DC path, the resistance and inductance of every RF path from the layout script's own report, the
lines to the lumped networks, and the two recorded runs that bound their effect.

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
- RF. Each CB collector climbs through 12 vias a level and four TopVia1 to a TopMetal1 stub and
  joins its own TopMetal2 bus with two TopVia2. Each net has one bus in each half (rfp on the high
  bus on the left, on the low bus on the right), and the buses cross once on the axis, where rfn
  passes under rfp on TopMetal1. RFP and RFN leave at the top edge, 5 um either side of the axis,
  where the balun sits.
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
paths are mirror images, so it drives the collectors in common mode only. The bounding run
couples the feed lines by these figures.

Resistance extraction
---------------------

``make rc-compare`` runs conv at tt and slow_hot twice, on the core extracted with capacitance
only and with Magic's resistance (``parasitics = "rc"`` in a copy of the configuration), and
writes runs/rc_compare.txt. The run on commit eaee090 gave:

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
npn13G2 terminal net any resistance, so this run sees the resistance of the LO tree, the MIM
plates, the bias and IF lines and the supplies, and none of the via stacks at the units. We
have not traced which of these resistances raises the gain. The record lists the half-LO
figure as missing on both sides, because the run started before conv's configuration declared
that figure's unit, and signoff then left the row unjudged. The conv logs of both runs give it
below 0.002 mV.

Bounding run
------------

``make bounding`` extracts the core with capacitance only, inserts the wiring report's estimates
in series at their nets in a copy of the extracted netlist and runs conv, fixed_leak and lo_phase
at tt and slow_hot, beside a plain run of the same benches (runs/bounding.txt). Where units
share a net, each unit gets its own element, sized so that the sixteen or eight together carry
the path's inductance and resistance for equal unit currents, and the part common to all units
sits between them and the net. Via resistance is typical at tt and high-end at slow_hot. The
LO feed lines couple to the RF feed lines with the report's mutual inductance. The run on commit
eaee090 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, plain / bounded
     - slow_hot, plain / bounded
   * - Conversion gain, high range (dB)
     - 1.66 / 7.53
     - -3.93 / -3.70
   * - Conversion gain, low range (dB)
     - 0.83 / 5.72
     - -5.67 / -5.10
   * - Peak V_CE, high / low range (V)
     - 1.207 / 1.174 against 1.228 / 1.200
     - 1.224 / 1.167 against 1.230 / 1.182
   * - Nominal LO leak at RF, high / low range (dBm)
     - -42.3 / -45.3 against -30.5 / -33.6
     - -44.4 / -47.2 against -40.9 / -43.4
   * - fixed_leak, high / low range (dB)
     - 48.9 / 51.5 against 36.8 / 38.9
     - 52.5 / 55.1 against 48.2 / 50.4
   * - cb_drive_phase, high / low range (deg)
     - -51.9 / -50.7 against -79.8 / -83.9
     - -53.6 / -50.2 against +13.1 / +75.6

The aim was a shift within 1 dB of gain and 2 dB of LO leak, with every row still met. The
bounded core misses it at tt. The locked rows that these benches judge (gain, peak V_CE,
power and settling) hold with the shifts, but the gain rises by 4.9 to 5.9 dB, the nominal LO leak
by 11.8 dB, the fixed leak falls below the project's 40 dB at tt, and the CB drive phase leaves
its band at both corners. Short runs of fixed_leak and lo_phase at tt on copies of the bounded
netlist, each with one group of estimates taken out (scratch, not recorded), split the shifts:

- Without the couplings of the LO feeds to the RF feeds, the drive phase comes back to -55 and
  -52 deg, and the fixed leak to 38.2 and 41.1 dB.
- Without the RF path elements, the drive phase is -48 deg in both ranges, so the phase shift
  needs both the couplings and the inductance between the collectors and RFP and RFN.
- Without the LOB and cb elements (22 pH on the LOB line, 4 pH and 1 ohm of the cb line for the
  sixteen bases together), the fixed leak is 44.4 and 45.3 dB.
- Without the LOE elements, the phase moves a further 18 deg the wrong way, to -102 and -97 deg.

The per-unit elements put each unit's own collector and base capacitance behind the path's
inductance, where the capacitance-only core has all of it at the pin. Putting the common
inductances at the top level's pins instead (feed lines of 22.5, 34.6, 20.5 and 20.1 pH for LOE,
LOB, RFP and RFN on the capacitance-only core, no couplings, scratch run at tt) moves the phase
only to -61 and -58 deg and leaves the fixed leak at 50.5 and 51.8 dB, so the figures move with
where the inductance sits against the units' capacitance. The networks were tuned on the
capacitance-only core, and the drive phases of the two netlists lie 29 to 32 deg apart at tt
and 66 to 125 deg apart at slow_hot, so no tuning centres both. Bringing the two netlists together needs a
shorter LOB path, less mutual inductance between the LO feeds and the collector buses, and the
networks tuned on the bounded core. This is open (pending row wiring_bounds).
