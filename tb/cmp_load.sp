cmp_load: comparator input capacitance between strobes

* ---------------------------------------------------------------------------
* cmp_load.sp: small-signal capacitance at the input and reference pins
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------
* Three comparators hold the middle and the flash's outer thresholds with the
* input at its threshold and the strobe low, as the SHA and MDAC outputs see
* them while they settle. INP carries the AC test signal, so its source
* current gives the pin's capacitance.
VDDD   vddd   0 {vddd}
VPD    pd     0 0
VSTB   stb    0 0

.param thr_outer = 0.4375
VPM    pm     0 dc {vcm} ac 1
VNM    nm     0 {vcm}
VRPM   rpm    0 {vcm}
VRNM   rnm    0 {vcm}
XMID   vddd 0 pm nm rpm rnm stb qm qbm pd comparator

VPU    pu     0 dc {vcm + thr_outer/2} ac 1
VNU    nu     0 {vcm - thr_outer/2}
VRPU   rpu    0 {vcm + thr_outer/2}
VRNU   rnu    0 {vcm - thr_outer/2}
XUP    vddd 0 pu nu rpu rnu stb qu qbu pd comparator

VPD2   pd2    0 dc {vcm - thr_outer/2} ac 1
VND    nd     0 {vcm + thr_outer/2}
VRPD   rpd    0 {vcm - thr_outer/2}
VRND   rnd    0 {vcm + thr_outer/2}
XDN    vddd 0 pd2 nd rpd rnd stb qd qbd pd comparator

* hold each set/reset latch in a valid state for the operating point
.nodeset v(qm)=0 v(qbm)={vddd} v(qu)=0 v(qbu)={vddd} v(qd)=0 v(qbd)={vddd}

.control
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c_mid = -imag(i(VPM))/w
let c_up = -imag(i(VPU))/w
let c_dn = -imag(i(VPD2))/w
let outer = vector(2)
let outer[0] = 1e15*c_up
let outer[1] = 1e15*c_dn
let cin_mid_ff = 1e15*c_mid
let cin_outer_ff = vecmax(outer)
let both = vector(2)
let both[0] = cin_mid_ff
let both[1] = cin_outer_ff
let cin_max_ff = vecmax(both)
echo "cin_mid_ff = $&cin_mid_ff"
echo "cin_outer_ff = $&cin_outer_ff"
echo "cin_max_ff = $&cin_max_ff"
.endc
.end
