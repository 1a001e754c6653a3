Viedra step cost probe, LO and IF on, 1.5 ns of the whole IP

.include cir/viedra.spice

* SOURCES
.param range_start=1
.param lo_open=1.002 if_open=28.284m
.include benches/ports.inc
vrange range_open 0 {range_start*vlogic}

.control
option numdgt=9
save v(rf)
op
tran 1p 1.5n 0 0.3p
let points = length(time)
echo "timepoints = $&points"
rusage trantime tranpoints traniter
.endc

.end
