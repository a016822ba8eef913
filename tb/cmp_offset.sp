cmp_offset: input-referred comparator offsets by successive approximation

* ---------------------------------------------------------------------------
* cmp_offset.sp: comparator offsets at middle and outer thresholds
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, strobe and references
* ---------------------------------------------------------------------------
VDDD   vddd   0 {vddd}
VPD    pd     0 0

* 2 MHz like CMPA, 4 ns wide at mid-rail
VSTB   stb_s  0 pulse(0 {vddd} 250n 1n 1n 3n 500n)
RSTB   stb_s  stb 50

* middle threshold and the flash's outer ones, x = +/-14/16
.param thr_outer = 0.4375
VRP0   rp0_s  0 {vcm}
VRN0   rn0_s  0 {vcm}
VRPU   rpu_s  0 {vcm + thr_outer/2}
VRNU   rnu_s  0 {vcm - thr_outer/2}
VRPD   rpd_s  0 {vcm - thr_outer/2}
VRND   rnd_s  0 {vcm + thr_outer/2}

* ---------------------------------------------------------------------------
* Search steps
* ---------------------------------------------------------------------------
* After each of the first ten strobes every input moves toward its own
* comparator's threshold by 64 mV, 32 mV and so on down to 0.125 mV, each
* step a 10 ns ramp 200 ns after the strobe. The search spans +/-127.9 mV.
VRATE  rate   0 pwl(0 0 450n 0 451n 6.4e6 460n 6.4e6 461n 0
+ 950n 0 951n 3.2e6 960n 3.2e6 961n 0 1450n 0 1451n 1.6e6 1460n 1.6e6 1461n 0
+ 1950n 0 1951n 8e5 1960n 8e5 1961n 0 2450n 0 2451n 4e5 2460n 4e5 2461n 0
+ 2950n 0 2951n 2e5 2960n 2e5 2961n 0 3450n 0 3451n 1e5 3460n 1e5 3461n 0
+ 3950n 0 3951n 5e4 3960n 5e4 3961n 0 4450n 0 4451n 2.5e4 4460n 2.5e4 4461n 0
+ 4950n 0 4951n 1.25e4 4960n 1.25e4 4961n 0)

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------
* Each comparator has its own references through 50 ohm and its own inputs
* through 200 ohm, at VCM plus and minus half of (threshold + u). The search
* variable u integrates on 1 nF, down while Q reads above and up otherwise.
.subckt searched VDDD PD STB RATE RPS RNS Q params: thr=0
VU0    u0     0 0
RU     u      u0 1g
CU     u      0 1n
BU     0      u  I = -1n*v(RATE)*(2*v(Q)/{vddd} - 1)
BP     inp_s  0  V = {vcm} + ({thr} + v(u))/2
BN     inn_s  0  V = {vcm} - ({thr} + v(u))/2
RP     inp_s  inp 200
RN     inn_s  inn 200
RRP    RPS    refp 50
RRN    RNS    refn 50
XDUT   VDDD 0 inp inn refp refn STB Q qb PD comparator
* T line to the decode
XWQ    Q      0  cparasitic c=10f
.ends searched

XMID1  vddd pd stb rate rp0_s rn0_s qmid1 searched thr=0
XMID2  vddd pd stb rate rp0_s rn0_s qmid2 searched thr=0
XMID3  vddd pd stb rate rp0_s rn0_s qmid3 searched thr=0
XMID4  vddd pd stb rate rp0_s rn0_s qmid4 searched thr=0
XUP1   vddd pd stb rate rpu_s rnu_s qup1  searched thr={thr_outer}
XUP2   vddd pd stb rate rpu_s rnu_s qup2  searched thr={thr_outer}
XDN1   vddd pd stb rate rpd_s rnd_s qdn1  searched thr={-thr_outer}
XDN2   vddd pd stb rate rpd_s rnd_s qdn2  searched thr={-thr_outer}

.control
save v(vddd) v(xmid1.u) v(xmid2.u) v(xmid3.u) v(xmid4.u) v(xup1.u) v(xup2.u)
+    v(xdn1.u) v(xdn2.u) v(qmid1) v(qmid2) v(qmid3) v(qmid4) v(qup1) v(qup2)
+    v(qdn1) v(qdn2)
* Keep the 5 ns step limit: with 10 ns a mismatch sample stopped on
* 'timestep too small' at a strobe edge.
tran 1n 5300n 0 5n

* ---------------------------------------------------------------------------
* Offsets
* ---------------------------------------------------------------------------
* Each strobe gives u and the decision 40 ns later. The offset lies between
* the highest u read below and the lowest read above, which must be 0.25 mV
* or less apart. A comparator read on one side only is beyond the search and
* takes the bound, 128 mV, with its sign.
let h = v(vddd)[0]/2
let offsets = vector(8)
let m = 0
let failures = 0
let bracket_max = 0
foreach name mid1 mid2 mid3 mid4 up1 up2 dn1 dn2
  let below = -1
  let above = 1
  let k = 0
  while k lt 11
    let ts = 250e-9 + k*500e-9
    let n = mean(time le ts)*length(time) - 1
    let nq = mean(time le ts + 40e-9)*length(time) - 1
    let uk = v(x{$name}.u)[$&n]
    let qk = v(q{$name})[$&nq] gt h
    if qk
      if uk lt above
        let above = uk
      end
    else
      if uk gt below
        let below = uk
      end
    end
    let k = k + 1
  end
  let offset = (below + above)/2
  let bracket = above - below
  if below eq -1
    let offset = -0.128
    let failures = failures + 1
  end
  if above eq 1
    let offset = 0.128
    let failures = failures + 1
  end
  if bracket gt bracket_max
    let bracket_max = bracket
  end
  let offsets[m] = 1e3*offset
  let offset_mv = offsets[m]
  echo "offset_{$name}_mv = $&offset_mv"
  let m = m + 1
end

let offset_rms_mv = sqrt(mean(offsets*offsets))
let middle = offsets[0,3]
let outer = offsets[4,7]
let offset_mid_rms_mv = sqrt(mean(middle*middle))
let offset_outer_rms_mv = sqrt(mean(outer*outer))
* negative when the outer thresholds land inside their nominal values
let outer_error_mv = (offsets[4] + offsets[5] - offsets[6] - offsets[7])/4
let bracket_mv = 1e3*bracket_max

echo "offset_rms_mv = $&offset_rms_mv"
echo "offset_mid_rms_mv = $&offset_mid_rms_mv"
echo "offset_outer_rms_mv = $&offset_outer_rms_mv"
echo "outer_error_mv = $&outer_error_mv"
echo "bracket_mv = $&bracket_mv"
echo "search_failures = $&failures"
rusage time
.endc
.end
