.subckt rf_balun rfp rfn rf vcc vss

* TRANSFORMER
* The collector wiring and feed lines of the drawn core load each collector with about 34 fF, so
* the primary is small. The secondary has more turns' worth of inductance, which widens the band.
* The RF end of the secondary lies under RFP, and its other end goes to VSS.
xtr rfp ct rfn rf vss xfmr_q15
+ lp=27p    ; one-turn 24 um octagon, TopMetal2, 4 um line
+ ls=38p    ; one and a half turns under it on TopMetal1
+ k=0.7     ; 4 um lines stacked 2.8 um apart lose the flux between them
+ khh=0.6   ; interleaved halves of a two-turn winding share most of their flux
+ cw=12f    ; 470 um2 overlap at 13 aF/um2, doubled for fringing

* PRIMARY TUNING
* Sized on the extracted core, whose eight CB units and 12 fF of wiring a collector pulled the
* first cut's 110 pH primary down to a 106 GHz peak.
xcp rfp rfn cap_cmim w=1.2e-6 l=1.2e-6   ; about 2 fF

* COMMON-MODE TRAP
* The trap MIM is sized on the collector common-mode impedance at 138 GHz, centred between the cap
* corners, and not on the leak figure.
xct ct vss cap_cmim w=16e-6 l=16e-6       ; 385 fF, series resonant with the half-winding leakage

* VCC FEED
xfeed vcc ct ind_q15 l=40p                ; 35 ohm at 138 GHz, part of the trap, 33 mV at 14 mA
xdec vcc vss cap_cmim w=26e-6 l=26e-6     ; 1 pF, the supply line is no AC ground on its own

.ends rf_balun
