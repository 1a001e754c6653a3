Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

Transient stops at the first time point
---------------------------------------

A 138 GHz transient of the quad with a time step of 0.12 ps stopped with "timestep too small,
initial timepoint" on an npn13G2 unit, with the LO on or off. The cause is the first step that
ngspice derives from a small print step, which is too short for the HBT's thermal node to
converge. The fix is a 1 ps print step with the maximum step set separately (``tran 1p T 0 0.3p``).

Conversion gain moved with the step control
-------------------------------------------

A first quad run with a crude LO drive gave a 140 GHz output that moved by 1.5 dB between
maximum steps of 0.05 to 0.3 ps at the default relative tolerance, with a clean spectrum (no
oscillation). The drive was far from matched, so the 140 GHz term was the small difference of
large harmonics. With ``reltol=1e-4`` the runs at 0.2 and 0.3 ps agreed within 0.1 dB.
