.subckt lo_match lo loe lob vss

* SHUNT CAPACITOR
xcsh lo vss cap_cmim w=6.5e-6 l=6.5e-6 ; 64 fF, cancels the branches' net susceptance at 138 GHz with the LO on

* CE BRANCH
* Most of the LO power goes to the CE bases. The harder the CE pair switches, the less its
* units' area mismatch moves the 138 GHz collector current.
xle lo loe ind_q15 l=15p ; about 0.6 mW at LOE, midway between the drawn core with and without its LO tree inductance

* CB BRANCH
* Kept weak on purpose: the LO swing at the tied CB base drives every T3/T4 unit's collector-base
* capacitance, and their mismatch is the largest LO leak. The T1 LO current then pulls the CB base
* about 60 deg ahead of the CE bases.
* The CB base's inductive feed and the collectors' capacitive common mode at 69 GHz let the
* pumped cascode oscillate at half the LO frequency (fast_cold, low range); the series resistor
* damps that loop and moves the CB drive phase by less than 0.5 deg.
xlb lo lobr ind_q15 l=100p ; about 0.2 mW at LOB, and the CB drive phase in the middle of its band
xrlb lobr lob vss rsil w=4e-6 l=1.5e-6 ; 4.9 ohm with its heads; no 69 GHz growth at fast_cold with the LO 3 dB up

.ends lo_match
