Viedra datasheet
================

Viedra up-converts a 2 GHz differential IF to the 140 GHz upper sideband of a 138 GHz LO. The LO
drives a balanced npn13G2 cascode in common mode: T1/T2 (common emitter) and T3/T4 (common base),
eight units of Nx = 1 a side in each stage, and the LO cancels in the differential output. A
centre-tapped transformer balun with single-turn windings (27 pH primary, 38 pH secondary) turns
the collector current into a 50 ohm RF port, and a 200 fF MIM at its centre tap traps the
common-mode LO at 138 GHz. The drawn core places the quad as one row of sixteen cascode columns at
its top edge, with the two halves mirrored about the axis, and short lumped feed lines join its LO
and RF pins to the LO match and the balun (Wiring of the drawn core). The CE pair takes its bias as
base current from a beta-tracking replica loop, which holds the LO-on quad current to the reference
and suppresses the area mismatch of the units. RANGE switches the reference between the
high-linearity and the low-power range. The CB base sits below VCC by a drop that grows as V_BE
falls with temperature, so the middle node stays near VCC - 1.1 V, and neither it nor the IF common
mode moves with RANGE.

Both stages mix. The LO match is a 64 fF shunt MIM at the LO pin, 15 pH to LOE and 100 pH with a
4.9 ohm rsil resistor in series to LOB. It puts about 0.6 mW into the CE bases and about 0.2 mW
into the tied CB base (scratch runs on the extracted core, Design failures). The CB drive
is kept weak because the LO swing at the tied CB base drives the collector-base capacitance of
every T3/T4 unit, whose mismatch is the largest LO leak, and because it keeps every V_CE well
inside 1.4 V. The resistor damps an oscillation at half the LO frequency (Design failures,
Oscillation at half the LO frequency at fast_cold). With that weak drive the CB stage's own
product is 0.22 to 0.29 of the 140 GHz current over the corners and ranges (model bench, block
runs on the extracted core), and its middle node carries the CE product with a current gain of
2.0 to 4.2. The equal share of the two stages that doubles the current, as the thesis on D-band
up-conversion mixers describes double mixing, is not reached (Limitations).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Notes
   * - VCC
     - supply
     - 1.9 to 2.1 V
     - only supply
   * - VSS
     - ground
     - 0 V
     -
   * - LO
     - input
     - 138 GHz, 4 dBm available, 50 ohm
     - single ended
   * - IFP, IFN
     - input
     - 2 GHz, -30 dBm available, 100 ohm differential
     - terminated on chip to the internal IF common mode, so the driver must be AC coupled
   * - RF
     - output
     - 140 GHz, 50 ohm
     - single ended
   * - RANGE
     - input
     - 0 or the 1.2 V core logic level
     - high selects the high-linearity range, gate load only

Bias ranges
-----------

RANGE high selects the high-linearity range and RANGE low the low-power range. Both ranges run
the quad from the same replica loop and differ only in the reference current. The reference
comes from the loop bench's operating point (schematic blocks), the rest from the conv bench
with the LO and IF on (extracted, 36 to 38 ns), both in the whole CI run that the README names
(commit b25cf61).

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference high / low (uA)
     - Quad current high / low (mA)
     - Supply power high / low (mW)
   * - tt
     - 83.8 / 52.9
     - 13.3 / 9.0
     - 35.9 / 24.4
   * - slow_cold
     - 67.8 / 42.6
     - 11.5 / 7.9
     - 28.5 / 19.4
   * - slow_hot
     - 66.1 / 42.7
     - 9.9 / 6.7
     - 25.9 / 17.7
   * - fast_cold
     - 106.4 / 65.8
     - 18.9 / 13.3
     - 51.7 / 36.0
   * - fast_hot
     - 102.0 / 64.9
     - 16.1 / 10.9
     - 46.4 / 31.6

Power is specified at tt only. The reference follows the rppd and the supply and moves by -21% to
+27% of typical, which is why the quad current moves by -26% to +42% in the high range and by
-26% to +48% in the low range over the corners (pending row reference_spread).

Performance
-----------

The conditions are those of the specification: LO 4 dBm at 138 GHz, IF -30 dBm at 2 GHz, all
ports 50 ohm, VCC 1.9 to 2.1 V, -40 to 85 C. Every figure comes from the whole CI run that the
README names (``make test`` on commit b25cf61, which runs ``signoff run signoff/viedra.toml``),
except where a row names another run.
The source column names the netlist behind each figure and the bench that printed it.
"Extracted" means the drawn core with capacitance-only parasitics, without the wiring that
benches/wired.py can insert (``--bare``), and the lumped LO match, feed lines and balun around it, and "schematic blocks" the schematic netlists of the core's blocks.
"Lumped balun" is the balun's own netlist on its bench, "model" the Python model built from
block runs on the extracted core, and "layout estimate" the layout script's wiring report at the
kit's high-end via resistance.

The run ends in SIGNOFF OPEN. Both isolation rows are missed and stand on the pending list,
model_agreement is missed against the settled gain (model_settling), and every other row is met.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 20 22

   * - Parameter
     - Limit
     - tt
     - Worst (corner)
     - Source
   * - Conversion gain, high range
     - at least -6 dB
     - 1.43 dB
     - -4.34 dB (slow_hot)
     - extracted, conv
   * - Conversion gain, low range
     - at least -12 dB
     - 0.58 dB
     - -6.06 dB (slow_hot)
     - extracted, conv
   * - Supply power, high / low range
     - at most 42 / 29 mW at tt
     - 35.9 / 24.4 mW
     - 51.7 / 36.0 mW (fast_cold, not judged)
     - extracted, conv
   * - Peak V_CE of any npn13G2, LO on, whole run, at the units' terminals
     - at most 1.4 V
     - 1.207 V
     - 1.235 V (fast_cold)
     - extracted, conv
   * - Peak V_CE of the npn13G2v devices
     - model limit 2.2 V
     - 1.66 V
     - 1.77 V (fast_cold)
     - extracted, conv
   * - LO-to-RF isolation, mean minus 3 sigma, 16 samples, high / low
     - at least 30 dB
     - 17.5 / 18.0 dB
     - missed (judged at tt only), pending
     - extracted, iso
   * - Range-switch settling to 2% of the supply current, high to low / low to high
     - at most 200 ns
     - 61 / 48 ns
     - 102 ns (slow_hot, high to low)
     - extracted, settle
   * - Bias loop phase margin, high / low
     - at least 45 deg
     - 102 / 98 deg
     - 73 deg (fast_cold)
     - schematic blocks, loop
   * - Ring-down, late over early window
     - at most -40 dB
     - -123.0 dB or below
     - -116.8 dB (slow_hot)
     - extracted, stab
   * - Model against transistors on conversion gain, high / low
     - at most 1 dB
     - 0.07 / 0.10 dB against the block runs at 2 to 4 ns
     - 0.32 dB (fast_cold) against the block runs at 2 to 4 ns; missed against the settled gain:
       1.04 dB (slow_hot, low range, whole CI run on commit 1c8faa2), pending model_settling
     - model against extracted, model; settled gain from conv
   * - Output 1 dB compression point, high range
     - stretch, at least -12 dBm
     - -3.7 dBm
     - -10.8 dBm (slow_hot)
     - model, model
   * - Gain drift between windows 10 ns apart, high / low
     - at most 0.05 dB
     - 0.004 / 0.007 dB
     - 0.037 dB (slow_cold)
     - extracted, conv
   * - Common mode at the collectors at 69 GHz, LO on, high / low
     - at most 1 mV
     - 0.0001 / 0.0006 mV
     - 0.0024 mV (fast_cold)
     - extracted, conv
   * - Balun common-mode impedance at 138 GHz
     - at most 10 ohm
     - 1.3 ohm
     - 2.4 ohm (slow_hot)
     - lumped balun, balun
   * - Isolation ceiling of the balun's own common-mode leak
     - at least 30 dB
     - 57.8 dB
     - 49.7 dB (fast_cold)
     - lumped balun, balun
   * - Fixed LO leak of the core alone, no mismatch, high / low
     - at least 40 dB
     - 55.4 / 57.3 dB
     - 51.9 dB (fast_cold)
     - extracted, fixed_leak
   * - Lead of the CB stage's LO drive over the CE stage's, high / low
     - -60 to -15 deg
     - -52.8 / -51.9 deg
     - -56.3 (slow_cold) to -43.7 deg
     - extracted, lo_phase
   * - Largest LO-path resistance, pin or LO MIM to the farthest device
     - at most 12 ohm
     - 7.03 ohm
     - same at every corner
     - layout estimate, wiring
   * - Largest RF-path resistance, farthest device to its pin
     - at most 14 ohm
     - 9.21 ohm
     - same at every corner
     - layout estimate, wiring

The last eight rows are the project's own. No row judges the npn13G2v figure. The wiring bench
simulates nothing, so its two figures are the same at every corner. ``make iso200`` has not been
run on the redrawn core, so no 200-sample isolation figure is given for it (LO leakage and
isolation). The gain and peak V_CE of each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain high / low (dB)
     - Peak V_CE high / low (V)
   * - tt
     - 1.43 / 0.58
     - 1.207 / 1.174
   * - slow_cold
     - 0.23 / -0.65
     - 1.185 / 1.156
   * - slow_hot
     - -4.34 / -6.06
     - 1.222 / 1.165
   * - fast_cold
     - 5.56 / 5.72
     - 1.235 / 1.200
   * - fast_hot
     - 2.59 / 1.93
     - 1.229 / 1.187

The V_CE margin to the 1.4 V row is 0.16 V at worst (fast_cold, high range). On the wired core
with the networks as they stand, conv at tt reads 1.524 V and -6.86 dB in the high range
(``make wired-compare``, Wiring of the drawn core), which is why the sign-off still judges the bare
extraction (pending row wired_networks). With resistance
extraction the gain and the peak V_CE are higher (Limitations).

.. image:: plots/gain_per_corner.png

Spectrum at the RF port
-----------------------

The IP has no image filter, so the lower sideband at 136 GHz leaves the RF port 0.4 dB (high range)
and 0.5 dB (low range) above the upper one at tt. The LO leak at 138 GHz lies 18.7 dB (high range)
and 19.3 dB (low range)
below the wanted tone, and the second LO harmonic at 276 GHz lies 22.3 and 22.0 dB below it.

The table gives each tone's power into 50 ohm over the two periods that the gain is read from
(37 to 38 ns), printed by conv as ``tone_<GHz>_<range>_dbm``. It comes from conv at tt in the
whole CI run that the README names (commit b25cf61), on the extracted core (capacitance only,
without its wiring, with the lumped LO match, feed lines and balun).

.. list-table::
   :header-rows: 1

   * - Tone
     - Frequency (GHz)
     - High range (dBm)
     - Low range (dBm)
   * - lower sideband
     - 136
     - -28.2
     - -29.0
   * - LO leak
     - 138
     - -47.3
     - -48.7
   * - upper sideband
     - 140
     - -28.6
     - -29.4
   * - second LO harmonic
     - 276
     - -50.9
     - -51.4

The lumped balun and LO match are modelled for 138 to 140 GHz only, with the inductor Q fixed at
15 for 140 GHz, so the 276 GHz figure is an estimate of the model and not of a drawn balun.

.. image:: plots/spectrum_high_tt.png

The spectrum at the RF port at tt in the high range (conv, extracted, 36 to 38 ns, same run)
shows both sidebands at 136 and 140 GHz and the LO leak at 138 GHz.

Model
-----

The Python model (``model/viedra_model.py``) follows section 3.1.1.2 of the thesis on D-band
up-conversion mixers. Each stage's switched transconductance is a rectangle of duty cycle alpha
and height g_max, with g0 = g_max alpha and g_n = 2 g_max sin(n pi alpha)/(n pi). alpha and
g_max are fitted so that the rectangle's g0 and g1 equal those of the simulated waveform, which
keeps the g1 that the half-peak duty cycle would overstate (Design review, R8). The
upper-sideband current at the CB collectors follows equation 3.5::

    i_USB = (c g02 g11 + g12 g01) v_IF / (2 g02)

Here v_IF is the differential IF at the CE bases and c is the CB stage's current gain at
140 GHz from the middle node, the factor that the equation writes as r_pi2/(1 + j w C_pi2 r_pi2).
The first term is the CE product carried through the CB stage, the second the CB stage's own
product of the CE stage's IF current. The balun's transimpedance at 140 GHz, from an AC run of
the lumped balun, turns the current into output power.

``model/characterise.py`` is the ``model`` bench. At each corner it runs the whole IP with the
extracted core in ngspice, once a range, through the sign-off header and netlist. A 0 V sensor
between each CE half's collectors and its middle node gives the CE current, from which the
current that the middle node's sidebands drive into the CE units' own output admittance is taken
out, so that the CE stage is described by its short-circuit current. Small probe currents into
the middle nodes (0.1 mA at 139.5 and 140.5 GHz, 0.25 mA at 1 and 3 GHz) give the
CB stage's carry c and its own gain at each LO phase. The IF is -30 dBm for 4 ns, and the model
reads both stages and the transistors' own 140 GHz output over 2 to 4 ns. In the high range the
IF then steps to -20, -14, -10, -7, -4 and -1 dBm, 1 ns each, and each step gives the CE stage's
compressed gm. The CB transfer of the small-signal window is kept for the higher steps. The
model's compression curve interpolates the stage parameters between the steps, and its output
P1dB is where the gain has fallen 1 dB below the -30 dBm value.

LO leakage in the model is the fixed leak of the nominal core, read at 138 GHz in the same run,
plus the random leak of the half-to-half mismatch, whose rms comes from the LO leak budget
(44.7 dB in the high range and 46.5 dB in the low range, schematic, tt). The budget keeps each
device kind's rms but not its phase, so the model takes the random leak as circular.

Each stage's fitted rectangle and the model's terms come from the model bench of the whole CI
run on commit 1c8faa2, made before the RF crossing was made symmetric (high range, block runs on
the extracted core read at 2 to 4 ns). The conv column is the transistors' settled gain of the
same run at 37 to 38 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - CE alpha, g_max (mS)
     - CB alpha, g_max (mS)
     - Carry
     - CB share
     - CB gm lead (deg)
     - Model / transistors (dB)
     - conv (dB)
   * - tt
     - 0.74, 140
     - 0.64, 178
     - 3.51
     - 0.24
     - -77
     - 1.57 / 1.49
     - 1.66
   * - slow_cold
     - 0.72, 126
     - 0.68, 156
     - 3.13
     - 0.23
     - -91
     - 0.41 / 0.29
     - 0.64
   * - slow_hot
     - 0.72, 102
     - 0.71, 120
     - 2.37
     - 0.27
     - -106
     - -3.84 / -3.77
     - -3.93
   * - fast_cold
     - 0.76, 201
     - 0.66, 235
     - 4.07
     - 0.22
     - -41
     - 4.85 / 4.63
     - 5.29
   * - fast_hot
     - 0.76, 160
     - 0.64, 197
     - 3.88
     - 0.24
     - -57
     - 2.41 / 2.38
     - 2.50

Low range, same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - CB share
     - Model / transistors (dB)
     - Error (dB)
     - conv (dB)
   * - tt
     - 0.25
     - 1.55 / 1.45
     - 0.10
     - 0.83
   * - slow_cold
     - 0.23
     - 0.57 / 0.42
     - 0.15
     - -0.24
   * - slow_hot
     - 0.28
     - -4.63 / -4.56
     - 0.07
     - -5.67
   * - fast_cold
     - 0.23
     - 5.67 / 5.36
     - 0.32
     - 5.49
   * - fast_hot
     - 0.26
     - 2.38 / 2.31
     - 0.07
     - 1.87

The model is within 0.32 dB of its block runs (fast_cold at worst, in this run and in the run
that the README names), but misses model_agreement against the settled gain. The block runs are
read 2 to 4 ns after the LO starts, before the bias has settled, and the transistor gain that
the model bench judges the model against comes from the same moment. At tt the transistors'
low-range gain reads 1.45 dB in the block run and 0.83 dB in conv. Against conv's settled gain
the model differs by 0.08 to 0.44 dB in the high range and 0.18 to 1.04 dB in the low range. The
1.04 dB at slow_hot is more than the 1 dB that model_agreement allows; the sign-off's row
compares the model with the block runs only (pending row model_settling).

.. image:: plots/gm_waveforms_high_tt.png

The gm waveforms of the two stages at tt (high range, block run on commit 1c8faa2) with their
rectangles. The CE waveform is the short-circuit transconductance of the CE pair. The CB waveform
is the CB stage's current gain at each LO phase from the 1 and 3 GHz probes, scaled by its mean
conductance.

Linearity
---------

The model's compression curve is the record of linearity. The transistors are compared with it
at every IF level of the same block run (model bench of the whole CI run on commit 1c8faa2,
extracted core, tt, high range):

.. list-table::
   :header-rows: 1

   * - IF (dBm)
     - Model output (dBm)
     - Transistor output (dBm)
   * - -30
     - -28.43
     - -28.51
   * - -20
     - -18.39
     - -18.49
   * - -14
     - -12.43
     - -12.63
   * - -10
     - -8.57
     - -8.94
   * - -7
     - -5.84
     - -6.50
   * - -4
     - -3.41
     - -4.71
   * - -1
     - -1.64
     - -3.93

.. image:: plots/compression_high_tt.png

The model keeps the CB stage's small-signal transfer at the higher levels, so it compresses too
late. Its output P1dB lies 1.7 to 3.6 dB above the transistors' own P1dB taken from the same
points (``op1db_transistor_dbm``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model OP1dB (dBm)
     - Transistors' OP1dB (dBm)
   * - tt
     - -3.4
     - -6.5
   * - slow_cold
     - -4.9
     - -7.7
   * - slow_hot
     - -10.4
     - -14.0
   * - fast_cold
     - 0.4
     - -1.3
   * - fast_hot
     - -2.1
     - -5.0

The stretch row op1db is judged on the model and is met at every corner (-10.4 dBm at worst,
slow_hot), but the transistors reach only -14.0 dBm at slow_hot, below the row's -12 dBm (pending
row model_compression). The IF steps last 1 ns each, so the bias has not settled at each level,
and the points describe a short burst rather than a steady tone.

LO leakage and isolation
------------------------

The iso bench runs 16 fixed-seed mismatch samples of the extracted core at tt with the LO alone.
In the whole CI run on commit b25cf61 the samples spread from 33.4 to 59.0 dB in the high range
(mean 42.1 dB, sample sigma 8.2 dB) and from 35.5 to 68.2 dB in the low range (mean 44.4 dB,
sigma 8.8 dB). The mean minus 3 sigma is 17.5 and 18.0 dB, so both isolation rows are missed
against the specification's 30 dB and stand on the pending list. No sample fell below 30 dB, and
the rows fail on the spread of the samples. Before the RF crossing was made symmetric the same 16
seeds gave 21.8 and 22.9 dB (commit 1c8faa2), and on the earlier core 30.8 and 34.0 dB (commit
700ffec).

The redrawn core is symmetric (fixed_leak 51.9 to 57.6 dB over the corners and ranges) and the
single-turn balun leaks 49.7 to 57.8 dB, so the statistic follows the random leak of the units
alone. That leak runs nearly along one line, which widens its spread in dB, and the higher gain
of the redrawn core raises it as well (Design failures, Isolation rows missed on the RF floor
plan).

.. image:: plots/isolation_histogram.png

The histogram shows the 16 sign-off samples only. ``make iso200`` (200 samples, seeds 1 to 200)
has not been run on the redrawn core. On the earlier core it gave 30.0 dB (high) and 33.6 dB
(low) mean minus 3 sigma (run recorded with commit 7eefc93), which no longer describes the IP.

The model's LO leakage puts the mean minus 3 sigma at 29.6 dB (high) and 31.3 dB (low) at tt, from a
fixed leak of 50.6 and 51.9 dB in its block run (model bench on the extracted core, same run) and
the budget's random leak. It reads 12.1 and 13.3 dB above the transistor samples. Its random leak is
the schematic budget's constant, taken as circular, while the redrawn core's random leak is larger
and runs nearly along one line (pending row model_random_leak).

LO drive phase
--------------

The lo_phase bench runs the IP with the LO alone for 2 ns in each range and takes the 138 GHz
fundamental of each stage's base-emitter voltage over 1.5 to 2 ns. In the whole CI run that the
README names (extracted core) the CB drive lags the CE drive by 43.7 to 56.3 deg over the corners
and ranges. The project row holds it between -60 and -15 deg, which leaves 3.7 deg to the lower edge
at slow_cold and 28.7 deg to the upper edge at fast_cold. With the wiring estimates inserted into
the extracted netlist the phase leaves the band at tt and at slow_hot (Wiring of the drawn core,
Bounding run).

The planted fault lob_inductor_slip enters the LOB inductor as 10 pH in place of 100 pH. In the
faults check of the same run it turns the CB drive to a lead of +85 to +127 deg at every corner
in both ranges, and cb_drive_phase fails. The faults check reruns only that row, so the run gives
no figure for what the slip does to the gain or to the model on the redrawn core.

CPU time of the benches
-----------------------

The table gives the wall span of each run folder in the whole CI run on commit b25cf61 that the
README names, on an 8-core machine with at most four simulations at once. Every run is a single
ngspice thread, so its wall span is close to its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each (tt / slowest corner)
     - All runs
   * - conv
     - 5 corners
     - 5.4 min / 6.0 min (fast_cold)
     - 26.8 min
   * - iso
     - 16 samples at tt
     - 65 to 119 s
     - 21.3 min
   * - model
     - 5 corners
     - 74 s / 81 s (fast_cold)
     - 6.0 min
   * - stab
     - 5 corners
     - 45 s / 61 s (fast_hot)
     - 4.4 min
   * - lo_phase
     - 5 corners
     - 23 s / 23 s (tt, slow_cold, slow_hot)
     - 1.8 min
   * - settle, loop, balun, fixed_leak, wiring
     - 5 corners each
     - 4 s or less
     - 0.5 min

The faults check (four patched copies, each built and its row rerun at every corner) took 86 s
of wall time. The whole CI took 64.6 CPU minutes (3829.9 s user and 43.3 s system) and
17.7 minutes of wall time. Earlier whole runs of the same benches on this kind of machine took
up to 155.6 CPU minutes (README, CI time). The RF benches ran through benches/wired.py with
``--bare``; on the wired core the same benches would cost 1.7 to 2 times as much a time step.

Limitations
-----------

What is missed, not checked or not built stands on the pending list with its reason. In short:

- Both isolation rows are missed. The 16 samples of the whole CI run give 17.5 dB (high) and
  18.0 dB (low) mean minus 3 sigma against 30 dB (isolation_high, isolation_low), and the
  200-sample run has not been repeated on the redrawn core.
- The sign-off extracts the core with capacitance only. With Magic's resistance as well
  (``make rc-compare`` at tt and slow_hot) the gain is 2.9 to 3.3 dB higher and the peak V_CE up
  to 0.13 V higher, which leaves 0.06 V to the 1.4 V row at tt. Magic gives the npn13G2 terminal
  nets no resistance, so the via stacks at the units are not in that run (Wiring of the drawn
  core, Resistance extraction).
- Every figure above is the bare extraction's. With the layout's wiring inserted as drawn
  (benches/wired.py) and the networks as they stand, conv at tt reads -6.86 dB of gain in the
  high range and 1.524 V of peak V_CE, both past the specification's limits, and the retune tried
  so far missed either the gain at slow_hot or the V_CE at fast_cold (wired_networks, Wiring of
  the drawn core, Design failures).
- The CB stage's own product is only 0.22 to 0.29 of the output current (double_mixing).
- The model describes the moment 2 to 4 ns after the LO starts, so it misses model_agreement
  against the settled gain by up to 1.04 dB (model_settling), and its
  compression comes 1.7 to 3.6 dB too late because the CB transfer is held at its small-signal
  value (model_compression). Its random LO leak is the schematic budget's constant, not the
  extracted core's mismatch (model_random_leak).
- The reference current follows the rppd and the supply, so over the corners the quad current
  moves by -26% to +48% and the supply power by -28% to +48% (reference_spread, rb_headroom).
- With fast devices and slow passives the low-range gain still drifts at the end of conv
  (crossed_settling). That run was made on the core before the RF floor plan and has not been
  repeated on the redrawn core.
- The bias loop's phase margin is judged on the schematic blocks (loop_extracted).
- The I/Q pair on a quadrature LO is not built (iq_pair).
- The IP has no logic, so there is no RTL, logic bench or digital flow.
