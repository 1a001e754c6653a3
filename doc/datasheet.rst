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

The LO match sends most of the LO power to the CE bases and only about 0.3 of 2.3 mW to the
tied CB base. The weak CB drive keeps the mismatch of the CB units from leaking LO to the output
and keeps every V_CE well inside 1.4 V, but the CB stage no longer adds conversion gain. Double
mixing, as the specification describes it, is therefore not realised in this version (see
Limitations).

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

Performance
-----------

All figures come from the extracted core with the lumped LO match and balun around it, from the
whole sign-off run that the README names. The conditions are those of the specification: LO
4 dBm at 138 GHz, IF -30 dBm at 2 GHz, all ports 50 ohm, VCC 1.9 to 2.1 V, -40 to 85 C.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Worst over the corners
     - Limit
   * - Conversion gain, high range
     - 0.8 dB
     - -4.4 dB (slow_hot)
     - at least -6 dB
   * - Conversion gain, low range
     - 0.0 dB
     - -5.8 dB (slow_hot)
     - at least -12 dB
   * - Supply power, high / low range
     - 35.7 / 24.3 mW
     - 51.3 / 36.4 mW (fast_cold, not judged)
     - at most 42 / 29 mW at tt
   * - Peak V_CE of any npn13G2, LO on, whole run
     - 1.20 V
     - 1.23 V (fast_hot)
     - at most 1.4 V
   * - Peak V_CE of the npn13G2v devices
     - 1.66 V
     - 1.77 V (fast_cold)
     - model limit 2.2 V
   * - LO-to-RF isolation, mean minus 3 sigma of 16 samples, high / low
     - 30.8 / 34.0 dB
     -
     - at least 30 dB
   * - LO-to-RF isolation, median of 16 samples, high / low
     - 41.2 / 43.9 dB
     -
     -
   * - Fixed LO leak of the core alone, no mismatch
     - 46.2 dB
     - 42.3 dB (fast_cold)
     - at least 40 dB (project row)
   * - Range-switch settling to 2% of the supply current
     - 42 to 55 ns
     - 97 ns (slow_hot)
     - at most 200 ns
   * - Bias loop phase margin (schematic blocks)
     - 98 deg (low range)
     - 73 deg (fast_cold)
     - at least 45 deg
   * - Ring-down, late over early window
     - -120 dB or below
     - -113 dB (slow_hot)
     - at most -40 dB
   * - Balun common-mode impedance at 138 GHz
     - 2.6 ohm
     - 2.9 ohm (slow_hot)
     - at most 10 ohm
   * - Output 1 dB compression point
     - not known
     -
     - stretch, at least -12 dBm (model)

Bias and V_CE per corner, from the conv bench of the same run (quad current at 36 to 38 ns,
peak V_CE over the whole run of each range, including the first 3.5 ns after a range switch):

.. list-table::
   :header-rows: 1

   * - Corner
     - Quad current high / low (mA)
     - Peak V_CE high / low (V)
     - Gain high / low (dB)
   * - tt
     - 13.2 / 9.0
     - 1.201 / 1.173
     - 0.8 / 0.0
   * - slow_cold
     - 11.5 / 8.0
     - 1.160 / 1.136
     - -0.5 / -1.1
   * - slow_hot
     - 9.9 / 6.7
     - 1.198 / 1.146
     - -4.4 / -5.8
   * - fast_cold
     - 18.7 / 13.5
     - 1.209 / 1.203
     - 4.9 / 4.7
   * - fast_hot
     - 15.8 / 10.6
     - 1.227 / 1.203
     - 2.0 / 1.3

.. image:: plots/spectrum_high_tt.png

The spectrum at the RF port at tt in the high range (conv bench, extracted, 36 to 38 ns, drawn
by ``doc/plots.py``) shows both sidebands at 136 and 140 GHz and the LO leak at 138 GHz. The IP
has no image filter, so the lower sideband leaves at the same level as the upper one.

Limitations
-----------

- The CB stage adds no conversion gain. At tt in the high range the schematic gave 1.94 dB as
  built and 2.44 dB with the CB base AC grounded, where the first cut's stronger CB drive added
  4.6 dB. Bringing the CB drive back in step with the CE drive at a low amplitude is open.
- The isolation rows are met by a thin margin on one fixed set of 16 samples. The 200-sample run
  that a release needs has not been made.
- The reference current follows the rppd and the supply, so the quad current and power move by
  about -20% to +30% over the corners.
- The Python model is not built yet, so the output compression point is not known.

Open items are listed in ``signoff/pending``.
