Crossed corners
===============

The locked corners pair slow devices with slow passives at 1.9 V and fast with fast at 2.1 V.
We ran each block's shortest bench once, outside CI, at the crossings that the supply and
temperature ranges allow: slow and cold or hot at 2.1 V, fast and cold or hot at 1.9 V, and
passives against transistors at both temperature ends (HBT and MOS slow with resistors and
capacitors fast at 1.9 V, and the reverse at 2.1 V). The conditions stand in
``benches/crossed.toml``, and ``make crossed`` runs them.

Every figure below comes from one run of ``make crossed JOBS=5`` on the extracted core, with the
balun retuned for it (70 pH windings). conv then measured at 32 to
34 ns against 22 to 24 ns; it now measures at 36 to 38 ns against 26 to 28 ns. The loop bench
simulates the schematic blocks.

.. list-table::
   :header-rows: 1

   * - Crossing
     - CG high / low (dB)
     - Peak V_CE (V)
     - Gain drift (dB)
     - Settle (ns)
     - Loop margin (deg)
     - Z_cm (ohm)
     - Core fixed leak (dB)
   * - slow, cold, 2.1 V
     - -0.50 / -0.60
     - 1.255
     - 0.022
     - 60.6
     - 92.9
     - 2.92
     - 46.8
   * - slow, hot, 2.1 V
     - -3.95 / -4.84
     - 1.306
     - 0.014
     - 95.4
     - 109.7
     - 2.92
     - 49.9
   * - fast, cold, 1.9 V
     - 4.87 / 4.47
     - 1.124
     - 0.037
     - 79.8
     - 71.3
     - 2.35
     - 42.9
   * - fast, hot, 1.9 V
     - 1.71 / 0.67
     - 1.134
     - 0.009
     - 41.6
     - 89.4
     - 2.35
     - 46.1
   * - slow devices, fast passives, cold
     - -1.79 / -1.62
     - 1.155
     - 0.007
     - 36.2
     - 91.8
     - 2.37
     - 47.7
   * - slow devices, fast passives, hot
     - -5.46 / -6.07
     - 1.187
     - 0.022
     - 67.6
     - 102.5
     - 2.37
     - 51.2
   * - fast devices, slow passives, cold
     - 5.96 / 5.42
     - 1.212
     - 0.101
     - 57.4
     - 72.8
     - 2.89
     - 42.1
   * - fast devices, slow passives, hot
     - 2.99 / 1.70
     - 1.234
     - 0.099
     - 66.1
     - 97.3
     - 2.89
     - 45.0

Every row that the locked corners judge holds at these crossings, with two exceptions worth
noting:

- The gain drift reaches 0.10 dB with fast devices and slow passives, over the 0.05 dB of the
  conv_settled row. It comes from the low range, whose gain falls by about 0.5 dB from 14 to
  34 ns with a time constant near 9 ns. Extended by that time constant, the same waveforms give
  about 0.06 dB over the present windows, so the row would still miss. The cause has not been found. It stands in
  ``signoff/pending`` (crossed_settling).
- With slow devices and fast passives at 85 C the high range gains -5.46 dB, 0.54 dB above the
  -6 dB limit, which is the least margin of any condition run.

The balun's own fixed leak (cm_leak_iso_db) is 41.7 dB or more at every crossing.
