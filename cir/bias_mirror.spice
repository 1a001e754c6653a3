.subckt bias_mirror vcc vss range vbias vsense vb3 vifcm vtail
.param vx_length = 1.5e-6 ; sets the vb3 drop below VCC, 0.15 V at 175 uA

* REFERENCE
xrlow vcc vtail vss rppd w=0.5e-6 l=38e-6 ; 53 uA low range, (VCC - Vgs)/R
xrhigh nsw vtail vss rppd w=0.5e-6 l=47e-6 ; adds 31 uA in the high range
xpsw nsw nswg vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; V_GS = -VCC when on
xrpull vcc nswg vss rhigh w=0.5e-6 l=36.8e-6 ; 100k, 20 uA in the high range only
xnsw nswg range vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; source on VSS, sees all of vlogic
xnref vtail vtail vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; low overdrive, tails sit near 0.45 V
xctail vtail vss cap_cmim w=20e-6 l=20e-6 ; 0.6 pF

* REPLICA
* One quad unit at the quad unit current. Its base line is 64 segments of the quad's own
* R_B segment (8 x 36k), so the ratio holds at every corner.
xqrep col brep vss vss npn13G2 Nx=1
xprep col col vcc vcc sg13_hv_pmos w=240u l=1u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u ; 40 fingers, V_CE of the replica 0.7 to 1.1 V
xrr0 vsense rb1 vss rppd w=0.5e-6 l=8.5e-6
xrr1 rb1 rb2 vss rppd w=0.5e-6 l=8.5e-6
xrr2 rb2 rb3 vss rppd w=0.5e-6 l=8.5e-6
xrr3 rb3 rb4 vss rppd w=0.5e-6 l=8.5e-6
xrr4 rb4 rb5 vss rppd w=0.5e-6 l=8.5e-6
xrr5 rb5 rb6 vss rppd w=0.5e-6 l=8.5e-6
xrr6 rb6 rb7 vss rppd w=0.5e-6 l=8.5e-6
xrr7 rb7 rb8 vss rppd w=0.5e-6 l=8.5e-6
xrr8 rb8 rb9 vss rppd w=0.5e-6 l=8.5e-6
xrr9 rb9 rb10 vss rppd w=0.5e-6 l=8.5e-6
xrr10 rb10 rb11 vss rppd w=0.5e-6 l=8.5e-6
xrr11 rb11 rb12 vss rppd w=0.5e-6 l=8.5e-6
xrr12 rb12 rb13 vss rppd w=0.5e-6 l=8.5e-6
xrr13 rb13 rb14 vss rppd w=0.5e-6 l=8.5e-6
xrr14 rb14 rb15 vss rppd w=0.5e-6 l=8.5e-6
xrr15 rb15 rb16 vss rppd w=0.5e-6 l=8.5e-6
xrr16 rb16 rb17 vss rppd w=0.5e-6 l=8.5e-6
xrr17 rb17 rb18 vss rppd w=0.5e-6 l=8.5e-6
xrr18 rb18 rb19 vss rppd w=0.5e-6 l=8.5e-6
xrr19 rb19 rb20 vss rppd w=0.5e-6 l=8.5e-6
xrr20 rb20 rb21 vss rppd w=0.5e-6 l=8.5e-6
xrr21 rb21 rb22 vss rppd w=0.5e-6 l=8.5e-6
xrr22 rb22 rb23 vss rppd w=0.5e-6 l=8.5e-6
xrr23 rb23 rb24 vss rppd w=0.5e-6 l=8.5e-6
xrr24 rb24 rb25 vss rppd w=0.5e-6 l=8.5e-6
xrr25 rb25 rb26 vss rppd w=0.5e-6 l=8.5e-6
xrr26 rb26 rb27 vss rppd w=0.5e-6 l=8.5e-6
xrr27 rb27 rb28 vss rppd w=0.5e-6 l=8.5e-6
xrr28 rb28 rb29 vss rppd w=0.5e-6 l=8.5e-6
xrr29 rb29 rb30 vss rppd w=0.5e-6 l=8.5e-6
xrr30 rb30 rb31 vss rppd w=0.5e-6 l=8.5e-6
xrr31 rb31 rb32 vss rppd w=0.5e-6 l=8.5e-6
xrr32 rb32 rb33 vss rppd w=0.5e-6 l=8.5e-6
xrr33 rb33 rb34 vss rppd w=0.5e-6 l=8.5e-6
xrr34 rb34 rb35 vss rppd w=0.5e-6 l=8.5e-6
xrr35 rb35 rb36 vss rppd w=0.5e-6 l=8.5e-6
xrr36 rb36 rb37 vss rppd w=0.5e-6 l=8.5e-6
xrr37 rb37 rb38 vss rppd w=0.5e-6 l=8.5e-6
xrr38 rb38 rb39 vss rppd w=0.5e-6 l=8.5e-6
xrr39 rb39 rb40 vss rppd w=0.5e-6 l=8.5e-6
xrr40 rb40 rb41 vss rppd w=0.5e-6 l=8.5e-6
xrr41 rb41 rb42 vss rppd w=0.5e-6 l=8.5e-6
xrr42 rb42 rb43 vss rppd w=0.5e-6 l=8.5e-6
xrr43 rb43 rb44 vss rppd w=0.5e-6 l=8.5e-6
xrr44 rb44 rb45 vss rppd w=0.5e-6 l=8.5e-6
xrr45 rb45 rb46 vss rppd w=0.5e-6 l=8.5e-6
xrr46 rb46 rb47 vss rppd w=0.5e-6 l=8.5e-6
xrr47 rb47 rb48 vss rppd w=0.5e-6 l=8.5e-6
xrr48 rb48 rb49 vss rppd w=0.5e-6 l=8.5e-6
xrr49 rb49 rb50 vss rppd w=0.5e-6 l=8.5e-6
xrr50 rb50 rb51 vss rppd w=0.5e-6 l=8.5e-6
xrr51 rb51 rb52 vss rppd w=0.5e-6 l=8.5e-6
xrr52 rb52 rb53 vss rppd w=0.5e-6 l=8.5e-6
xrr53 rb53 rb54 vss rppd w=0.5e-6 l=8.5e-6
xrr54 rb54 rb55 vss rppd w=0.5e-6 l=8.5e-6
xrr55 rb55 rb56 vss rppd w=0.5e-6 l=8.5e-6
xrr56 rb56 rb57 vss rppd w=0.5e-6 l=8.5e-6
xrr57 rb57 rb58 vss rppd w=0.5e-6 l=8.5e-6
xrr58 rb58 rb59 vss rppd w=0.5e-6 l=8.5e-6
xrr59 rb59 rb60 vss rppd w=0.5e-6 l=8.5e-6
xrr60 rb60 rb61 vss rppd w=0.5e-6 l=8.5e-6
xrr61 rb61 rb62 vss rppd w=0.5e-6 l=8.5e-6
xrr62 rb62 rb63 vss rppd w=0.5e-6 l=8.5e-6
xrr63 rb63 brep vss rppd w=0.5e-6 l=8.5e-6

* LEAD
* The 288k line acts as a 3 ns delay in the loop. This MIM bypasses it above about 10 MHz
* and buys the phase margin at fast_cold, where beta and so the loop gain are highest.
xclead vsense brep cap_cmim w=5e-6 l=5e-6 ; 37 fF

* COMPARISON
xpmir cmp col vcc vcc sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; one finger of xprep, N = 40
xnsink cmp vtail vss vss sg13_hv_nmos w=1.91u l=1u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 0.26 x Iref, 1/40 of the replica target
xccomp cmp vcc cap_cmim w=36e-6 l=36e-6 ; 1.9 pF, dominant pole and slowest bias pole

* OUTPUT
* No pull-down on vbias. xpout then carries only the base currents, so its gm falls as
* beta rises and offsets most of the beta spread of the loop gain.
xpout vbias cmp vcc vcc sg13_hv_pmos w=120u l=1u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u ; weak inversion, 0.3 V headroom at slow_hot

* CB BASE AND IF COMMON MODE
* Both come from one fixed-current divider so neither steps with RANGE. A step on vifcm
* would reach the CE bases through the IF coupling MIMs.
xrx vcc vb3 vss rppd w=1e-6 l={vx_length}
xry vb3 vifcm vss rppd w=1e-6 l=7e-6 ; vifcm near 1.3 V
xrz vifcm ncm vss rppd w=1e-6 l=6e-6
xqcm ncm ncm vss vss npn13G2 Nx=1 ; V_BE term tracks the follower V_BE
xcvb3 vb3 vss cap_cmim w=20e-6 l=20e-6 ; 0.6 pF
xcifcm vifcm vss cap_cmim w=30e-6 l=30e-6 ; 1.35 pF

.ends bias_mirror
