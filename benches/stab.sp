Viedra ring-down after kicks at the ports and inside the quad, LO and IF off

.include cir/viedra.spice

* SOURCES
* A 10 mA, 2 ps current kick at 1 ns, into the LO port and the middle node midp in one run, and into
* the RF port and the core's RFP pin in the other. A kick at one side excites the differential
* and the common mode together.
.param kick_lo=1 range_on=1
.param lo_open=0 if_open=0
.include benches/ports.inc
ikicklo 0 lo pulse(0 {kick_lo*10m} 1n 1p 1p 2p 1)
ikickmid 0 xdut.xcore.xquad_midp pulse(0 {kick_lo*10m} 1n 1p 1p 2p 1)
vrange range_open 0 {range_on*vlogic}
ikickrf 0 rf pulse(0 {(1-kick_lo)*10m} 1n 1p 1p 2p 1)
ikickrfp 0 xdut.rfp pulse(0 {(1-kick_lo)*10m} 1n 1p 1p 2p 1)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Each range and each kick from its own operating point. The mean of RFP and RFN shows a
* common-mode ring that the balanced output would hide.
foreach on 1 0
  foreach kick 1 0
    alterparam range_on=$on
    alterparam kick_lo=$kick
    reset
    if $kick = 1
      set port = lo
    else
      set port = rf
    end
    if $on = 1
      set mode = high
    else
      set mode = low
    end
    save v(rf) v(xdut.loe) v(xdut.lob) v(xdut.rfp) v(xdut.rfn) v(xdut.xcore.xquad_midp) v(xdut.xcore.xquad_midn)
    op
    let op_rfp = v(xdut.rfp)
    tran 1p 5n 0 0.3p
    let cm = (v(xdut.rfp) + v(xdut.rfn)) / 2
    let loe = v(xdut.loe)
    let lob = v(xdut.lob)
    let rf = v(rf)
    let mid = v(xdut.xcore.xquad_midp) - v(xdut.xcore.xquad_midn)
    wrdata stab_{$mode}_{$port}.txt rf loe lob cm mid
  end
end
.endc

.end
