Viedra range-switch settling of the core bias current, LO and IF off

.include cir/viedra.spice

* SOURCES
* RANGE starts high, falls at 100 ns and rises at 1.2 us, with 100 ps edges through 1 kohm.
vcc vcc 0 {vdd}
vlo lo_open 0 0
rlo lo_open lo 50
vifp ifp_open 0 0
vifn ifn_open 0 0
rifp ifp_open ifp_ac 50
rifn ifn_open ifn_ac 50
cifp ifp_ac ifp 20p
cifn ifn_ac ifn 20p
vrange range_open 0 pwl(0 {vlogic} 100n {vlogic} 100.1n 0 1200n 0 1200.1n {vlogic})
rrange range_open range 1k
rload rf 0 50

xdut vcc 0 lo ifp ifn rf range viedra

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vcc) v(xdut.rfp)
op
let op_rfp = v(xdut.rfp)
tran 0.1n 2.2u 0 1n
wrdata settle.txt i(vcc)
.endc

.end
