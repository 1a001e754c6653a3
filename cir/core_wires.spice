* Each load is the kit's parasitic capacitor, so it follows the cap corner. The values assume
* Metal3 to TopMetal1 routes of 40 to 120 um at about 0.08 fF/um, plus via stacks.
.subckt core_wires rfp rfn bp bn loe lob ifp ifn vbias vb3 vifcm vtail vss

* RF AND LO NETS
xcrfp rfp vss cparasitic c=6f ; collector strap to the core edge, 60 um
xcrfn rfn vss cparasitic c=6f
xcbp bp vss cparasitic c=4f ; CE base fan-out over eight units
xcbn bn vss cparasitic c=4f
xcloe loe vss cparasitic c=8f ; LO feed to both CE sides, 100 um
xclob lob vss cparasitic c=5f

* IF AND BIAS NETS
xcifp ifp vss cparasitic c=10f ; IF pad route, 120 um
xcifn ifn vss cparasitic c=10f
xcvbias vbias vss cparasitic c=5f
xcvb3 vb3 vss cparasitic c=5f
xcvifcm vifcm vss cparasitic c=4f
xcvtail vtail vss cparasitic c=4f

.ends core_wires
