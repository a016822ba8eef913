cmp_edge: flash decisions 5 mV from the middle and outer thresholds, SUBADC1 beside it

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
* reference nets across the macro
XWRP   vrefp   0 cparasitic c=300f
XWRN   vrefn   0 cparasitic c=300f
VPD    pd      0 0
VRDY   rdy_s   0 {vddd}
RRDY   rdy_s   rdy 50
VCLK   clk_s   0 pulse(0 {vddd} 9.5n 1n 1n 49n 100n)
RCLK   clk_s   clk 50

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* The clock runs at 10 MHz here, five times the converter's rate, so that
* fifteen strobes fit a short run; each decision still has 40 ns to settle.
* Both inputs change at 135 ns + k * 100 ns, between strobes of CMPA (about
* 111 ns + k * 100 ns). The levels written here are placeholders at the
* ideal threshold of T9; the control section sets each case on the ladder's
* own taps.
VFP    fp_s 0 pwl(0 {vcm+0.03125} 135n {vcm+0.03125} 136n {vcm+0.03125} 235n {vcm+0.03125}
+ 236n {vcm+0.03125} 335n {vcm+0.03125} 336n {vcm+0.03125} 435n {vcm+0.03125}
+ 436n {vcm+0.03125} 535n {vcm+0.03125} 536n {vcm+0.03125} 635n {vcm+0.03125}
+ 636n {vcm+0.03125} 735n {vcm+0.03125} 736n {vcm+0.03125} 835n {vcm+0.03125}
+ 836n {vcm+0.03125} 935n {vcm+0.03125} 936n {vcm+0.03125} 1035n {vcm+0.03125}
+ 1036n {vcm+0.03125} 1135n {vcm+0.03125} 1136n {vcm+0.03125} 1235n {vcm+0.03125}
+ 1236n {vcm+0.03125} 1335n {vcm+0.03125} 1336n {vcm+0.03125} 1435n {vcm+0.03125}
+ 1436n {vcm+0.03125})
VFN    fn_s 0 pwl(0 {vcm-0.03125} 135n {vcm-0.03125} 136n {vcm-0.03125} 235n {vcm-0.03125}
+ 236n {vcm-0.03125} 335n {vcm-0.03125} 336n {vcm-0.03125} 435n {vcm-0.03125}
+ 436n {vcm-0.03125} 535n {vcm-0.03125} 536n {vcm-0.03125} 635n {vcm-0.03125}
+ 636n {vcm-0.03125} 735n {vcm-0.03125} 736n {vcm-0.03125} 835n {vcm-0.03125}
+ 836n {vcm-0.03125} 935n {vcm-0.03125} 936n {vcm-0.03125} 1035n {vcm-0.03125}
+ 1036n {vcm-0.03125} 1135n {vcm-0.03125} 1136n {vcm-0.03125} 1235n {vcm-0.03125}
+ 1236n {vcm-0.03125} 1335n {vcm-0.03125} 1336n {vcm-0.03125} 1435n {vcm-0.03125}
+ 1436n {vcm-0.03125})
RFP    fp_s fp 200
RFN    fn_s fn 200
* SUBADC1 swings between x = +0.95 and -0.95, so all 14 of its comparators flip
VSP    sp_s 0 pulse({vcm+xs/4} {vcm-xs/4} 135n 1n 1n 99n 200n)
VSN    sn_s 0 pulse({vcm-xs/4} {vcm+xs/4} 135n 1n 1n 99n 200n)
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
+    v(xflash.tap2) v(xflash.tap30)
+    v(ft1) v(ft2) v(ft3) v(ft4) v(ft5) v(ft6) v(ft7) v(ft8)
+    v(ft9) v(ft10) v(ft11) v(ft12) v(ft13) v(ft14) v(ft15)
+    v(st1) v(st2) v(st3) v(st4) v(st5) v(st6) v(st7)
+    v(st8) v(st9) v(st10) v(st11) v(st12) v(st13) v(st14)

* ---------------------------------------------------------------------------
* Thresholds from the ladder
* ---------------------------------------------------------------------------
* The flash input steps 5 mV above and below a threshold, where half an LSB
* is 31 mV and 5 mV is the residue that a released node misread. T9, in the
* middle of the ladder, runs at VCM. T1 and T15, at its ends, run with the
* input common mode at each edge of the band that the OTA delivers
* (VCM +/- 10 mV, the ota_cm_error row). Each case takes three strobes:
* above, below, above.
op
let vc = v(fp_s)/2 + v(fn_s)/2
let thr9 = v(xflash.tap18) - v(xflash.tap14)
let thr1 = v(xflash.tap2) - v(xflash.tap30)
let thr15 = v(xflash.tap30) - v(xflash.tap2)
* case 1: T9, common mode VCM
let p0a = vc + (thr9 + 5m)/2
let n0a = vc - (thr9 + 5m)/2
let p0b = vc + (thr9 - 5m)/2
let n0b = vc - (thr9 - 5m)/2
* case 2: T1, common mode VCM + 10m
let p1a = vc + 10m + (thr1 + 5m)/2
let n1a = vc + 10m - (thr1 + 5m)/2
let p1b = vc + 10m + (thr1 - 5m)/2
let n1b = vc + 10m - (thr1 - 5m)/2
* case 3: T15, common mode VCM + 10m
let p2a = vc + 10m + (thr15 + 5m)/2
let n2a = vc + 10m - (thr15 + 5m)/2
let p2b = vc + 10m + (thr15 - 5m)/2
let n2b = vc + 10m - (thr15 - 5m)/2
* case 4: T1, common mode VCM - 10m
let p3a = vc - 10m + (thr1 + 5m)/2
let n3a = vc - 10m - (thr1 + 5m)/2
let p3b = vc - 10m + (thr1 - 5m)/2
let n3b = vc - 10m - (thr1 - 5m)/2
* case 5: T15, common mode VCM - 10m
let p4a = vc - 10m + (thr15 + 5m)/2
let n4a = vc - 10m - (thr15 + 5m)/2
let p4b = vc - 10m + (thr15 - 5m)/2
let n4b = vc - 10m - (thr15 - 5m)/2
alter @VFP[pwl] = [ 0 $&p0a 135n $&p0a 136n $&p0b 235n $&p0b
+ 236n $&p0a 335n $&p0a 336n $&p1a 435n $&p1a
+ 436n $&p1b 535n $&p1b 536n $&p1a 635n $&p1a
+ 636n $&p2a 735n $&p2a 736n $&p2b 835n $&p2b
+ 836n $&p2a 935n $&p2a 936n $&p3a 1035n $&p3a
+ 1036n $&p3b 1135n $&p3b 1136n $&p3a 1235n $&p3a
+ 1236n $&p4a 1335n $&p4a 1336n $&p4b 1435n $&p4b
+ 1436n $&p4a ]
alter @VFN[pwl] = [ 0 $&n0a 135n $&n0a 136n $&n0b 235n $&n0b
+ 236n $&n0a 335n $&n0a 336n $&n1a 435n $&n1a
+ 436n $&n1b 535n $&n1b 536n $&n1a 635n $&n1a
+ 636n $&n2a 735n $&n2a 736n $&n2b 835n $&n2b
+ 836n $&n2a 935n $&n2a 936n $&n3a 1035n $&n3a
+ 1036n $&n3b 1135n $&n3b 1136n $&n3a 1235n $&n3a
+ 1236n $&n4a 1335n $&n4a 1336n $&n4b 1435n $&n4b
+ 1436n $&n4a ]
* Keep the 0.5 ns step limit: with 1 or 2 ns the run stopped on 'timestep too
* small' at the reference nodes at one corner or another.
tran 0.1n 1560n 0 0.5n

* ---------------------------------------------------------------------------
* Decisions
* ---------------------------------------------------------------------------
* T bits are read 40 ns after each strobe. Flash bits below the threshold
* under test must be set and those above it clear, and that one follows the
* input. SUBADC1 is all set, then all clear.
let h = v(vddd)[0]/2
let under_test = vector(15)
let above = vector(15)
let k = 0
foreach i0 9 1 15 1 15
  foreach a 1 0 1
    let under_test[k] = $i0
    let above[k] = $a
    let k = k + 1
  end
end
let sub_above = vector(15)
let k = 0
foreach a 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
  let sub_above[k] = $a
  let k = k + 1
end
let errors = 0
let errors_outer = 0
let k = 0
while k lt 15
  let ts = 150e-9 + k*100e-9
  let n = mean(time le ts)*length(time) - 1
  let a = above[k]
  let i0 = under_test[k]
  let missed = 0
  foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = v(ft$i)[$&n] gt h
    let want = ($i lt i0) + ($i eq i0)*a
    let missed = missed + (q ne want)
  end
  foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let q = v(st$i)[$&n] gt h
    let missed = missed + (q ne sub_above[k])
  end
  let errors = errors + missed*(i0 eq 9)
  let errors_outer = errors_outer + missed*(i0 ne 9)
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Decision time and tap settling
* ---------------------------------------------------------------------------
* Strobes 2 and 3 toggle T9, timed from CMPA at mid-rail to T9 at mid-rail.
* A missing edge leaves about 1 s here, so it can't pass unseen. T9 must also
* sit on its old side just before the strobe, or a wrong earlier decision
* reads as an edge at the strobe itself.
meas tran cmp2 when v(cmpa)=$&h rise=1 td=200n
meas tran cmp3 when v(cmpa)=$&h rise=1 td=300n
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
meas tran base find tapdiff at=305n
let t10 = cmp3 + 10n
meas tran late find tapdiff at=$&t10
meas tran kmax max tapdiff from=$&cmp3 to=$&t10
meas tran kmin min tapdiff from=$&cmp3 to=$&t10
let kick = vector(2)
let kick[0] = abs(kmax - base)
let kick[1] = abs(kmin - base)
let kick_mv = 1e3*vecmax(kick)
let tap_settle_mv = 1e3*abs(late - base)

* 29 comparators and two ladder drivers, one 100 ns clock period
meas tran ibank avg i(VBANK) from=200n to=300n
let ibank_ua = -1e6*ibank

echo "errors = $&errors"
echo "errors_outer = $&errors_outer"
echo "decide_ns = $&decide_ns"
echo "kick_mv = $&kick_mv"
echo "tap_settle_mv = $&tap_settle_mv"
echo "ibank_ua = $&ibank_ua"
.endc
.end
