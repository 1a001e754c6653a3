.include feeds.spice

.subckt viedra_spare a b
lspare a b 5p
.ends viedra_spare

.subckt viedra vcc vss lo ifp ifn rf range
llo lo lo_match 12p
lrfp rfp_core rfp_feed
+ 15p ; continued
xfeeds lo_match loe rfp_feed rfp_balun viedra_feeds
xbalun rfp_balun rf vcc vss rf_balun
.ends viedra
