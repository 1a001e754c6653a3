.subckt if_buffer vcc vss ifp ifn bp bn vifcm vtail

* TERMINATION
xrtp ifp vifcm vss rppd w=4e-6 l=0.5e-6 ; 50 ohm with heads
xrtn ifn vifcm vss rppd w=4e-6 l=0.5e-6

* FOLLOWERS
* npn13G2v because the collector sits at VCC, about 1.5 V above the emitter
xqfp vcc ifp emitp vss npn13G2v Nx=2 ; 1.5 mA, well below ikf
xqfn vcc ifn emitn vss npn13G2v Nx=2

* TAILS
xntp emitp vtail vss vss sg13_hv_nmos w=155u l=1u ng=2 as=52.7p ad=29.45p ps=311.36u pd=155.76u ; 18x the reference diode, 1.5 mA high and 0.95 mA low
xntn emitn vtail vss vss sg13_hv_nmos w=155u l=1u ng=2 as=52.7p ad=29.45p ps=311.36u pd=155.76u

* COUPLING
* 0.8 pF against about 0.3 pF at the CE base loses 2.3 dB at 2 GHz. It sets the slowest pole that
* the LO turn-on excites (about 4 ns at tt and 5 ns at slow_cold with R_B and the base input), so
* it is kept small rather than R_B, whose drop suppresses the area mismatch.
xccp bp emitp cap_cmim w=23e-6 l=23e-6
xccn bn emitn cap_cmim w=23e-6 l=23e-6

.ends if_buffer
