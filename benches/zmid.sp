Viedra middle node impedance, differential and common mode, 1 to 300 GHz, LO and IF off

.include cir/viedra.spice

* SOURCES
* The differential run drives +0.5 A into midp and -0.5 A into midn, the common-mode run +0.5 A
* into each. Z_dm = (v(midp) - v(midn)) / 0.5 A and Z_cm = (v(midp) + v(midn)) / 2 / 1 A.
.param range_on=1 sign_n=-1
.param lo_open=0 if_open=0
.include benches/ports.inc
vrange range_open 0 {range_on*vlogic}
imid_p 0 xdut.xcore.xquad_midp dc 0 ac 0.5
imid_n 0 xdut.xcore.xquad_midn dc 0 ac {0.5*sign_n}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

foreach on 1 0
  alterparam range_on=$on
  if $on = 1
    set mode = high
  else
    set mode = low
  end
  foreach sign -1 1
    alterparam sign_n=$sign
    reset
    ac lin 1197 1e9 300e9
    if $sign = -1
      let z = 2 * (v(xdut.xcore.xquad_midp) - v(xdut.xcore.xquad_midn))
      set kind = dm
    else
      let z = (v(xdut.xcore.xquad_midp) + v(xdut.xcore.xquad_midn)) / 2
      set kind = cm
    end
    let z_re = real(z)
    let z_im = imag(z)
    wrdata zmid_{$kind}_{$mode}.txt z_re z_im
    let points = length(frequency)
    echo "zmid_points = $&points"
    destroy all
  end
end
quit
.endc

.end
