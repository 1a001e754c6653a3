Viedra conversion gain, supply power, quad current and peak collector-emitter voltage

.include cir/viedra.spice

* SOURCES
* LO and IF on from zero time. RANGE toggles at 38.5 ns, after the measurement, so the peak V_CE
* also covers the first 3.5 ns of a range switch with the LO on.
.param range_start=1
.param lo_open=1.002 if_open=28.284m
.include benches/ports.inc
vrange range_open 0 pulse({range_start*vlogic} {(1-range_start)*vlogic} 38.5n 100p 100p 1u 2u)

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
  * Inner nets carry the extracted core's flat names (xquad_midp for xquad.midp). The quad
  * current is read in the balun's VCC feed, which carries every T3/T4 collector current.
  save v(rf) v(vcc) i(vcc) v(xdut.rfp) v(xdut.rfn) v(xdut.xcore.vce_t1) v(xdut.xcore.vce_t2)
  + v(xdut.xcore.vce_t3) v(xdut.xcore.vce_t4)
  + v(xdut.xcore.xbias_col) v(xdut.xcore.xbias_ncm) v(xdut.xcore.xbuffer_emitp) v(xdut.xcore.xbuffer_emitn)
  + v(xdut.xcore.vb3) v(xdut.xcore.xbias_emitter)
  + l.xdut.xbalun.xfeed.lcore#branch

  * A failed operating point leaves no vector, and the error voids the run.
  op
  let op_rfp = v(xdut.rfp)
  tran 1p 42n 0 0.3p

  * POWER AND QUAD CURRENT
  meas tran supply_v avg v(vcc) from=36n to=38n
  meas tran supply_a avg i(vcc) from=36n to=38n
  let power = -1000 * supply_v * supply_a
  echo "power_{$mode}_mw = $&power"
  let quad = l.xdut.xbalun.xfeed.lcore#branch
  meas tran quad_a avg quad from=36n to=38n
  let quad_ma = 1000 * quad_a
  echo "quad_{$mode}_ma = $&quad_ma"

  * PEAK V_CE OVER THE WHOLE RUN
  * vce_ names an npn13G2 and vcev_ an npn13G2v. The post step takes the worst of each group.
  * The quad's are read at the units' own terminals, which benches/wired.py gathers into the
  * nodes vce_t1 to vce_t4, the largest of each stage and half at every instant.
  let vce_t1 = vecmax(v(xdut.xcore.vce_t1))
  let vce_t2 = vecmax(v(xdut.xcore.vce_t2))
  let vce_t3 = vecmax(v(xdut.xcore.vce_t3))
  let vce_t4 = vecmax(v(xdut.xcore.vce_t4))
  let vce_replica = vecmax(v(xdut.xcore.xbias_col))
  let vce_cm_diode = vecmax(v(xdut.xcore.xbias_ncm))
  let vcev_follower_p = vecmax(v(vcc) - v(xdut.xcore.xbuffer_emitp))
  let vcev_follower_n = vecmax(v(vcc) - v(xdut.xcore.xbuffer_emitn))
  let vcev_cb_drop = vecmax(v(xdut.xcore.vb3) - v(xdut.xcore.xbias_emitter))
  print vce_t1 vce_t2 vce_t3 vce_t4 vce_replica vce_cm_diode vcev_follower_p vcev_follower_n vcev_cb_drop > peaks_{$mode}.txt

  let cm = (v(xdut.rfp) + v(xdut.rfn)) / 2
  wrdata conv_{$mode}.txt v(rf) cm
end
.endc

.end
