Viedra datasheet
================

Viedra up-converts a 2 GHz differential IF to the 140 GHz upper sideband of a 138 GHz LO. The
LO drives a balanced npn13G2 cascode in common mode: T1/T2 (common emitter, eight units a side)
and T3/T4 (common base, four units a side) both mix, and the LO cancels in the differential
output. A centre-tapped transformer balun turns the collector current into a 50 ohm RF port
and traps the common-mode LO at 138 GHz. The CE pair takes its bias as base current from a
beta-tracking replica loop, which holds the LO-on quad current to the reference and suppresses
the area mismatch of the units. RANGE switches the reference between the high-linearity and the
low-power range. The CB base bias and the IF common mode do not move with RANGE.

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

All figures are from the schematic with estimated wire loads, from the whole sign-off run that
the README names. The conditions are those of the specification: LO 4 dBm at 138 GHz, IF
-30 dBm at 2 GHz, all ports 50 ohm, VCC 1.9 to 2.1 V, -40 to 85 C.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Worst over the corners
     - Limit
   * - Conversion gain, high range
     - 2.3 dB
     - -2.3 dB (slow_hot)
     - at least -6 dB
   * - Conversion gain, low range
     - 1.9 dB
     - -2.7 dB (slow_hot)
     - at least -12 dB
   * - Supply power, high / low range
     - 35.1 / 23.8 mW
     - 51.0 / 35.9 mW (fast_cold, not judged)
     - at most 42 / 29 mW at tt
   * - Peak V_CE of any npn13G2, LO on, whole run
     - 1.31 V
     - 1.49 V (fast_hot, low range), missed
     - at most 1.4 V
   * - Peak V_CE of the npn13G2v followers
     - 1.62 V
     - 1.70 V (fast_cold)
     - model limit 2.2 V
   * - LO-to-RF isolation, mean minus 3 sigma of 16 samples
     - 13.4 / 16.4 dB (high / low), missed
     -
     - at least 30 dB
   * - LO-to-RF isolation, median of 16 samples
     - 34.6 / 35.8 dB
     -
     -
   * - Range-switch settling to 2% of the supply current
     - 53 to 67 ns
     - 108 ns (slow_hot)
     - at most 200 ns
   * - Bias loop phase margin
     - 94 deg (low range)
     - 76 deg (fast_cold)
     - at least 45 deg
   * - Ring-down, late over early window
     - below -120 dB
     - -121 dB (slow_hot)
     - at most -40 dB
   * - Balun common-mode impedance at 138 GHz
     - 4.0 ohm
     - 4.4 ohm (slow_cold)
     - at most 10 ohm
   * - Output 1 dB compression point
     - not known
     -
     - stretch, at least -12 dBm (model)

.. image:: plots/spectrum_high_tt.png

The spectrum at the RF port at tt in the high range (conv bench, schematic, 34 to 36 ns, drawn
by ``doc/plots.py``) shows both sidebands at 136 and 140 GHz and the LO leak at 138 GHz. The IP
has no image filter, so the lower sideband leaves at the same level as the upper one.

Limitations
-----------

Every figure comes from the schematic with estimated wire loads. The core is now drawn, but the
RF figures have not been rerun on the extracted core, whose wire loads are far larger (see the
README). The Python model is not built yet, so the output compression point is not known. Open
items are listed in ``signoff/pending``.
