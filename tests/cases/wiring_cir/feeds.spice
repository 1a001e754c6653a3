* Feed lines, a hand-written case
.subckt viedra_feeds loe_match loe rfp rfp_balun
lloe loe_match loe_line 7.11p   ; TopMetal1, 3 um wide
rloe loe_line loe 0.09
lrfp rfp rfp_line 6.24p
rrfp rfp_line rfp_balun 0.028
.ends viedra_feeds

.subckt viedra_unused a b
lunused a b 1p
.ends viedra_unused
