Viedra LO-to-RF isolation with the IF off

.include cir/viedra.spice

* SOURCES
* LO 4 dBm available from 50 ohm. The IF sources stay in place, switched off, so the IF ports see
* their 50 ohm terminations. RANGE is held for the whole run.
.param range_start=1
.param lo_open=1.002 if_open=0
.include benches/ports.inc
vrange range_open 0 {range_start*vlogic}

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
  tran 1p 12n 9n 0.3p
  wrdata iso_{$mode}.txt v(rf)
end
.endc

.end
