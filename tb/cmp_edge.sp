cmp_edge: flash decisions 5 mV from a threshold, SUBADC1 beside it

.include top/flash.spice
.include top/subadc.spice

* ---------------------------------------------------------------------------
* Supplies, references and clock
* ---------------------------------------------------------------------------
.param xs = 0.95
VDDD   vddd    0 {vddd}
VBANK  vbank   0 {vddd}
VREFP  vrefp_s 0 {vrefp}
VREFN  vrefn_s 0 {vrefn}
RREFP  vrefp_s vrefp 50
RREFN  vrefn_s vrefn 50
VPD    pd      0 0
VRDY   rdy_s   0 {vddd}
RRDY   rdy_s   rdy 50
VCLK   clk_s   0 pulse(0 {vddd} 9.5n 1n 1n 249n 500n)
RCLK   clk_s   clk 50

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Both inputs change at 635 ns + k * 500 ns, mid-P1, so CMPA (about 510 ns
* + k * 500 ns) sees the flash above, below and above threshold
* j = +2 (taps 18 and 14). The threshold placed here is the ideal one; the
* control section moves it onto the ladder's own taps.
VFP    fp_s 0 pulse({vcm+0.03125} {vcm+0.03125} 635n 1n 1n 499n 1000n)
VFN    fn_s 0 pulse({vcm-0.03125} {vcm-0.03125} 635n 1n 1n 499n 1000n)
RFP    fp_s fp 200
RFN    fn_s fn 200
* SUBADC1 swings between x = +0.95 and -0.95, so all 14 of its comparators flip
VSP    sp_s 0 pulse({vcm+xs/4} {vcm-xs/4} 635n 1n 1n 499n 1000n)
VSN    sn_s 0 pulse({vcm-xs/4} {vcm+xs/4} 635n 1n 1n 499n 1000n)
RSP    sp_s sp 200
RSN    sn_s sn 200

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
XGEN   vddd 0 clk pd rdy p1 p1e p2 p2e cmpa cmpb clockgen
XFLASH vbank 0 fp fn vrefp vrefn cmpa pd
+      ft15 ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 flash
XSUB   vbank 0 sp sn vrefp vrefn cmpa pd
+      st14 st13 st12 st11 st10 st9 st8 st7 st6 st5 st4 st3 st2 st1 subadc

* phase loads; SUBADC2 on CMPB
XLP1   p1   0 cparasitic c=300f
XLP1E  p1e  0 cparasitic c=300f
XLP2   p2   0 cparasitic c=300f
XLP2E  p2e  0 cparasitic c=300f
XLCB   cmpb 0 cparasitic c=200f
* wiring of the strobe and of each T bit to its decode
XLCA   cmpa 0 cparasitic c=90f
XLF1   ft1  0 cparasitic c=10f
XLF2   ft2  0 cparasitic c=10f
XLF3   ft3  0 cparasitic c=10f
XLF4   ft4  0 cparasitic c=10f
XLF5   ft5  0 cparasitic c=10f
XLF6   ft6  0 cparasitic c=10f
XLF7   ft7  0 cparasitic c=10f
XLF8   ft8  0 cparasitic c=10f
XLF9   ft9  0 cparasitic c=10f
XLF10  ft10 0 cparasitic c=10f
XLF11  ft11 0 cparasitic c=10f
XLF12  ft12 0 cparasitic c=10f
XLF13  ft13 0 cparasitic c=10f
XLF14  ft14 0 cparasitic c=10f
XLF15  ft15 0 cparasitic c=10f

.control
save v(vddd) v(fp_s) v(fn_s) v(cmpa) v(xflash.tap18) v(xflash.tap14) i(VBANK)
+    v(ft1) v(ft2) v(ft3) v(ft4) v(ft5) v(ft6) v(ft7) v(ft8)
+    v(ft9) v(ft10) v(ft11) v(ft12) v(ft13) v(ft14) v(ft15)
+    v(st1) v(st2) v(st3) v(st4) v(st5) v(st6) v(st7)
+    v(st8) v(st9) v(st10) v(st11) v(st12) v(st13) v(st14)

* ---------------------------------------------------------------------------
* Threshold from the ladder
* ---------------------------------------------------------------------------
* The flash input steps 5 mV above and below the threshold of T9. Half an
* LSB there is 31 mV, and 5 mV is the residue that a released node misread.
op
let vc = v(fp_s)/2 + v(fn_s)/2
let thr = v(xflash.tap18) - v(xflash.tap14)
let ph = vc + (thr + 5m)/2
let pl = vc + (thr - 5m)/2
let nh = vc - (thr + 5m)/2
let nl = vc - (thr - 5m)/2
alter @VFP[pulse] = [ $&ph $&pl 635n 1n 1n 499n 1000n ]
alter @VFN[pulse] = [ $&nh $&nl 635n 1n 1n 499n 1000n ]
* Keep the 0.5 ns step limit: with 1 or 2 ns the run stopped on 'timestep too
* small' at the reference nodes at one corner or another.
tran 0.1n 1560n 0 0.5n

* ---------------------------------------------------------------------------
* Decisions
* ---------------------------------------------------------------------------
* T bits are read 40 ns after each strobe. Flash T1-T8 must be set and
* T10-T15 clear; T9 alternates. SUBADC1 is all set, then all clear.
let h = v(vddd)[0]/2
let above = vector(3)
let above[0] = 1
let above[1] = 0
let above[2] = 1
let errors = 0
let k = 0
foreach ts 550e-9 1050e-9 1550e-9
  let n = mean(time le $ts)*length(time) - 1
  let a = above[k]
  foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = v(ft$i)[$&n] gt h
    let want = ($i lt 9) + ($i eq 9)*a
    let errors = errors + (q ne want)
  end
  foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let q = v(st$i)[$&n] gt h
    let errors = errors + (q ne a)
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Decision time and tap settling
* ---------------------------------------------------------------------------
* Strobes 2 and 3 toggle T9, timed from CMPA at mid-rail to T9 at mid-rail.
* A missing edge leaves about 1 s here, so it can't pass unseen. T9 must also
* sit on its old side just before the strobe, or a wrong earlier decision
* reads as an edge at the strobe itself.
meas tran cmp2 when v(cmpa)=$&h rise=1 td=1000n
meas tran cmp3 when v(cmpa)=$&h rise=1 td=1500n
let before2 = (time gt cmp2 - 5n)*(time lt cmp2)
let before3 = (time gt cmp3 - 5n)*(time lt cmp3)
let high2 = vecmin(1 - before2 + before2*(v(ft9) gt h))
let low3 = vecmin(1 - before3 + before3*(v(ft9) lt h))
let fell2 = vecmin(time + 1 - (time gt cmp2)*(v(ft9) lt h))
let rose3 = vecmin(time + 1 - (time gt cmp3)*(v(ft9) gt h))
let decide = vector(2)
let decide[0] = 1e9*(fell2 - cmp2 + 1 - high2)
let decide[1] = 1e9*(rose3 - cmp3 + 1 - low3)
let decide_ns = vecmax(decide)

* threshold taps of T9: largest kick after the strobe, and what is left 10 ns on
let tapdiff = v(xflash.tap18) - v(xflash.tap14)
meas tran base find tapdiff at=1505n
let t10 = cmp3 + 10n
meas tran late find tapdiff at=$&t10
meas tran kmax max tapdiff from=$&cmp3 to=$&t10
meas tran kmin min tapdiff from=$&cmp3 to=$&t10
let kick = vector(2)
let kick[0] = abs(kmax - base)
let kick[1] = abs(kmin - base)
let kick_mv = 1e3*vecmax(kick)
let tap_settle_mv = 1e3*abs(late - base)

* 29 comparators and two ladder drivers, one clock period
meas tran ibank avg i(VBANK) from=1000n to=1500n
let ibank_ua = -1e6*ibank

echo "errors = $&errors"
echo "decide_ns = $&decide_ns"
echo "kick_mv = $&kick_mv"
echo "tap_settle_mv = $&tap_settle_mv"
echo "ibank_ua = $&ibank_ua"
.endc
.end
