Viedra common-mode impedance at the CB collectors, 138 GHz, LO and IF off

.include cir/viedra.spice

* SOURCES
* Runs through benches/wired.py with its collector probe, which drives probe_p_a and probe_n_a
* into the CB collectors of the wired core: 1/8 A a unit, so 1 A into each half, as into each
* balun port.
.param range_on=1 probe_p_a=0.125 probe_n_a=0.125
.param lo_open=0 if_open=0
.include benches/ports.inc
vrange range_open 0 {range_on*vlogic}

.control
option numdgt=9
foreach on 1 0
  alterparam range_on=$on
  reset
  ac lin 1 138e9 138e9
  let zcm_ohm = max(mag(v(xdut.xcore.cm_collectors_p)), mag(v(xdut.xcore.cm_collectors_n)))
  let zcm_re_ohm = real(v(xdut.xcore.cm_collectors_p))
  let zcm_im_ohm = imag(v(xdut.xcore.cm_collectors_p))
  if zcm_ohm > 0
    echo "zcm_ohm = $&zcm_ohm"
    echo "zcm_re_ohm = $&zcm_re_ohm"
    echo "zcm_im_ohm = $&zcm_im_ohm"
  else
    echo "zcm: no common-mode voltage at the collectors"
    quit 1
  end
  destroy all
end
quit
.endc

.end
