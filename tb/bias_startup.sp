* bias_startup: bias start-up after a supply ramp and after power-down release
* ----------------------------------------------------------------------------
* bias_startup.sp: bias start-up, ready flag, power-down current
* ----------------------------------------------------------------------------
.param tramp = 1u
.param tpdon = 5u
.param tpdoff = 9u
.param tend = 13u

* ---------------------------------------------------------------- supply and control
VDDA  vdda  0 pwl(0 0 {tramp} {vdd})
VPDS  pdsrc 0 pwl(0 0 {tpdon} 0 {tpdon+1n} {vddd} {tpdoff} {vddd} {tpdoff+1n} 0)
RPD   pdsrc pd 50

XBIAS vdda 0 pd ib1 ib2 ib3 vcmi rdy bias

* ---------------------------------------------------------------- loads
* each current lands on an OTA input diode, VCMI on 3 x 8 top plates
VM1   ib1   d1 0
VM2   ib2   d2 0
VM3   ib3   d3 0
XD1   d1 d1 0 0 sg13_lv_nmos w=2u l=1u
XD2   d2 d2 0 0 sg13_lv_nmos w=2u l=1u
XD3   d3 d3 0 0 sg13_lv_nmos w=2u l=1u
XCW1  d1 0 cparasitic c=50f
XCW2  d2 0 cparasitic c=50f
XCW3  d3 0 cparasitic c=50f
XCV   vcmi 0 cparasitic c=500f
XCR   rdy 0 cparasitic c=20f

.control
save i(vm1) i(vm2) i(vm3) v(rdy) v(vdda) i(vdda)
tran 2n 13u

meas tran vsup find v(vdda) at=4.9u
let vhalf = 0.5*vsup

* settling: last time outside the 1 % band around the final value, each output
let tramp_set = 0
let tpd_set = 0
let inramp = time lt 4.9u
let inpd = (time gt 9u) * (time lt 12.9u)
foreach probe i(vm1) i(vm2) i(vm3)
  meas tran fa find $probe at=4.9u
  meas tran fb find $probe at=12.9u
  let outa = abs($probe - fa) gt 0.01*abs(fa)
  let outb = abs($probe - fb) gt 0.01*abs(fb)
  let tr = vecmax(outa*inramp*time)
  let tramp_set = (tramp_set + tr + abs(tramp_set - tr))/2
  let tp = vecmax(outb*inpd*(time - 9u))
  let tpd_set = (tpd_set + tp + abs(tpd_set - tp))/2
end

* ready flag after each event
meas tran r1 when v(rdy)=$&vhalf rise=1 from=0 to=4.9u
meas tran r2 when v(rdy)=$&vhalf rise=1 from=9u to=12.9u
let rdy_ramp = r1
let rdy_pd = r2 - 9u
let rdy_us = 1e6*(rdy_ramp + rdy_pd + abs(rdy_ramp - rdy_pd))/2
let sa = (tramp_set + rdy_ramp + abs(tramp_set - rdy_ramp))/2
let sb = (tpd_set + rdy_pd + abs(tpd_set - rdy_pd))/2
let start_us = 1e6*(sa + sb + abs(sa - sb))/2
let settle_ramp_us = 1e6*tramp_set
let settle_pd_us = 1e6*tpd_set
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_pd_us = $&settle_pd_us"
echo "rdy_us = $&rdy_us"
echo "start_us = $&start_us"

* outputs and supply current
meas tran ib find i(vm1) at=12.9u
let ib1_ua = 1e6*ib
echo "ib1_ua = $&ib1_ua"
meas tran ion avg i(vdda) from=12u to=12.9u
meas tran ioff avg i(vdda) from=7u to=8.9u
let idd_ua = -1e6*ion
let ipd_ua = -1e6*ioff
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
