* Lines from the core's pins to the lumped networks, as the layout script's wiring report gives
* them: the LO match 15 um below the LO pins, the balun 10 um above the RF pins.
.subckt viedra_feeds loe_match lob_match loe lob rfp rfn rfp_balun rfn_balun
lloe loe_match loe_line 7.11p   ; TopMetal1, 3 um wide
rloe loe_line loe 0.09
llob lob_match lob_line 8.61p   ; TopMetal2, 4 um wide
rlob lob_line lob 0.041
lrfp rfp rfp_line 6.24p         ; TopMetal2, 4 um wide
rrfp rfp_line rfp_balun 0.028
lrfn rfn rfn_line 6.24p
rrfn rfn_line rfn_balun 0.028
.ends viedra_feeds
