Viedra range-switch settling of the core bias current, LO and IF off

.include cir/viedra.spice

* SOURCES
* RANGE starts high, falls at 100 ns and rises at 1.2 us, with 100 ps edges through 1 kohm.
.param lo_open=0 if_open=0
.include benches/ports.inc
vrange range_open 0 pwl(0 {vlogic} 100n {vlogic} 100.1n 0 1200n 0 1200.1n {vlogic})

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
