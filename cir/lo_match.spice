.subckt lo_match lo loe lob vss

* SHUNT CAPACITOR
xcsh lo vss cap_cmim w=5.85e-6 l=5.85e-6 ; 52 fF, cancels the branches' net susceptance at 138 GHz with the LO on

* CE BRANCH
* Most of the LO power goes to the CE bases. The harder the CE pair switches, the less its
* units' area mismatch moves the 138 GHz collector current.
xle lo loe ind_q15 l=33p ; LOE is about 3 - j8 ohm with LO on

* CB BRANCH
* Kept weak on purpose: the LO swing at the tied CB base drives every T3/T4 unit's collector-base
* capacitance, and their mismatch is the largest LO leak. The T1 LO current then pulls the CB base
* about 60 deg ahead of the CE bases.
xlb lo lob ind_q15 l=150p ; LOB is about 28 - j5 ohm with LO on, 0.3 of 2.3 mW

.ends lo_match
