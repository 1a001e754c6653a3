Viedra RF balun, 140 GHz gain and 138 GHz common-mode trap

.option num_threads=1
.include cir/inductor.spice
.include cir/rf_balun.spice

* CB STAGE SIDE
* T3 or T4 as eight Nx=1 units with the base held, fed by the 7 mA high-range current
.subckt cb_side c b vss
xq0 c b e vss npn13G2 Nx=1
xq1 c b e vss npn13G2 Nx=1
xq2 c b e vss npn13G2 Nx=1
xq3 c b e vss npn13G2 Nx=1
xq4 c b e vss npn13G2 Nx=1
xq5 c b e vss npn13G2 Nx=1
xq6 c b e vss npn13G2 Nx=1
xq7 c b e vss npn13G2 Nx=1
isink e vss dc 7m
.ends cb_side

* SUPPLIES
vcc vcc 0 {vdd}
vcb vb 0 {vdd-0.15}

* DIFFERENTIAL DRIVE
xdp dcp vb 0 cb_side
xdn dcn vb 0 cb_side
idp 0 dcp dc 0 ac 1
idn 0 dcn dc 0 ac 1 180
vmdp dcp dbp 0
vmdn dcn dbn 0
xbd dbp dbn drf vcc 0 rf_balun
rld drf 0 50

* COMMON-MODE DRIVE
xcp ccp vb 0 cb_side
xcn ccn vb 0 cb_side
icp 0 ccp dc 0 ac 1
icn 0 ccn dc 0 ac 1
xbc ccp ccn crf vcc 0 rf_balun
rlc crf 0 50

.control
op
set dcplot = $curplot
let vdrop_mv = 1000*(v(vcc) - min(v(dcp), v(dcn)))

ac lin 3 138e9 140e9

* 140 GHz
* The drive is 1 A differential, so the RF power in watts is half the gain in ohms.
let vd = v(dcp)[2] - v(dcn)[2]
let ib = (i(vmdp)[2] - i(vmdn)[2])/2
let prf = 0.5*mag(v(drf)[2])^2/50
let pin = 0.5*real(vd*conj(ib))
let rf_gain_ohm = 2*prf
let balun_loss_db = 10*log10(pin/prf)
let zload_re_ohm = real(vd)
let zload_im_ohm = imag(vd)
let zbalun_re_ohm = real(vd/ib)
let zbalun_im_ohm = imag(vd/ib)

* 138 GHz
let zcm_ohm = max(mag(v(ccp)[0]), mag(v(ccn)[0]))
let pdiff = mag(v(drf)[0])^2
let pcm = mag(v(crf)[0])^2
let cm_rejection_db = 10*log10(pcm/pdiff)
let plo_dbm = 10*log10(0.5*(0.012*mag(v(crf)[0]))^2/50/1e-3)
let cm_leak_iso_db = 4 - plo_dbm
let vcm_swing_mv = 1000*0.012*zcm_ohm

* REPORT
* A missing vector makes the condition fail, so a broken run prints no figure and exits non-zero.
if (prf > 0) & (pin > 0) & (pdiff > 0) & (pcm > 0) & (zcm_ohm > 0)
  echo "rf_gain_ohm = $&rf_gain_ohm"
  echo "balun_loss_db = $&balun_loss_db"
  echo "zload_re_ohm = $&zload_re_ohm"
  echo "zload_im_ohm = $&zload_im_ohm"
  echo "zbalun_re_ohm = $&zbalun_re_ohm"
  echo "zbalun_im_ohm = $&zbalun_im_ohm"
  echo "zcm_ohm = $&zcm_ohm"
  echo "vcm_swing_mv = $&vcm_swing_mv"
  echo "cm_rejection_db = $&cm_rejection_db"
  echo "cm_leak_iso_db = $&cm_leak_iso_db"
else
  echo "balun: AC figures missing"
  quit 1
end
setplot $dcplot
if vdrop_mv > -1e6
  echo "vdrop_mv = $&vdrop_mv"
else
  echo "balun: operating point missing"
  quit 1
end
.endc

.end
