.subckt mixer_quad rfp rfn bp bn loe lob vbias vb3 vss

* CE PAIR T1/T2
* Eight separate units a side, so each unit draws its own area factor. Nx=1 at 0.8 mA a unit, well below ikf.
xt1_0 midp bp vss vss npn13G2 Nx=1
xt1_1 midp bp vss vss npn13G2 Nx=1
xt1_2 midp bp vss vss npn13G2 Nx=1
xt1_3 midp bp vss vss npn13G2 Nx=1
xt1_4 midp bp vss vss npn13G2 Nx=1
xt1_5 midp bp vss vss npn13G2 Nx=1
xt1_6 midp bp vss vss npn13G2 Nx=1
xt1_7 midp bp vss vss npn13G2 Nx=1
xt2_0 midn bn vss vss npn13G2 Nx=1
xt2_1 midn bn vss vss npn13G2 Nx=1
xt2_2 midn bn vss vss npn13G2 Nx=1
xt2_3 midn bn vss vss npn13G2 Nx=1
xt2_4 midn bn vss vss npn13G2 Nx=1
xt2_5 midn bn vss vss npn13G2 Nx=1
xt2_6 midn bn vss vss npn13G2 Nx=1
xt2_7 midn bn vss vss npn13G2 Nx=1

* CB PAIR T3/T4
* Eight units a side at Nx=1 carry the CE current at the same density. Eight units rather than four
* at Nx=2 cut the sigma of each side's area by 1.4. The LO swing at the tied base turns that area
* mismatch into leak through each unit's collector-base capacitance.
xt3_0 rfp cb midp vss npn13G2 Nx=1
xt3_1 rfp cb midp vss npn13G2 Nx=1
xt3_2 rfp cb midp vss npn13G2 Nx=1
xt3_3 rfp cb midp vss npn13G2 Nx=1
xt3_4 rfp cb midp vss npn13G2 Nx=1
xt3_5 rfp cb midp vss npn13G2 Nx=1
xt3_6 rfp cb midp vss npn13G2 Nx=1
xt3_7 rfp cb midp vss npn13G2 Nx=1
xt4_0 rfn cb midn vss npn13G2 Nx=1
xt4_1 rfn cb midn vss npn13G2 Nx=1
xt4_2 rfn cb midn vss npn13G2 Nx=1
xt4_3 rfn cb midn vss npn13G2 Nx=1
xt4_4 rfn cb midn vss npn13G2 Nx=1
xt4_5 rfn cb midn vss npn13G2 Nx=1
xt4_6 rfn cb midn vss npn13G2 Nx=1
xt4_7 rfn cb midn vss npn13G2 Nx=1

* CE BASE CURRENT BIAS
* I_B R_B is near 0.4 V at tt, so the base-current loop gain is near 7. One resistor a side, because
* the kit's rppd mismatch follows area and a chain of short ones matches no better.
xrbp vbias bp vss rppd w=0.5e-6 l=69.9e-6 ; 35.7k
xrbn vbias bn vss rppd w=0.5e-6 l=69.9e-6

* CB BASE BIAS
xrb3 vb3 cb vss rppd w=0.5e-6 l=3.8e-6 ; 2k, high against the base impedance at 138 GHz, 50 mV drop

* LO COUPLING
* One MIM under each CE base, fed by the LO tree of the layout, so no LO runs along bp or bn.
* 146 fF a side, 8 ohm at 138 GHz against the 16-unit base input.
xcep_0 loe bp cap_cmim w=3.44e-6 l=3.44e-6
xcep_1 loe bp cap_cmim w=3.44e-6 l=3.44e-6
xcep_2 loe bp cap_cmim w=3.44e-6 l=3.44e-6
xcep_3 loe bp cap_cmim w=3.44e-6 l=3.44e-6
xcep_4 loe bp cap_cmim w=3.44e-6 l=3.44e-6
xcep_5 loe bp cap_cmim w=3.44e-6 l=3.44e-6
xcep_6 loe bp cap_cmim w=3.44e-6 l=3.44e-6
xcep_7 loe bp cap_cmim w=3.44e-6 l=3.44e-6
xcen_0 loe bn cap_cmim w=3.44e-6 l=3.44e-6
xcen_1 loe bn cap_cmim w=3.44e-6 l=3.44e-6
xcen_2 loe bn cap_cmim w=3.44e-6 l=3.44e-6
xcen_3 loe bn cap_cmim w=3.44e-6 l=3.44e-6
xcen_4 loe bn cap_cmim w=3.44e-6 l=3.44e-6
xcen_5 loe bn cap_cmim w=3.44e-6 l=3.44e-6
xcen_6 loe bn cap_cmim w=3.44e-6 l=3.44e-6
xcen_7 loe bn cap_cmim w=3.44e-6 l=3.44e-6
xcb lob cb cap_cmim w=9.8e-6 l=9.8e-6

.ends mixer_quad
