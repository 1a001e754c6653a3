.subckt lo_match lo loe lob vss

* SHUNT CAPACITOR
xcsh lo vss cap_cmim w=5.54e-6 l=5.54e-6 ; 46 fF, cancels the branches' net susceptance at 138 GHz

* CE BRANCH
xle lo loe ind_q15 l=64p ; LOE is 9 - j9 ohm with LO on, seen as 180 ohm in parallel at LO

* CB BRANCH
* The T1 LO current drags the tied CB base about 75 deg ahead of the CE bases through T3. This branch
* therefore takes most of the LO power (about 1.4 of 2.5 mW) to hold the CB base near 20 deg of the CE bases.
xlb lo lob ind_q15 l=60p ; LOB is 18 - j17 ohm with LO on, seen as 80 ohm in parallel at LO

.ends lo_match
