.include mixer_quad.spice
.include if_buffer.spice
.include bias_mirror.spice

.subckt viedra_core vcc vss ifp ifn loe lob rfp rfn range
xquad rfp rfn bp bn loe lob vbias vb3 vss mixer_quad
xbuffer vcc vss ifp ifn bp bn vifcm vtail if_buffer
xbias vcc vss range vbias vbias vb3 vifcm vtail bias_mirror
.ends viedra_core
