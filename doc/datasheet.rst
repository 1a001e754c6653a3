Viedra datasheet
================

Viedra up-converts a 2 GHz differential IF to the 140 GHz upper sideband of a 138 GHz LO. The
LO drives a balanced npn13G2 cascode in common mode: T1/T2 (common emitter) and T3/T4 (common
base), eight units of Nx = 1 a side in each stage, and the LO cancels in the differential output.
A centre-tapped transformer balun turns the collector current into a 50 ohm RF port and traps the
common-mode LO at 138 GHz. The CE pair takes its bias as base current from a beta-tracking
replica loop, which holds the LO-on quad current to the reference and suppresses the area
mismatch of the units. RANGE switches the reference between the high-linearity and the
low-power range. The CB base sits below VCC by a drop that grows as V_BE falls with temperature,
so the middle node stays near VCC - 1.1 V, and neither it nor the IF common mode moves with RANGE.

Both stages mix. The LO match sends most of the LO power to the CE bases and about 0.3 of
2.3 mW to the tied CB base, which keeps the CB units' mismatch from leaking LO to the output and
keeps every V_CE well inside 1.4 V. With that weak drive the CB stage's own product is 0.17 to
0.25 of the 140 GHz current over the corners (model, block runs on the extracted core), and its
middle node lifts the CE product that it carries by a factor of 1.1 to 1.9. The equal share of
the two stages that doubles the current, as the thesis on D-band up-conversion mixers describes
double mixing, is not reached (Limitations).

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
     - high selects the high-linearity range; a gate load only

Bias ranges
-----------

RANGE high selects the high-linearity range and RANGE low the low-power range. Both ranges run
the quad from the same replica loop and differ only in the reference current. The reference
comes from the loop bench's operating point (schematic blocks), the rest from the conv bench
with the LO and IF on (extracted, 36 to 38 ns).

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference high / low (uA)
     - Quad current high / low (mA)
     - Supply power high / low (mW)
   * - tt
     - 83.8 / 52.9
     - 13.2 / 9.0
     - 35.7 / 24.3
   * - slow_cold
     - 67.8 / 42.6
     - 11.5 / 8.0
     - 28.5 / 19.6
   * - slow_hot
     - 66.1 / 42.7
     - 9.9 / 6.7
     - 26.0 / 17.8
   * - fast_cold
     - 106.4 / 65.8
     - 18.7 / 13.5
     - 51.3 / 36.4
   * - fast_hot
     - 102.0 / 64.9
     - 15.8 / 10.6
     - 45.7 / 31.1

Power is specified at tt only. The reference follows the rppd and the supply, which is why the
quad current moves by about -25% to +40% over the corners (pending row reference_spread).

Performance
-----------

The conditions are those of the specification: LO 4 dBm at 138 GHz, IF -30 dBm at 2 GHz, all
ports 50 ohm, VCC 1.9 to 2.1 V, -40 to 85 C. Every figure comes from the whole sign-off run
that the README names (``signoff run signoff/viedra.toml``), except the 200-sample isolation,
which comes from ``make iso200``. "Extracted" means the drawn core with capacitance-only
parasitics and the lumped LO match and balun around it.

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
     - 0.78 dB
     - -4.41 dB (slow_hot)
     - extracted, conv
   * - Conversion gain, low range
     - at least -12 dB
     - 0.01 dB
     - -5.80 dB (slow_hot)
     - extracted, conv
   * - Supply power, high / low range
     - at most 42 / 29 mW at tt
     - 35.7 / 24.3 mW
     - 51.3 / 36.4 mW (fast_cold, not judged)
     - extracted, conv
   * - Peak V_CE of any npn13G2, LO on, whole run
     - at most 1.4 V
     - 1.20 V
     - 1.23 V (fast_hot)
     - extracted, conv
   * - Peak V_CE of the npn13G2v devices
     - model limit 2.2 V
     - 1.66 V
     - 1.77 V (fast_cold)
     - extracted, conv
   * - LO-to-RF isolation, mean minus 3 sigma, 16 samples, high / low
     - at least 30 dB
     - 30.8 / 34.0 dB
     -
     - extracted, iso
   * - LO-to-RF isolation, mean minus 3 sigma, 200 samples, high / low
     - at least 30 dB before a release
     - 30.0 / 33.6 dB
     -
     - extracted, make iso200
   * - Range-switch settling to 2% of the supply current
     - at most 200 ns
     - 55 / 42 ns
     - 97 ns (slow_hot)
     - extracted, settle
   * - Bias loop phase margin, high / low
     - at least 45 deg
     - 102 / 98 deg
     - 73 deg (fast_cold)
     - schematic blocks, loop
   * - Ring-down, late over early window
     - at most -40 dB
     - -120 dB or below
     - -113 dB (slow_hot)
     - extracted, stab
   * - Model against transistors on conversion gain, high / low
     - at most 1 dB
     - 0.06 / 0.04 dB
     - 0.20 dB (fast_cold)
     - model against extracted, model
   * - Output 1 dB compression point, high range
     - stretch, at least -12 dBm
     - -4.9 dBm
     - -11.2 dBm (slow_hot)
     - model, model
   * - Gain drift between windows 10 ns apart
     - at most 0.05 dB
     - 0.013 dB
     - 0.030 dB (fast_hot)
     - extracted, conv
   * - Balun common-mode impedance at 138 GHz
     - at most 10 ohm
     - 2.6 ohm
     - 2.9 ohm (slow_hot)
     - lumped balun, balun
   * - Isolation ceiling of the balun's own common-mode leak
     - at least 30 dB
     - 43.6 dB
     - 41.7 dB (fast_cold)
     - lumped balun, balun
   * - Fixed LO leak of the core alone, no mismatch
     - at least 40 dB
     - 46.2 dB
     - 42.3 dB (fast_cold)
     - extracted, fixed_leak
   * - Lead of the CB stage's LO drive over the CE stage's, high / low
     - -60 to -15 deg
     - -39.9 / -38.0 deg
     - -41.5 (slow_cold) to -33.0 deg (fast_cold)
     - extracted, lo_phase

The last five rows are the project's own. The V_CE, gain and bias of each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain high / low (dB)
     - Peak V_CE high / low (V)
   * - tt
     - 0.78 / 0.01
     - 1.201 / 1.173
   * - slow_cold
     - -0.48 / -1.13
     - 1.160 / 1.136
   * - slow_hot
     - -4.41 / -5.80
     - 1.198 / 1.146
   * - fast_cold
     - 4.86 / 4.73
     - 1.209 / 1.203
   * - fast_hot
     - 1.99 / 1.30
     - 1.227 / 1.203

The V_CE margin to the 1.4 V row is 0.17 V at worst (fast_hot, high range).

.. image:: plots/gain_per_corner.png

Spectrum at the RF port
-----------------------

The IP has no image filter, so the lower sideband at 136 GHz leaves the RF port at the level of
the upper one. Beside the LO leak at 138 GHz, the second harmonic of the LO at 276 GHz comes out
only 3.6 dB (high range) and 2.9 dB (low range) below the wanted tone at tt.

The table gives each tone's power into 50 ohm over the two periods that the gain is read from
(37 to 38 ns), printed by conv as ``tone_<GHz>_<range>_dbm``. It comes from
``signoff sim signoff/viedra.toml conv --corner tt`` on commit 0d93585 with the tone figures
added to the measurement module, that is from the extracted core (capacitance only, lumped LO
match and balun) as drawn before the RF floor plan. The table will be filled again from the same
run on the final layout.

.. list-table::
   :header-rows: 1

   * - Tone
     - Frequency (GHz)
     - High range (dBm)
     - Low range (dBm)
   * - lower sideband
     - 136
     - -28.9
     - -29.7
   * - LO leak
     - 138
     - -40.5
     - -43.0
   * - upper sideband
     - 140
     - -29.2
     - -30.0
   * - second LO harmonic
     - 276
     - -32.8
     - -32.9

The lumped balun and LO match are modelled for 138 to 140 GHz only, with the inductor Q fixed at
15 for 140 GHz, so the 276 GHz figure is an estimate of the model and not of a drawn balun.

.. image:: plots/spectrum_high_tt.png

The spectrum at the RF port at tt in the high range (conv, extracted, 36 to 38 ns, from the whole
sign-off run that the README names) shows both sidebands at 136 and 140 GHz and the LO leak at
138 GHz.

Model
-----

The Python model (``model/viedra_model.py``) follows section 3.1.1.2 of the thesis on D-band
up-conversion mixers. Each stage's switched transconductance is a rectangle of duty cycle alpha
and height g_max, with g0 = g_max alpha and g_n = 2 g_max sin(n pi alpha)/(n pi). alpha and
g_max are fitted so that the rectangle's g0 and g1 equal those of the simulated waveform, which
keeps the g1 that the half-peak duty cycle would overstate (R8). The upper-sideband current at
the CB collectors follows equation 3.5::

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

Each stage's fitted rectangle and the model's terms, from the same run (high range, block runs
read at 2 to 4 ns; the conv column is the transistors' settled gain at 36 to 38 ns):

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
     - 0.71, 142
     - 0.81, 136
     - 1.63
     - 0.20
     - -60
     - 0.60 / 0.54
     - 0.78
   * - slow_cold
     - 0.71, 127
     - 0.84, 124
     - 1.47
     - 0.19
     - -69
     - -0.90 / -0.97
     - -0.48
   * - slow_hot
     - 0.71, 102
     - 0.84, 100
     - 1.19
     - 0.24
     - -82
     - -4.45 / -4.37
     - -4.41
   * - fast_cold
     - 0.72, 204
     - 0.82, 182
     - 1.94
     - 0.17
     - -35
     - 4.36 / 4.19
     - 4.86
   * - fast_hot
     - 0.72, 163
     - 0.81, 151
     - 1.81
     - 0.20
     - -48
     - 1.86 / 1.82
     - 1.99

Low range, same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - CB share
     - Model / transistors (dB)
     - Error (dB)
     - conv (dB)
   * - tt
     - 0.22
     - 0.65 / 0.61
     - 0.04
     - 0.01
   * - slow_cold
     - 0.19
     - -0.65 / -0.69
     - 0.04
     - -1.13
   * - slow_hot
     - 0.25
     - -4.95 / -4.84
     - 0.11
     - -5.80
   * - fast_cold
     - 0.18
     - 4.88 / 4.68
     - 0.20
     - 4.73
   * - fast_hot
     - 0.22
     - 1.88 / 1.84
     - 0.03
     - 1.30

The model meets model_agreement with 0.20 dB at worst. Its block runs are read 2 to 4 ns after
the LO starts, before the bias has settled, and the transistor gain that it is judged against
comes from the same moment. Against conv's settled gain the model differs by 0.04 to 0.50 dB in
the high range and 0.15 to 0.86 dB in the low range, where the gain falls by 0.6 dB from 4 to
36 ns at tt (pending row model_settling).

.. image:: plots/gm_waveforms_high_tt.png

The gm waveforms of the two stages at tt (high range, block run) with their rectangles. The CE
waveform is the short-circuit transconductance of the CE pair. The CB waveform is the CB stage's
current gain at each LO phase from the 1 and 3 GHz probes, scaled by its mean conductance.

Linearity
---------

The model's compression curve is the record of linearity. The transistors are compared with it
at every IF level of the same block run (model bench of the CI run, extracted core, tt, high
range):

.. list-table::
   :header-rows: 1

   * - IF (dBm)
     - Model output (dBm)
     - Transistor output (dBm)
   * - -30
     - -29.40
     - -29.46
   * - -20
     - -19.35
     - -19.41
   * - -14
     - -13.41
     - -13.53
   * - -10
     - -9.57
     - -9.81
   * - -7
     - -6.87
     - -7.32
   * - -4
     - -4.51
     - -5.42
   * - -1
     - -2.86
     - -4.52

.. image:: plots/compression_high_tt.png

The model keeps the CB stage's small-signal transfer at the higher levels, so it compresses too
late. Its output P1dB lies 1.5 to 2.8 dB above the transistors' own P1dB taken from the same
points (``op1db_transistor_dbm``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model OP1dB (dBm)
     - Transistors' OP1dB (dBm)
   * - tt
     - -4.9
     - -7.1
   * - slow_cold
     - -6.7
     - -8.7
   * - slow_hot
     - -11.2
     - -14.0
   * - fast_cold
     - -0.6
     - -2.1
   * - fast_hot
     - -3.1
     - -5.3

The stretch row op1db is judged on the model and is met at every corner, but the transistors
reach only -14.0 dBm at slow_hot (pending row model_compression). The IF steps last 1 ns each,
so the bias has not settled at each level, and the points describe a short burst rather than a
steady tone.

LO leakage and isolation
------------------------

The iso bench runs 16 fixed-seed mismatch samples of the extracted core at tt with the LO alone.
Its samples spread from 37.1 to 49.6 dB in the high range and from 39.1 to 50.4 dB in the low
range, and the mean minus 3 sigma (sample sigma) is 30.8 and 34.0 dB. ``make iso200`` ran the
same bench over 200 samples (seeds 1 to 200, the first 16 of them the sign-off samples, all of
which ran):

.. list-table::
   :header-rows: 1

   * - Range
     - Mean (dB)
     - Sigma (dB)
     - Mean minus 3 sigma (dB)
     - Median (dB)
     - Least sample (dB)
   * - high
     - 41.94
     - 3.97
     - 30.02
     - 41.92
     - 30.41
   * - low
     - 43.94
     - 3.43
     - 33.64
     - 44.36
     - 32.88

The high range reaches the 30 dB that a release needs by 0.02 dB, so it has no margin. No sample
fell below 30 dB.

.. image:: plots/isolation_histogram.png

The model's LO leakage puts the mean minus 3 sigma at 28.3 dB (high) and 30.2 dB (low) at tt,
from a fixed leak of 42.5 and 43.9 dB in its block run and the budget's random leak. It reads
low against the transistor samples, because the budget's random leak is taken as circular
(LO leak budget).

LO drive phase
--------------

The lo_phase bench runs the IP with the LO alone for 2 ns in each range and takes the 138 GHz
fundamental of each stage's base-emitter voltage over 1.5 to 2 ns. The CB drive lags the CE
drive by 33 to 42 deg over the corners. The project row holds it between -60 and -15 deg, about
20 deg either side of the spread. The planted fault tests/faults/lob_inductor_slip.patch enters
the LOB inductor as 15 pH in place of 150 pH. It turns the CB drive to a lead of 56 to 66 deg at
every corner, and the row fails. At tt the slip costs 6.8 dB of gain in the high range and
1.2 dB in the low range (conv, extracted, on a patched copy), because it also moves LO power to
the CB base. The model follows the slip (0.00 and 0.11 dB from the transistors in its own run
at tt), so model_agreement does not catch it, while the tt gain row would.

CPU time of the benches
-----------------------

Wall times of the single-thread runs in the whole CI run on 7eefc93 that the README names, four
at a time on an 8-core machine. A run on a quiet machine takes somewhat less.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each (tt / slowest corner)
     - All runs
   * - conv
     - 5 corners
     - 9.0 min / 11.8 min (fast_hot)
     - 52.1 min
   * - iso
     - 16 samples at tt
     - 2.1 to 2.6 min
     - 38.1 min
   * - model
     - 5 corners
     - 104 s / 132 s (fast_cold)
     - 9.8 min
   * - stab
     - 5 corners
     - 63 s / 86 s (slow_hot)
     - 6.5 min
   * - lo_phase
     - 5 corners
     - 26 s / 31 s (slow_cold)
     - 2.3 min
   * - settle, loop, balun, fixed_leak
     - 5 corners each
     - 4 s or less
     - 0.7 min

The faults check (three patched copies, each built and its row rerun at every corner) took
170 s of wall time. The whole CI took 113.9 CPU minutes in that run and 109.3 in the last one (700ffec).

Limitations
-----------

What is not met or not built stands in ``signoff/pending``. In short:

- The CB stage's own product is only about a fifth of the output current (double_mixing).
- The high-range isolation reaches 30 dB over 200 samples by only 0.02 dB.
- The model describes the moment 2 to 4 ns after the LO starts (model_settling), and its
  compression comes too late because the CB transfer is held at its small-signal value
  (model_compression).
- The reference current follows the rppd and the supply, so the quad current and power move by
  about -25% to +40% over the corners (reference_spread, rb_headroom).
- With fast devices and slow passives the low-range gain still drifts at the end of conv
  (crossed_settling). The bias loop's phase margin is judged on the schematic blocks
  (loop_extracted).
- The IP has no logic, so there is no RTL, logic bench or digital flow.
