.include inductor.spice
.include lo_match.spice
.include rf_balun.spice
.include feeds.spice
.include viedra_core.spice

.subckt viedra vcc vss lo ifp ifn rf range
xlo lo loe_match lob_match vss lo_match
xfeeds loe_match lob_match loe lob rfp rfn rfp_balun rfn_balun viedra_feeds
xcore vcc vss ifp ifn loe lob rfp rfn range viedra_core
xbalun rfp_balun rfn_balun rf vcc vss rf_balun
.ends viedra
