* SERIES INDUCTOR
* The series resistance is fixed at omega L / Q for 140 GHz. It is frequency independent, so the
* inductor is lossier than a real spiral at the IF and at DC, which does not matter for these networks.
.subckt ind_q15 p n l=50p
.param rs = {2*3.14159265*140e9*l/15}
lcore p mid {l}
rloss mid n {rs}
.ends ind_q15

* STACKED TRANSFORMER
* Centre-tapped primary p1-ct-p2 over the secondary s1-s2, with the dots at p1 and s1. lp and ls are
* the end-to-end inductances. Both windings are split at their midpoints (ct and smid) so that the
* inter-winding capacitance sits along the length, a quarter at each end and a half in the middle.
* With it only at the ends, the common-mode swing of the centre tap would never reach the secondary.
.subckt xfmr_q15 p1 ct p2 s1 s2 lp=110p ls=110p k=0.7 khh=0.6 cw=16f
.param lph = {lp/(2*(1+khh))}
.param lsh = {ls/(2*(1+khh))}
.param rph = {2*3.14159265*140e9*lp/30}   ; Q = 15 end to end
.param rsh = {2*3.14159265*140e9*ls/30}

* PRIMARY
rpa p1 pa {rph}
lpa pa ct {lph}
lpb ct pb {lph}
rpb pb p2 {rph}

* SECONDARY
rsa s1 sa {rsh}
lsa sa smid {lsh}
lsb smid sb {lsh}
rsb sb s2 {rsh}

* COUPLING
* Stacked halves couple by k and crossed halves by k khh, so the whole windings couple by exactly k.
kpp lpa lpb {khh}
kss lsa lsb {khh}
kaa lpa lsa {k}
kbb lpb lsb {k}
kab lpa lsb {k*khh}
kba lpb lsa {k*khh}

* INTER-WINDING CAPACITANCE
cwe1 p1 s1 {cw/4}
cwm ct smid {cw/2}
cwe2 p2 s2 {cw/4}
.ends xfmr_q15
