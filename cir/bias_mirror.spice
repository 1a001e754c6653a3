.subckt bias_mirror vcc vss range vbias vsense vb3 vifcm vtail

* REFERENCE
xrlow vcc vtail vss rppd w=0.5e-6 l=38e-6 ; 53 uA low range, (VCC - Vgs)/R
xrhigh nsw vtail vss rppd w=0.5e-6 l=47e-6 ; adds 31 uA in the high range
xpsw nsw nswg vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; V_GS = -VCC when on
xrpull vcc nswg vss rhigh w=0.5e-6 l=36.8e-6 ; 100k, 20 uA in the high range only
xnsw nswg range vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; source on VSS, sees all of vlogic
xnref vtail vtail vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; low overdrive, tails sit near 0.45 V
xctail vtail vss cap_cmim w=20e-6 l=20e-6 ; 0.6 pF

* REPLICA
* One quad unit at the quad unit current, its base line eight times R_B so the ratio holds at every corner
xqrep col brep vss vss npn13G2 Nx=1
xprep col col vcc vcc sg13_hv_pmos w=240u l=1u ng=4 as=63.6p ad=45.6p ps=362.12u pd=241.52u ; V_CE of the replica 0.7 to 1.1 V
xrrep vsense brep vss rppd w=0.5e-6 l=561.4e-6 ; 285k

* LEAD
* The 285k line acts as a 3 ns delay in the loop. This MIM bypasses it above about 10 MHz
* and buys the phase margin at fast_cold, where beta and so the loop gain are highest.
xclead vsense brep cap_cmim w=5e-6 l=5e-6 ; 37 fF

* COMPARISON
xpmir cmp col vcc vcc sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 1/40 of xprep by width, not one of its fingers
xnsink cmp vtail vss vss sg13_hv_nmos w=1.91u l=1u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 0.26 x Iref, 1/40 of the replica target
xccomp cmp vcc cap_cmim w=36e-6 l=36e-6 ; 1.9 pF, dominant pole and slowest bias pole

* OUTPUT
* No pull-down on vbias. xpout then carries only the base currents, so its gm falls as
* beta rises and offsets most of the beta spread of the loop gain.
xpout vbias cmp vcc vcc sg13_hv_pmos w=120u l=1u ng=2 as=40.8p ad=22.8p ps=241.36u pd=120.76u ; weak inversion, 0.3 V headroom at slow_hot

* CB BASE
* The drop across xrx is the divider voltage less the V_BE of xqdrop, scaled by xrx over xremitter,
* so it grows as V_BE falls with temperature and holds the T1 collector near VCC - 1.1 V. Neither
* branch sees RANGE.
xrx vcc vb3 vss rppd w=2e-6 l=2.92e-6 ; 412 ohm, low so the CB base current moves vb3 by 3 mV between ranges
xqdrop vb3 divider emitter vss npn13G2v Nx=1 ; collector near 1.8 V, about 0.4 mA at tt
xremitter emitter vss vss rppd w=2e-6 l=3e-6 ; 423 ohm, the ratio to xrx sets the temperature slope
xrupper vcc divider vss rppd w=0.5e-6 l=39e-6 ; 19.9k, divider at 0.486 VCC centres the stack at 2.1 V
xrlower divider vss vss rppd w=0.5e-6 l=37e-6 ; 18.9k, same width as xrupper so the ratio holds at every corner
xcvb3 vb3 vss cap_cmim w=20e-6 l=20e-6 ; 0.6 pF

* IF COMMON MODE
* A branch of its own at a fixed current, so vifcm does not step with RANGE. A step would reach
* the CE bases through the IF coupling MIMs.
xry vcc vifcm vss rppd w=1e-6 l=8.9e-6 ; vifcm near 1.3 V
xrz vifcm ncm vss rppd w=1e-6 l=6e-6 ; with xry, sets vifcm a fixed drop above the diode
xqcm ncm ncm vss vss npn13G2 Nx=1 ; V_BE term tracks the follower V_BE
xcifcm vifcm vss cap_cmim w=30e-6 l=30e-6 ; 1.35 pF

.ends bias_mirror
