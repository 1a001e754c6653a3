* A four-column core extracted with resistance, named as Magic names the drawn one
.subckt viedra_core vcc vss ifp ifn loe lob rfp rfn range
X0 xquad_midp bp vss vss npn13g2 nx=1
X1 xquad_midn bn vss vss npn13g2 nx=1
X2 xquad_midn bn vss vss npn13g2 nx=1
X3 xquad_midp bp vss vss npn13g2 nx=1
X4 rfp xquad_cb xquad_midp vss npn13g2 nx=1
X5 rfn xquad_cb xquad_midn vss npn13g2 nx=1
X6 rfn xquad_cb xquad_midn vss npn13g2 nx=1
X7 rfp xquad_cb xquad_midp vss npn13g2 nx=1
X8 loe__label5xt0 bp__w_1t0 cap_cmim l=3.44u w=3.44u
X9 loe__label5xt1 bn__w_2t0 cap_cmim l=3.44u w=3.44u
X10 loe__label5xt2 bn__w_2t1 cap_cmim l=3.44u w=3.44u
X11 loe__label5xt3 bp__w_1t1 cap_cmim l=3.44u w=3.44u
X12 lob xquad_cb__w_3t1 cap_cmim l=9.8u w=9.8u
X13 xquad_cb__w_3t0 vb3 vss__label4xt0 rppd l=3.8u w=0.5u b=0
X14 vss vss vss vss npn13g2 nx=1
Rw0 loe loe__label5xn0 0.1
Rw1 loe__label5xn0 loe__label5xt0 0.05
Rw2 loe__label5xn0 loe__label5xt1 0.05
Rw3 loe loe__label5xn1 0.1
Rw4 loe__label5xn1 loe__label5xt2 0.05
Rw5 loe__label5xn1 loe__label5xt3 0.05
Rw6 bp bp__w_1t0 1.5
Rw7 bp bp__w_1t1 1.5
Rw8 bn bn__w_2t0 1.5
Rw9 bn bn__w_2t1 1.5
Rw10 xquad_cb xquad_cb__w_3t0 2
Rw11 xquad_cb xquad_cb__w_3t1 0.4
Rw12 vss vss__label4xt0 0.3
Rfloat0 net_4_2_n1_21 0 1e15
Cw0 loe__label5xn0 vss 2f
Cw1 loe__label5xn1 vss 2f
Cw2 bp bn 2f
Cw3 rfp vss 1f
Cw4 loe__label5xt0 bp__w_1t0 3f
Cw5 bn vcc 1f
Cw6 loe__label5xn0 loe__label5xn1 0.5f
.ends viedra_core
