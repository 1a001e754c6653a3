Viedra LO-to-RF isolation with the IF off

.include cir/viedra.spice

* SOURCES
* LO 4 dBm available from 50 ohm. The IF sources stay in place, switched off, so the IF ports see
* their 50 ohm terminations. RANGE is held for the whole run.
.param range_start=1
vcc vcc 0 {vdd}
vlo lo_open 0 sin(0 1.002 138e9)
rlo lo_open lo 50
vifp ifp_open 0 0
vifn ifn_open 0 0
rifp ifp_open ifp_ac 50
rifn ifn_open ifn_ac 50
cifp ifp_ac ifp 20p
cifn ifn_ac ifn 20p
vrange range_open 0 {range_start*vlogic}
rrange range_open range 1k
rload rf 0 50

xdut vcc 0 lo ifp ifn rf range viedra

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

foreach start 1 0
  alterparam range_start=$start
  reset
  if $start = 1
    set mode = high
  else
    set mode = low
  end
  save v(rf) v(xdut.rfp)
  op
  let op_rfp = v(xdut.rfp)
  tran 1p 36n 24n 0.3p
  wrdata iso_{$mode}.txt v(rf)
end
.endc

.end
