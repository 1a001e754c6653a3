.subckt rf_balun rfp rfn rf vcc vss

* TRANSFORMER
* The collector wiring and feed lines of the drawn core load each collector with about 34 fF, so
* each winding is a single turn. The halves of a single turn couple slightly against each other,
* and the small overlap keeps the winding capacitance, which leaks common-mode LO to the RF end,
* to a few femtofarads. The RF end of the secondary lies under RFP, and its other end goes to VSS.
xtr rfp ct rfn rf vss xfmr_q15
+ lp=27p    ; one-turn octagon, 22 um outer, 4 um TopMetal2 (modified Wheeler)
+ ls=38p    ; one-turn octagon, 24 um outer, 3 um TopMetal1
+ k=0.7     ; the turns overlap over 2 of their 3 to 4 um
+ khh=-0.1  ; the halves' opposite sides carry opposite currents (Neumann, filaments)
+ cw=4f     ; 130 um2 overlap at 13 aF/um2, doubled for fringing

* PRIMARY TUNING
* The collector wiring of the drawn core tunes the primary; this MIM is the smallest the kit
* draws.
xcp rfp rfn cap_cmim w=1.2e-6 l=1.2e-6   ; about 2 fF

* COMMON-MODE TRAP
* The trap MIM is sized on the common-mode impedance at the balun's ports at 138 GHz, centred
* between the cap corners. Sized for the least swing at the core's collector pins through the
* feed lines (10 um), the CB drive phase at fast_cold left its band in one range.
xct ct vss cap_cmim w=11.5e-6 l=11.5e-6   ; 200 fF, series resonant with the half-winding leakage

* VCC FEED
xfeed vcc ct ind_q15 l=40p                ; 35 ohm at 138 GHz, part of the trap, 33 mV at 14 mA
xdec vcc vss cap_cmim w=26e-6 l=26e-6     ; 1 pF, the supply line is no AC ground on its own

.ends rf_balun
