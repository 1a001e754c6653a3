Viedra bias replica loop gain and phase margin

.include cir/bias_mirror.spice
.include cir/if_buffer.spice
.include cir/mixer_quad.spice

* SUPPLY AND RANGE
vcc vcc 0 {vdd}
vrange rangesrc 0 {vlogic}
rrange rangesrc range 1k

* LOOP BREAK
* Double injection at vsense keeps the replica line and the driver loaded as in the core.
vbreak vbias vsense dc 0 ac 0
ibreak 0 vsense dc 0 ac 0

* CORE BIAS AND ITS LOAD
xbias vcc 0 range vbias vsense vb3 vifcm vtail bias_mirror
xbuffer vcc 0 ifp ifn bp bn vifcm vtail if_buffer
xquad vcc vcc bp bn loe lob vbias vb3 0 mixer_quad

* IF AND LO SOURCES, OFF
rifp ifp ifpsrc 50
rifn ifn ifnsrc 50
cifp ifpsrc 0 10n
cifn ifnsrc 0 10n
rloe loe 0 50
rlob lob 0 50

.control
set noaskquit
let range_high = @vrange[dc]

foreach level 1 0
  let range_dc = range_high*$level
  alter vrange dc = range_dc

  op
  let iref_ua = @n.xbias.xnref.nsg13_hv_nmos[ids]*1e6
  print iref_ua

  * voltage injection
  alter vbreak acmag = 1
  alter ibreak acmag = 0
  ac dec 40 1k 10g
  let voltage_ratio = -v(vbias)/v(vsense)
  set voltage_plot = $curplot

  * current injection
  alter vbreak acmag = 0
  alter ibreak acmag = 1
  ac dec 40 1k 10g
  let current_ratio = -i(vbreak)/(i(vbreak)+1)
  let tv = {$voltage_plot}.voltage_ratio
  let loop_gain = (tv*current_ratio-1)/(tv+current_ratio+2)
  let gain = mag(loop_gain)
  let phase = cph(loop_gain)*180/pi

  * PHASE MARGIN
  * The worst margin over every unity crossing is kept. A loop that is not negative feedback
  * at the lowest frequency, or that never crosses unity, prints -999 so the row fails.
  let pm_deg = 1e9
  let crossings = 0
  if (abs(phase[0]) > 45) | (gain[0] < 1)
    echo loop: range level $level is not a negative feedback loop above unity gain at the lowest frequency
  else
    let points = length(gain)
    let k = 0
    while k < points-1
      if ((gain[k] >= 1) & (gain[k+1] < 1)) | ((gain[k] < 1) & (gain[k+1] >= 1))
        let step = log10(gain[k])/(log10(gain[k])-log10(gain[k+1]))
        let margin = 180+phase[k]+step*(phase[k+1]-phase[k])
        if margin < pm_deg
          let pm_deg = margin
        end
        let crossings = crossings+1
      end
      let k = k+1
    end
  end
  if crossings < 1
    echo loop: no unity-gain crossing at range level $level
    let pm_deg = -999
  end
  print pm_deg
  destroy all
end
quit
.endc

.end
