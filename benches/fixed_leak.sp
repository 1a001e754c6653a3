Viedra fixed LO leak of the core, 138 GHz AC with the balun ports swapped

.include cir/inductor.spice
.include cir/lo_match.spice
.include cir/rf_balun.spice
.include cir/feeds.spice
.include cir/viedra_core.spice

* SOURCES
* 1 V AC behind 50 ohm at the LO port is 2.5 mW available. The IF ports sit on their 50 ohm
* sources and RANGE is held through 1 kohm.
.param range_on=1
vcc vcc 0 {vdd}
vlo lo_open 0 dc 0 ac 1
rlo lo_open lo 50
rifp ifp ifp_ac 50
rifn ifn ifn_ac 50
cifp ifp_ac 0 20p
cifn ifn_ac 0 20p
vrange range_open 0 {range_on*vlogic}
rrange range_open range 1k

* IP WITH THE BALUN AS DRAWN
xlo lo loe_match lob_match 0 lo_match
xfeeds loe_match lob_match loe lob rfp rfn rfp_balun rfn_balun viedra_feeds
xcore vcc 0 ifp ifn loe lob rfp rfn range viedra_core
xbalun rfp_balun rfn_balun rf vcc 0 rf_balun
rload rf 0 50

* SAME IP WITH RFP AND RFN SWAPPED AT THE BALUN
xlos lo los_ematch los_bmatch 0 lo_match
xfeedss los_ematch los_bmatch los_e los_b rfps rfns rfps_balun rfns_balun viedra_feeds
xcores vcc 0 ifps ifns los_e los_b rfps rfns range viedra_core
xbaluns rfns_balun rfps_balun rfs vcc 0 rf_balun
rloads rfs 0 50
rifps ifps ifps_ac 50
rifns ifns ifns_ac 50
cifps ifps_ac 0 20p
cifns ifns_ac 0 20p

.control
set noaskquit
option numdgt=9

* The balun's own common-mode leak is the same in both copies and the core's differential leak
* changes sign, so half the difference is the core's leak alone.
foreach on 1 0
  alterparam range_on=$on
  reset
  ac lin 1 138e9 138e9
  let core = (v(rf) - v(rfs))/2
  let total = v(rf)
  let p_core = 0.5*mag(core)^2/50
  let p_total = 0.5*mag(total)^2/50
  if (p_total > 0)
    let core_iso_db = 10*log10(2.5e-3/max(p_core, 1e-33))
    let total_iso_db = 10*log10(2.5e-3/p_total)
    echo "fixed_leak_iso_db = $&core_iso_db"
    echo "total_leak_iso_db = $&total_iso_db"
  else
    echo "fixed_leak: no 138 GHz output"
    quit 1
  end
  destroy all
end
quit
.endc

.end
