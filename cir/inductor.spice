* Lumped on-chip inductors for the LO and RF networks, Q = 15 at 140 GHz

* SERIES INDUCTOR
* The series resistance is fixed at omega L / Q for 140 GHz. It is frequency independent, so the
* inductor is lossier than a real spiral at the IF and at DC, which does not matter for these networks.
.subckt ind_q15 p n l=50p
.param rs = {2*3.14159265*140e9*l/15}
lcore p mid {l}
rloss mid n {rs}
.ends ind_q15
