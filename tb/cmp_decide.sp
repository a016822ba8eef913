cmp_decide: comparator decision time at 0.5 mV from its threshold

* ---------------------------------------------------------------------------
* cmp_decide.sp: strobe to Q at the smallest overdrive
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and strobe
* ---------------------------------------------------------------------------
VDDD   vddd   0 {vddd}
VPD    pd     0 0

* 1 ns edges through 50 ohm like CMPA, strobes at 100 ns + k * 100 ns
VSTB   stb_s  0 pulse(0 {vddd} 100n 1n 1n 3n 100n)
RSTB   stb_s  stb 50
XWSTB  stb    0 cparasitic c=100f

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------
* The input steps 50 ns before each strobe between 0.5 mV above and 0.5 mV
* below the threshold, so every strobe moves Q. One comparator holds the
* middle threshold and the other the flash's top threshold (+14/16), both
* with the input common mode at VCM.
.param thr_outer = 0.4375
VOD    od     0 pulse(0.5m -0.5m 50n 0.1n 0.1n 99.9n 200n)

BPM    pm_s   0 V = {vcm} + v(od)/2
BNM    nm_s   0 V = {vcm} - v(od)/2
RPM    pm_s   pm 200
RNM    nm_s   nm 200
VRPM   rpm    0 {vcm}
VRNM   rnm    0 {vcm}
XMID   vddd 0 pm nm rpm rnm stb qmid qbmid pd comparator

BPU    pu_s   0 V = {vcm} + (thr_outer + v(od))/2
BNU    nu_s   0 V = {vcm} - (thr_outer + v(od))/2
RPU    pu_s   pu 200
RNU    nu_s   nu 200
VRPU   rpu_s  0 {vcm + thr_outer/2}
VRNU   rnu_s  0 {vcm - thr_outer/2}
RRPU   rpu_s  rpu 500
RRNU   rnu_s  rnu 500
XUP    vddd 0 pu nu rpu rnu stb qup qbup pd comparator

* T lines to the decode
XWQM   qmid   0 cparasitic c=10f
XWQU   qup    0 cparasitic c=10f

.control
save v(vddd) v(stb) v(qmid) v(qup)
tran 0.02n 660n 0 0.1n

* ---------------------------------------------------------------------------
* Decision time
* ---------------------------------------------------------------------------
* From the strobe at mid-rail to Q at mid-rail, at strobes 2 to 6. Q must sit
* on its old side just before the strobe; a wrong earlier decision or a
* missing edge adds 1 s.
let h = v(vddd)[0]/2
let times = vector(10)
let m = 0
let k = 2
while k le 6
  let t0 = k*100e-9 - 5e-9
  meas tran ts when v(stb)=$&h rise=1 td=$&t0
  foreach name mid up
    let want = (k - 2*floor(k/2)) eq 0
    let before = (time gt ts - 5e-9)*(time lt ts)
    let old = vecmin(1 - before + before*((v(q{$name}) gt h) eq (1 - want)))
    let moved = vecmin(time + 1 - (time gt ts)*((v(q{$name}) gt h) eq want))
    let times[m] = 1e9*(moved - ts + 1 - old)
    let m = m + 1
  end
  let k = k + 1
end
let decide_ns = vecmax(times)
echo "decide_ns = $&decide_ns"
.endc
.end
