.subckt lo_match lo loe lob vss

* SHUNT CAPACITOR
xcsh lo vss cap_cmim w=6.5e-6 l=6.5e-6 ; 64 fF, cancels the branches' net susceptance at 138 GHz with the LO on

* CE BRANCH
* Most of the LO power goes to the CE bases. The harder the CE pair switches, the less its
* units' area mismatch moves the 138 GHz collector current.
xle lo loe ind_q15 l=20p ; with the 7 pH feed line, LOE gets about 0.6 mW as before the feed

* CB BRANCH
* Kept weak on purpose: the LO swing at the tied CB base drives every T3/T4 unit's collector-base
* capacitance, and their mismatch is the largest LO leak. The T1 LO current then pulls the CB base
* about 60 deg ahead of the CE bases.
xlb lo lob ind_q15 l=142p ; with the 8.6 pH feed line, about 0.2 mW at LOB

.ends lo_match
