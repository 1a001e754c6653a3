* viedra_core, a few lines in the form Magic writes
.subckt viedra_core vcc vss ifp ifn loe lob rfp rfn range
X0 loe bp cap_cmim l=3.44u w=3.44u
X1 loe bp cap_cmim l=3.44u w=3.44u
X2 loe bn cap_cmim l=3.44u w=3.44u
X3 xquad_cb lob cap_cmim l=9.8u w=9.8u
X4 xquad_midp bp vss vss npn13g2 nx=1
X5 xquad_midp bp vss vss npn13g2 nx=1
X6 xquad_midn bn vss vss npn13g2 nx=1
X7 rfp xquad_cb xquad_midp vss npn13g2 nx=1
X8 vss vss vss vss npn13g2 nx=1
Xbias_xqrep xbias_col xbias_brep vss vss npn13g2 nx=1
X9 vbias xbias_brep cap_cmim l=5u w=5u
Cw0 loe vss 2.0153e-15
Cw1 bp loe 1.80522e-15
Cw2 xquad_midp vss 1.8331e-16
.ends viedra_core
