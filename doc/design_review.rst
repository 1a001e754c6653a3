Design review
=============

The plan was reviewed before the circuits existed, and the first cut and a second version of
the plan were reviewed after it, each time by reviewers who had only the requirements and the
material under review. The reviews worked by hand calculation, by reading the kit's models and,
for the first cut, by reading its netlists and runs. Each table keeps the failing cases that
held, how the design answers them and which run shows it. Cases marked open are on the pending
list. Figures in the first two tables come from the schematic with estimated wire loads, from the
first cut's whole sign-off run, except the slow_cold conv run to 72 ns, which was one run of the
same deck outside the sign-off.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The range switch as an NMOS in the reference branch has its source a V_BE above ground,
       so at slow_cold with RANGE at 1.08 V it never turns on and the high range is the low one.
     - blocks cg_high, settle
     - The switch is an sg13_hv PMOS on VCC that adds the second reference resistor. A
       grounded-source sg13_hv NMOS on RANGE pulls its gate down.
     - loop bench prints iref_ua in both ranges at every corner (67.8 and 42.6 uA at
       slow_cold, 102.0 and 64.9 uA at fast_hot); power rows at tt; settle in both directions
       at every corner.
   * - R2
     - Isolation was budgeted at 3 sigma of the leak, but the row takes mean minus 3 sigma of
       the dB figure, whose spread is 9.65 dB whatever the mismatch.
     - blocks isolation rows
     - CE bias is a base current through R_B (one rppd a side, see F4), which suppresses
       the area draw by about 20 dB. Eight npn13G2 units per CE side. Gain kept at target.
     - iso at 16 samples at tt; ``make iso200`` for 200 samples outside CI.
   * - R3
     - A centre-tapped primary with uncoupled halves puts a 138 GHz tank of several hundred ohm
       on each collector, and the common-mode LO current drives T3/T4 past 1.4 V.
     - blocks vce_max
     - Primary halves coupled (k_hh 0.6) and a centre-tap common-mode trap. Balun values fixed
       from the physics of the winding before any isolation run.
     - balun bench: zcm_ohm at every corner (row zcm, at most 10 ohm, 4.0 to 4.4 ohm) and the
       common-mode rejection; conv prints the 138 GHz common-mode amplitude at RFP/RFN (30 to
       46 mV).
   * - R4
     - The device setting the CB base a fixed drop below VCC has its collector near 1.9 V,
       which no npn13G2 may see.
     - blocks vce_max
     - Every bias device with its collector or drain above about 1.2 V is an npn13G2v or an
       sg13_hv MOS. vce_max covers every npn13G2.
     - conv prints vce_max_v over the whole run in both ranges at every corner.
   * - R5
     - A stiff CE base voltage lets the LO-on quad current follow the LO amplitude (34 mA at
       fast_cold, 9 mA at slow_hot).
     - risks cg_low, power_low, vce_max
     - A beta-tracking replica loop sets V_bias, and each CE side takes its bias as base
       current through R_B. The CB base bias does not move with RANGE.
     - conv prints quad_high_ma and quad_low_ma at every corner (10.0 to 18.8 mA high, 6.7 to
       13.6 mA low); bias_loop at every corner. The spread follows the reference current,
       which is still open (pending row reference_spread).
   * - R6
     - RF benches measured before the bias poles had settled, and adjacent windows hid the drift.
     - risks model_agreement, cg rows
     - Slowest bias pole at most 6 ns at slow_cold. Measurement at 34 to 36 ns, with a window
       10 ns earlier that must agree within 0.05 dB. Each range starts from its own operating
       point.
     - row conv_settled at every corner (at most 0.048 dB); conv at slow_cold run by hand to
       72 ns gave 1.1752 dB against 1.1733 dB at 36 ns; settle catches the planted decoupling
       fault. The slowest bias pole is about 20 ns at slow_cold, not 6 ns, and range switching
       still settles within 108 ns.
   * - R7
     - The CPU time of all the runs exceeded the CI aim.
     - cost
     - Budget rebuilt on a measured cost per time step; each bench sets minutes.
     - CI timing in the README: 49 minutes on 8 cores in the first cut, so the aim was missed;
       now 29.8 minutes and 109.3 CPU minutes with the model and the LO-phase fault (F3).
   * - R8
     - A half-peak duty cycle overstates g1 by about 1 dB.
     - risks model_agreement
     - The rectangle's alpha and g_max are fitted to the waveform's g0 and g1.
     - tests/test_model.py recovers g0 and g1 of a raised-cosine gm (the half-peak rectangle
       would miss g1 by 2.1 dB there) and checks the rectangle's coefficients against a
       numerical Fourier series; model_agreement is judged at every corner in both ranges.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The stability row watched only the RF port, where a common-mode oscillation of the core
       cancels like the LO does, so a core oscillating at 10 mA per collector could still pass.
     - hides an oscillation
     - stab kicks the LO port and the RF port in separate runs, in both ranges, and prints the
       ring-down at RF, LOE, LOB and the mean of RFP and RFN. Every value is judged.
     - stability row, 16 values per corner.
   * - S2
     - An NPN follower from the replica collector to V_bias needs the collector above VCC. The
       suggested sg13_hv PMOS source follower fails too: its 0.9 to 1.0 V of V_GS puts the
       replica collector near 0.1 V at fast_cold, where V_bias is about 1.05 V.
     - blocks the bias loop
     - The replica collector drives an sg13_hv PMOS diode. A device of 1/40 of its width is
       compared with a mirrored share of the reference, and a PMOS common-source stage drives
       V_bias. The replica keeps V_CE of 0.7 to 1.1 V over the corners.
     - bias_loop at every corner; conv prints quad_high_ma and quad_low_ma.
   * - S3
     - vce_max was read only after settling, so the LO turn-on surge and a range switch with
       the LO on were never seen.
     - hides a breakdown
     - conv takes the peak V_CE of every npn13G2 over the whole run from LO turn-on, and each
       run switches RANGE to the other range at 34.5 ns with the LO on.
     - vce_max row at every corner.
   * - S4
     - With 16 samples the mean minus 3 sigma of the isolation scatters by 7 to 8 dB from seed
       to seed, so a core 5 dB short can pass on one fixed seed.
     - release risk
     - The 16-sample CI row stays. ``make iso200`` runs 200 samples; its mean minus 3 sigma
       must reach 30 dB before a release.
     - ``make iso200`` on the extracted core: 30.02 dB (high) and 33.64 dB (low) over 200
       samples at tt, so the high range meets the bar by 0.02 dB.
   * - S5
     - With the inter-winding capacitance of the balun only at the winding ends, the model hid
       the common-mode swing of the centre tap and overstated the isolation by about 10 dB.
     - hides an isolation loss
     - xfmr_q15 puts a quarter of the capacitance at each end and half between the centre tap
       and the secondary midpoint. The fixed leak of the balun has its own figure.
     - balun bench prints cm_leak_iso_db at every corner (row balun_leak, at least 30 dB).

Third review
------------

Cases F1 to F6 come from the review of the first cut and its whole sign-off run, cases V1 to V5
from the review of the second version of the plan. Figures marked extracted come from the drawn
core in the whole CI run that the README names, the others from the schematic, each from the run
named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The CB base sat a fixed drop below VCC, so the middle node rose as T3's V_BE fell at
       hot, and T2 reached 1.49 V at fast_hot in the low range.
     - blocks vce_max
     - The CB base sits below VCC by the drop of an npn13G2v V-to-I converter, which grows as
       V_BE falls. Most of the LO power moved from the CB base to the CE bases, which lowers
       the LO swing at the tied CB base.
     - vce_max at every corner over the whole run, with a range switch with the LO on.
       Met: 1.227 V at worst (fast_hot, extracted, CI run), 1.306 V at the crossed corners.
   * - F2
     - The random LO leak was near 32 dB rms against the 50 dB rms that the isolation rows
       need, so they read 13.4 and 16.4 dB.
     - blocks both isolation rows
     - ``make leak-budget`` finds each device kind's share of the leak by perturbation. It put
       T3/T4 first (34.3 dB rms) and T1/T2 second (38.4 dB). Three recorded attempts followed
       (Design failures): the LO split toward the CE bases, eight CB units a side, and a CB
       base shunt, which was not kept.
     - iso at 16 samples at tt. Met on the extracted core in the CI run: 30.8 dB (high range)
       and 34.0 dB (low range), so the high range has 0.8 dB of margin on one set of seeds.
   * - F3
     - The whole CI took about 330 CPU minutes, about 160 minutes on a 2-core machine.
     - blocks landing on small machines
     - 0.8 pF IF coupling MIMs in place of 1.2 pF (the LO-on bias pole falls from about 7.5 to
       5 ns at slow_cold), conv measured at 36 to 38 ns, iso at 9 to 10 ns, bias devices
       drawn with long fingers so the extracted core has 16 MOS devices, not 106.
     - CPU time of the whole CI in the README: 109.3 CPU minutes and 29.8 minutes on 8 cores,
       with the model bench (9.8 minutes) and the LO-phase fault in it.
   * - F4
     - R_B and the replica base line were chains of 8 and 16 rppd, which match no better than
       one resistor of the same area and cost 22% of a step.
     - cost
     - One rppd a side for R_B and one for the replica line. The layout draws them as series
       segments.
     - the R_B term of the leak budget (60.5 dB rms, first cut); LVS of the drawn core.
   * - F5
     - The pending list said the CB drive adds no conversion current.
     - wrong record
     - Corrected. The CB drive adds about 4.6 dB at tt in the first cut (2.25 against
       -2.37 dB with the CB base AC grounded).
     - tt runs of the schematic with the CB base AC grounded (Leak budget, CB stage's share of
       the gain): now 1.94 dB as built against 2.44 dB grounded. The model's block runs on the
       extracted core give the CB stage's own product as 0.17 to 0.25 of the output current
       over the corners (model bench, CI run), short of the equal share that double mixing aims
       at (pending row double_mixing).
   * - F6
     - The reference moves -21% to +27% over the corners, so the quad draws 10 to 19 mA.
     - risks vce_max
     - Not fixed. The spread comes from process and supply rather than temperature, so a
       V_BE or PTAT term alone does not narrow it. A self-biased delta-V_BE prototype had no
       operating point at -40 C (Design failures).
     - open (pending row reference_spread); conv prints the quad current at every corner.
   * - V1
     - A CB base of the form k VCC + V_BE hits the rail at slow_cold.
     - blocks vce_max or gain at the slow corners
     - The drop below VCC tracks V_BE and the middle node falls with VCC (0.85 to 0.89 V at
       slow_cold, 1.0 to 1.05 V at the fast corners, schematic, LO off).
     - vce_max at every corner; cg_high and cg_low at slow_cold and slow_hot; the crossed
       corners (``make crossed``).
   * - V2
     - The leak target ignored the balun's fixed leak and the scatter of a 16-sample sigma.
     - blocks both isolation rows
     - The budget is 50 dB rms of random leak. The leak budget's numpy draw adds the fixed
       phasor and reports the median and 5th percentile over sets of 16.
     - ``make leak-budget``; iso at 16 samples; 200 samples before a release (pending row
       iso200).
   * - V3
     - Longer settling would put conv and iso near 311 CPU minutes.
     - blocks the CPU target
     - Settling by a smaller coupling MIM, not a smaller R_B. The tolerance of iso stays at
       reltol 1e-4: a looser one was compared on two samples (Design failures) and not
       taken. Each run starts from its own operating point.
     - CPU time of the whole CI in the README.
   * - V4
     - The LO-phase fault is not caught by the gain rows or by model agreement.
     - planted-fault coverage
     - A project row on the model's CE-to-CB drive phase, with the model.
     - open: the model and the fault come later (pending rows model and fault_lo_phase).
   * - V5
     - The fixed-leak figure adds the balun's leak as a phasor, and a longer strap is invisible
       to a capacitance-only extraction.
     - planted-fault coverage
     - The fixed_leak bench prints half the difference of two AC runs with RFP and RFN swapped
       at the balun. The planted layout fault routes rfp beside the LOE line.
     - row fixed_leak (at least 40 dB, extracted) and fault layout_rfp_beside_loe.
       Met at 42.3 dB or more (extracted, CI run). The fault drops it to 15.3 to 18.4 dB, and the
       faults check of the CI run caught it.
