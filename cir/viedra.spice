.include inductor.spice
.include lo_match.spice
.include rf_balun.spice
.include viedra_core.spice

.subckt viedra vcc vss lo ifp ifn rf range
xlo lo loe lob vss lo_match
xcore vcc vss ifp ifn loe lob rfp rfn range viedra_core
xbalun rfp rfn rf vcc vss rf_balun
.ends viedra
