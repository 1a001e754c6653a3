Viedra LO-to-RF isolation with the IF off

.include cir/viedra.spice

* SOURCES
* LO only, on from zero time, and RANGE held. The 138 GHz power is read over 9 to 10 ns. Each
* sample's isolation still rises by about 0.1 dB a nanosecond there, which reads low by a few
* tenths of a dB against a spread of about 3.3 dB over the samples.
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
  tran 1p 10n 7.5n 0.3p
  wrdata iso_{$mode}.txt v(rf)
end
.endc

.end
