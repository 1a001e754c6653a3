Viedra core quad current at its operating point, LO and IF ports terminated

* SUPPLY AND RANGE
vcc vcc 0 {vdd}
vrange rangesrc 0 {vlogic}
rrange rangesrc range 1k

* COLLECTORS
* The balun's centre tap holds both collectors at VCC.
vrfp vcc rfp dc 0
vrfn vcc rfn dc 0

* IF AND LO PORTS, TERMINATED
rifp ifp ifpsrc 50
rifn ifn ifnsrc 50
cifp ifpsrc 0 10n
cifn ifnsrc 0 10n
rloe loe 0 50
rlob lob 0 50

xdut vcc 0 ifp ifn loe lob rfp rfn range viedra_core

.control
set noaskquit
let range_high = @vrange[dc]

* HIGH RANGE, THEN LOW
foreach level 1 0
  let range_dc = range_high*$level
  alter vrange dc = range_dc
  op
  let quad_ma = (i(vrfp) + i(vrfn))*1000
  print quad_ma
end
.endc

.end
