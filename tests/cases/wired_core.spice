* A four-column core for the wiring script's tests, named as Magic names the drawn one
.subckt viedra_core vcc vss ifp ifn loe lob rfp rfn range
X0 xquad_midp bp vss vss npn13g2 nx=1
X1 xquad_midn bn vss vss npn13g2 nx=1
X2 xquad_midn bn vss vss npn13g2 nx=1
X3 xquad_midp bp vss vss npn13g2 nx=1
X4 rfp xquad_cb xquad_midp vss npn13g2 nx=1
X5 rfn xquad_cb xquad_midn vss npn13g2 nx=1
X6 rfn xquad_cb xquad_midn vss npn13g2 nx=1
X7 rfp xquad_cb xquad_midp vss npn13g2 nx=1
X8 loe bp cap_cmim l=3.44u w=3.44u
X9 loe bn cap_cmim l=3.44u w=3.44u
X10 loe bn cap_cmim l=3.44u w=3.44u
X11 loe bp cap_cmim l=3.44u w=3.44u
X12 lob xquad_cb cap_cmim l=9.8u w=9.8u
X13 xquad_cb vb3 vss rppd l=3.8u w=0.5u b=0
X14 vss vss vss vss npn13g2 nx=1
Cw0 loe vss 4f
Cw1 bp bn 2f
Cw2 rfp vss 1f
Cw3 loe bp 3f
Cw4 bn vcc 1f
.ends viedra_core
