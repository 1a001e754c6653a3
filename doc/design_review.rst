Design review
=============

The plan was reviewed before the circuits existed, and the first cut and a second version of
the plan were reviewed after it. The signed-off IP and a third version of the plan were reviewed
last. Each time the reviewers had only the requirements and the material under review. The
reviews worked by hand calculation, by reading the kit's models and, for the first cut and the
signed-off IP, by reading its netlists and runs. Each table keeps the failing cases that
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
       29.8 minutes and 109.3 CPU minutes on the signed-off IP, and 41.9 minutes and 149.3 CPU
       minutes on the redrawn core (commit 1c8faa2).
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

Review of the signed-off IP
---------------------------

The IP with both configurations at SIGNOFF PASS was read with its netlists, the layout script and
its picture, and the whole CI on a clean clone. The reviewers also ran the extracted core outside
the sign-off: conv at tt with Magic's rc extraction (``parasitics = "rc"``), the CB base AC
grounded and stronger CB drives at tt and slow_hot, and conv just outside the test condition.
The figures of W1 and W4 come from those runs, which we have not repeated. W2 and W3 are the
reviewers' estimates from the kit's figures, and W5 to W8 quote the CI run and the 200-sample
isolation run that the README names.

W1 to W3 and W9 are answered by the RF floor plan of the core and the checks that come with it:

- the layout script's current-density check, with a unit test that plants a short width;
- the script's wiring report of every RF path with its resistance and inductance, read by the
  command bench ``wiring``, whose project rows hold the largest LO-path and RF-path resistance;
- a planted wiring fault, a via array on an LO path drawn as one via;
- ``make rc-compare``, conv at tt and slow_hot with Magic's rc extraction against capacitance
  only;
- ``make bounding``, the wiring estimates inserted into a copy of the extracted netlist, with
  conv, fixed_leak and lo_phase at tt and slow_hot.

The figures of the last column come from the layout script's wiring report, the whole CI run
that the README names, and the two records on commit eaee090 (Wiring of the drawn core). W4 to
W8 belong to later work and are open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The LO and RF paths of the drawn core are 0.4 um Metal4 tracks with one via a level
       (LOE and LOB about 100 um, bp and bn 225 um, the collector buses 106 um). With rc
       extraction, conv at tt read -9.20 dB in the high range and -7.17 dB in the low range
       (0.78 and 0.01 dB with capacitance only), and Magic still leaves every npn13G2 terminal
       net without resistance.
     - blocks cg_high_tt on the drawn core
     - RF floor plan: short LO and RF paths on the top metals, via arrays, and an LO feed tree
       beside the CE bases.
     - rows lo_path_r and rf_path_r (7.03 and 10.20 ohm at the kit's high end, against 12 and
       14 ohm); the planted fault wiring_base_via reads 24.0 ohm and fails lo_path_r. With rc
       extraction the gain rises by 2.9 to 3.3 dB at tt and slow_hot instead of falling, and the
       peak V_CE by up to 0.13 V (``make rc-compare``). The bounding run misses its aim (gain
       +5.9 dB, LO leak +11.8 dB at tt); the ladder of the wired sign-off replaced it (pending row
       wired_networks).
   * - W2
     - The unit stacks carry 0.8 to 1.2 mA through one via a level, where the kit allows 0.4 mA
       a via at Via1 to Via4. The 0.4 um collector buses carry 6.6 to 9.4 mA and a 2 um VSS
       track up to 18.7 mA, against 2 mA/um of Metal2 to Metal5 (SG13G2 process specification,
       current densities).
     - breaks the kit's current-density rules
     - Every DC path is sized from its worst-corner current, and the layout script stops when a
       width or a via count is short.
     - the script's current-density check at the fast_cold currents times 1.25 (unit stacks
       1.18 mA on 12 vias a level, collector buses 9.4 mA on 4 um TopMetal2, ground plane
       15.2 mA on 31.6 um of Metal1 and Metal2), and its unit tests with a planted short via
       array and a narrow track.
   * - W3
     - At 0.6 to 1 pH/um the RF paths carry about 100 pH (87 ohm at 138 GHz) against port
       impedances of 3 to 30 ohm. The common emitter return of the CE units, which carries the
       LO current, is not modelled at all.
     - risks every RF row
     - Compact floor plan, lumped feeds from the core's pins in the top level, and the
       inductance estimates in the bounding run.
     - wiring report: LOE 41.2 pH, LOB 22.0 pH, RFP and RFN 55.4 and 53.7 pH from the farthest
       unit, the emitters' own return 1.4 pH, the lines to the networks 6.2 to 8.6 pH in the top
       level. ``make bounding``: with these inside the core the gain moves by +5.9 dB at tt and
       +0.2 dB at slow_hot, so the aim of 1 dB is missed; the ladder of the wired sign-off replaced the
       bounding run (pending row wired_networks).
   * - W4
     - Driving the CB base costs gain. With the CB base AC grounded (LOB on a dummy of its LO-on
       impedance) the gain rose to 1.78 / 1.18 dB at tt and -2.47 / -3.55 dB at slow_hot (high
       / low), the nominal LO leak fell by 2.5 to 3.8 dB and the peak V_CE by 0.06 V. Stronger
       CB drives lost a further 0.4 to 1.1 dB. The model's CB share of 0.17 to 0.25 is a term
       of its equation, not a gain of the circuit.
     - double mixing not realised
     - Double mixing as the thesis builds it: the CB base at an RF ground, unless a sweep of
       the CB drive finds a point that adds gain, and the CB pair's share taken from the
       thesis's experiment.
     - open (pending row double_mixing).
   * - W5
     - The model keeps the CB stage's small-signal transfer as the IF rises, so its output
       P1dB lies 1.5 to 2.8 dB above the transistors' own. The stretch row is met at slow_hot
       with -11.2 dBm, where the transistors reach -14.0 dBm.
     - model's linearity not credible
     - Compression from the two stages at each IF level.
     - open (pending row model_compression).
   * - W6
     - model_agreement compares the model with its own block runs, read 2 to 4 ns after the LO
       starts. Against conv's settled gain the model is up to 1.04 dB off (slow_hot, low range,
       whole CI run on commit 1c8faa2).
     - misses model_agreement against the settled gain
     - Block runs at the settled operating point.
     - open (pending row model_settling).
   * - W7
     - The model's random LO leak is a constant (44.7 and 46.5 dB) taken from the schematic
       leak budget at tt.
     - model's leak not from the extracted core
     - Random leak from the extracted core's half-to-half mismatch at the corner of the run.
     - open (pending row model_random_leak).
   * - W8
     - isolation_high is met by 0.8 dB on the 16 fixed samples and by 0.02 dB over 200
       samples.
     - no margin on a binding row
     - A target of 33 dB mean minus 3 sigma over 200 samples in both ranges.
     - open: on the redrawn core the 16-sample rows themselves are missed (pending rows
       viedra:spec:isolation_high and viedra:spec:isolation_low, Design failures).
   * - W9
     - The RF port carries the second LO harmonic (276 GHz) only 3.6 dB below the wanted tone at
       tt, the datasheet does not say so, and the lumped balun has a Q fixed for 140 GHz.
     - datasheet omission
     - conv prints the power of the 136, 138, 140 and 276 GHz tones in both ranges, and the
       datasheet gives them with the frequency range of the lumped models.
     - the datasheet's spectrum table (Datasheet, Spectrum at the RF port) from conv at tt in
       the whole CI run, and its statement that the lumped balun and LO match are modelled for
       138 to 140 GHz only. Unit tests of the tones in tests/test_measure.py.

Review of the third version of the plan
---------------------------------------

One reviewer had the specification, the third version of the plan and the circuit files, and
worked the cases by hand and from the kit's model cards (npn13G2 at Nx = 1: re 28.5 ohm,
rbx + rbi 108 ohm, tf 0.21 ps). P1 and P3, and the emitter return and CB base path of P2, are
answered by the checks of the RF floor plan listed above. The rest of P2, P4 and P5 are open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With the LO MIMs beside the bases, the series resistance left is in the via stacks of
       bp, bn, cb, rfp, rfn and VSS, all npn13G2 terminal nets that rc extraction leaves
       without resistance. Four vias a level from a MIM to Metal1 come to about 9 ohm
       (20 ohm at the kit's high end), 1.1 to 2.5 ohm a side against about 6 ohm of base
       input, so 15 to 30% of the LO power.
     - risks cg_high, model_agreement
     - The layout script reports every path through each unit's via stacks, with typical
       values at tt and the fast corners and high-end values at the slow corners, and the
       bounding run inserts them.
     - wiring report: bp and bn 2.46 ohm a unit typical (5.21 ohm high-end) through 16 vias a
       level, cb 3.97 ohm (7.03 ohm); row lo_path_r. ``make bounding`` inserts them a unit at a
       time; the wired sign-off now inserts them as ladders (pending row wired_networks).
   * - P2
     - Inductance shared by the 16 CE emitters shows at LOE as about 1.9 ohm of real part a pH
       (LOE is 3 ohm). Inductance in the grounded CB base reflects into the CB emitters as
       negative resistance (-0.33 ohm/pH at 138 GHz, -0.8 ohm/pH at 250 GHz, against about
       +5 ohm), so a CB base 8 to 27 pH from its MIM makes a common-base oscillator and leaves
       about 55 mV of LO at an unset phase.
     - risks both gain rows, isolation and stability
     - One CB base MIM for each pair of units, within about 3 pH of every base. The emitter
       return and the CB base path go into the bounding run.
     - emitter return (1.4 pH and 0.36 ohm a unit) and CB base path (22.0 pH on the LOB line,
       22.0 pH and 3.97 ohm on the cb line from its MIM to the end unit): ``make bounding``, in
       which these elements alone lower fixed_leak by about 7 dB at tt. The CB base RF ground, the kicks at
       midp and rfp with the LO off and the real part of the middle node's impedance up to
       300 GHz: open (pending row double_mixing).
   * - P3
     - The plan brought the LO in on the edge where RF leaves. LOE carries about 34 mA at
       138 GHz, so 0.6 pH of mutual inductance to the balun uses the whole 33 dB isolation
       budget, and a 28 um stretch 30 um from the balun couples 0.3 to 1.2 pH. No run holds it.
     - risks isolation
     - The LO enters on the quad's symmetry axis from the far side, the LO match stands at
       least 60 um from the balun, and the estimated mutual inductance goes into the bounding
       run.
     - the LO match stands 87 um from the balun; wiring report: 1.87 pH from LOE and 3.07 pH
       from LOB to each of RFP and RFN, equal on both, so common mode only. fixed_leak in
       ``make bounding`` falls to 36.8 dB at tt (project row: 40 dB) with these couplings and the
       other estimates. The bounding run is gone; the couplings now come with the wired sign-off, open
       (pending row wired_networks).
   * - P4
     - No element gives faster LO-on settling for free (a smaller IF coupling MIM costs about
       2 dB, a smaller R_B halves the mismatch suppression). Settled block runs for the model
       cost about as much as conv, and 16 I/Q samples about 240 CPU minutes.
     - cost
     - A ceiling of 200 CPU minutes with the model on settled runs. The I/Q pair runs three
       corners in CI, and its mismatch runs as a recorded make target.
     - open (pending rows model_settling and iq_pair); the whole CI under ``/usr/bin/time``
       with each bench's time, once the model runs settled and the I/Q pair exists.
   * - P5
     - Joined I/Q collectors halve the balun's tank inductance to about 35 pH. Cores mirrored
       about the hybrid put 9 to 30 pH of join line into it and make the RFP lines 16 to
       54 pH longer than the RFN lines, which turns trapped common-mode LO into differential
       leak.
     - risks the I/Q rows
     - Cores back to back with P facing P and the hybrid on the LO side, or one primary each
       on a shared secondary.
     - open (pending row iq_pair); the join-line estimate of the I/Q layout and iso_iq over
       mismatch.

Review of the RF floor plan
---------------------------

The core redrawn for RF was read with its netlists, the layout script and its pictures, the
wiring report, the rc comparison and the bounding run, the pending list and the whole CI on a
clean clone, and the reviewers ran conv on the extracted core at tt and slow_hot just outside the
test condition. X7 and X8 come from runs made after the review of the fourth version of the plan
(next table). Cases marked open belong to later work or stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With the report's inductance and via resistance inserted at the units, the gain at tt
       moves by 5.9 dB, the nominal LO leak by 11.8 dB and the CB drive phase out of its band.
       The networks were tuned on a core whose wiring has no inductance.
     - every RF row judged on the wrong netlist
     - The RF benches run through benches/wired.py, which inserts the report's ladders into
       signoff's own extraction, and the networks are retuned on the wired core.
     - conv, iso, stab, fixed_leak and the model's block runs go through wired.py, still with
       ``--bare``: the retune attempts missed the gain at slow_hot or the peak V_CE at
       fast_cold (Design failures, Networks on the wired core). ``make wired-compare`` records
       the shifts. Open (pending row wired_networks).
   * - X2
     - Magic's rc raises the gain by 2.9 to 3.3 dB and the peak V_CE by 0.13 V for reasons not
       traced.
     - risks vce_max
     - Trace the shift to its nets, compare the report's resistance with Magic's on the same
       nets, and run the wired core on the rc extraction at the fast corners.
     - ``make rc-check`` and ``make rc-wired`` (Wiring of the drawn core); not yet run in full.
       Open.
   * - X3
     - The isolation rows fell from 30.8 / 34.0 dB to 21.8 / 22.9 dB on the symmetric core,
       whose random leak runs on one line.
     - a binding row met once is missed
     - Attack the random leak on the rows' own statistic; no fixed leak is added.
     - ``make leak-budget`` on the schematic and the wired core side by side, in dB and dBc, with
       the rows' 16-sample statistic, the population's mean minus 3 sigma and its 0.135%
       quantile (Leak budget). Open (pending rows isolation_high and isolation_low).
   * - X4
     - The RF buses crossed with rfn under rfp through 4 and 4 more TopVia2, so rfn carried
       4.99 against 4.38 ohm, which turns trapped common mode into differential leak.
     - risks isolation
     - The low buses move to TopMetal1, and each net changes layer once on the axis through two
       TopVia2 with 8 um of TopMetal2 and 15 um of TopMetal1.
     - wiring report: rfp and rfn 4.54 ohm and 49.2 pH each, and their ladders equal segment
       for segment; the layout script stops when the crossing's lengths or via counts differ;
       fixed_leak in the CI run.
   * - X5
     - The half-LO oscillation is stopped by a damper in the LOB branch, shown only with the LO
       3 dB up at three cases, and stab runs with the LO off.
     - risks vce_max and every RF row
     - stab also kicks the middle node and the RFP pin; the half-LO row at every corner; the
       LO 3 dB up and the middle node's impedance recorded.
     - stab prints 20 ring-downs a corner (LO, LOE, LOB, RF common mode and the middle nodes)
       and half_lo holds the 69 GHz common mode, both in the CI run; ``make zmid`` on the wired
       core (Wiring of the drawn core); ``make lo-up`` ran out of time in the low range on the
       wired core, and its high range shows no 69 GHz growth but 1.90 V of peak V_CE. Open.
   * - X6
     - The whole CI took 149 CPU minutes against 150, and conv and iso take about 85%.
     - cost
     - Measure the wired netlist's step cost before it is budgeted, and time every bench.
     - ``make step-cost`` and Design failures, Wired netlist three times slower than the
       extraction: the wired core costs about 1.7 times the bare step; the CI time of each
       bench in the README.
   * - X7
     - The schematic meets the isolation rows at -5.58 dB of gain and the extraction misses
       them at 1.66 dB, because leak and wanted tone share the output network; the layout
       costs 3.7 dB of leak relative to the wanted tone.
     - blocks both isolation rows
     - Judge the leak in dBc against the wanted tone of the same netlist.
     - ``make leak-budget``: random leak -9.0 dBc rms on the schematic and +0.5 dBc on the wired
       core in the high range (Leak budget, run with the networks as built and the feed
       couplings in the top level). Open.
   * - X8
     - An ideal RF ground at the CB base improves T3/T4 by 10 dB and worsens T1/T2 by 7.5 dB.
     - risks isolation
     - Choose the CB drive by a recorded sweep on the wired core.
     - Open (later work on isolation and the CB drive).

Review of the fourth version of the plan
----------------------------------------

One reviewer had the specification, the fourth version of the plan, the earlier reviews and the
project's circuits and records, and worked cases by hand and with short numpy draws.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A single device kind leaks on one line, so T1/T2 alone at 42.4 dB gives 19.0 dB on the
       rows' statistic; the rows need T1/T2 near 48 to 52 dB.
     - blocks both isolation rows
     - Budget each kind on the rows' 16-sample statistic and measure every lever by a one-unit
       perturbation on the wired core before it is drawn.
     - ``make leak-budget`` prints each kind on the 16-sample statistic and the population's
       0.135% quantile, on both netlists. The levers are later work. Open.
   * - Q2
     - A star of one element a unit puts 204 pH behind each LOE unit, right in common mode but
       25.5 pH a side in the half-to-half mode, where the tree has about 2 pH.
     - isolation, the model's leak and the balun's tuning judged on an artefact
     - The report's ladder, as drawn, with each net's capacitance spread along it.
     - tests/test_wired.py holds a small tree to hand values (14 pH common mode, 4 pH half to
       half); tests/test_layout_script.py holds the drawn tree to 15.35 pH common mode and
       2.00 pH a side.
   * - Q3
     - Magic's rc and the report's resistance overlap only on loe, so agreement on gain proves
       nothing, and rc raised the peak V_CE by 0.13 V.
     - risks vce_max
     - The report gives the supply, ground and bias lines too; the two must move gain, quad
       current and peak V_CE alike on the nets where Magic gives resistance.
     - the report's ladders of vcc, vbias and vb3; ``make rc-check`` and ``make rc-wired``, not
       yet run in full. Open.
   * - Q4
     - The trap returns 10 to 13 mA of common mode a collector to an ideal ground; 7 pH of
       return removes it.
     - risks vce_max, half_lo and the balun's leak
     - A short wide return to the quad's plane, modelled at the top level, and the common-mode
       impedance judged at the collectors.
     - the return is drawn (7.8 pH, no shorter path fits between the RF pins) and benches/zcm.sp
       reads the impedance at the collectors; with it the trap MIM must shrink to 7 um (Design
       failures, Trap return of 7.8 pH). Open (pending row wired_networks).
   * - Q5
     - The plan's changes summed to 260 to 420 CPU minutes against a ceiling of 200.
     - blocks the CPU ceiling
     - Probe the wired netlist's step cost before budgeting it, and time every bench.
     - ``make step-cost``; the wired core costs about 1.7 times the bare step after the ladder
       was made cheaper (Design failures); the CI time of each bench in the README.

