cmp_overdrive: comparator decisions with the input at either end of its range

* ---------------------------------------------------------------------------
* cmp_overdrive.sp: full-scale swings against sub-ADC and flash thresholds
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and strobe
* ---------------------------------------------------------------------------
VDDD   vddd   0 {vddd}
VPD    pd     0 0

VRDY   rdy_s  0 {vddd}
RRDY   rdy_s  rdy 50

* The clock generator makes the strobe, so that its width and edges are those
* of CMPA at each corner (3.3 ns lead at fast_hot). CLK rises at 250 ns + k *
* 500 ns, and CMPA fires from the second rising edge on, at 750 ns + k * 500 ns.
VCLK   clk_s  0 pulse(0 {vddd} 249.5n 1n 1n 249n 500n)
RCLK   clk_s  clk 50
XGEN   vddd 0 clk pd rdy p1 p1e p2 p2e stb cmpb clockgen

* phase loads, and the strobe wiring of a bank
XLP1   p1   0 cparasitic c=300f
XLP1E  p1e  0 cparasitic c=300f
XLP2   p2   0 cparasitic c=300f
XLP2E  p2e  0 cparasitic c=300f
XLCB   cmpb 0 cparasitic c=200f
XLCA   stb  0 cparasitic c=300f

* ---------------------------------------------------------------------------
* Input
* ---------------------------------------------------------------------------
* x steps between +1.1 and -1.1 of full scale (+/-0.55 V differential) 240 ns
* before each strobe, with two repeats so that every comparator overwrites
* its latch from both sides and also holds a repeated decision.
VX     xs     0 pwl(0 +0.550 1010n +0.550 1011n -0.550 1510n -0.550 1511n +0.550 2010n +0.550 2011n -0.550
+ 2510n -0.550 2511n -0.550 3010n -0.550 3011n +0.550 3510n +0.550 3511n +0.550 4010n +0.550 4011n -0.550
+ 4510n -0.550 4511n +0.550 5010n +0.550 5011n -0.550)

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------
* Two banks of five share one input pair each through 200 ohm, with the input
* common mode at VCM + 10 mV and VCM - 10 mV. Each reference comes from its own
* source through 500 ohm, about a tap of the ladder.
.subckt bank VDDD PD STB XS Q1 Q2 Q3 Q4 Q5 params: dcm=0
BP     inp_s  0  V = {vcm} + {dcm} + v(XS)/2
BN     inn_s  0  V = {vcm} + {dcm} - v(XS)/2
RP     inp_s  inp 200
RN     inn_s  inn 200
VRP1   rp1_s 0  {vcm - 0.203125}
VRN1   rn1_s 0  {vcm + 0.203125}
RRP1   rp1_s rp1 500
RRN1   rn1_s rn1 500
VRP2   rp2_s 0  {vcm + 0.000000}
VRN2   rn2_s 0  {vcm - 0.000000}
RRP2   rp2_s rp2 500
RRN2   rn2_s rn2 500
VRP3   rp3_s 0  {vcm + 0.203125}
VRN3   rn3_s 0  {vcm - 0.203125}
RRP3   rp3_s rp3 500
RRN3   rn3_s rn3 500
VRP4   rp4_s 0  {vcm - 0.218750}
VRN4   rn4_s 0  {vcm + 0.218750}
RRP4   rp4_s rp4 500
RRN4   rn4_s rn4 500
VRP5   rp5_s 0  {vcm + 0.218750}
VRN5   rn5_s 0  {vcm - 0.218750}
RRP5   rp5_s rp5 500
RRN5   rn5_s rn5 500
XC1    VDDD 0 inp inn rp1 rn1 STB Q1 qb1 PD comparator
XC2    VDDD 0 inp inn rp2 rn2 STB Q2 qb2 PD comparator
XC3    VDDD 0 inp inn rp3 rn3 STB Q3 qb3 PD comparator
XC4    VDDD 0 inp inn rp4 rn4 STB Q4 qb4 PD comparator
XC5    VDDD 0 inp inn rp5 rn5 STB Q5 qb5 PD comparator
XWQ1   Q1     0 cparasitic c=10f
XWQ2   Q2     0 cparasitic c=10f
XWQ3   Q3     0 cparasitic c=10f
XWQ4   Q4     0 cparasitic c=10f
XWQ5   Q5     0 cparasitic c=10f
.ends bank

* thresholds in order: -13/16, 0, +13/16, -14/16, +14/16
XBHI  vddd pd stb xs qhi1 qhi2 qhi3 qhi4 qhi5 bank dcm=+0.01
XBLO  vddd pd stb xs qlo1 qlo2 qlo3 qlo4 qlo5 bank dcm=-0.01

.control
save v(vddd) v(stb) v(xs) v(qhi1) v(qhi2) v(qhi3) v(qhi4) v(qhi5) v(qlo1) v(qlo2) v(qlo3) v(qlo4) v(qlo5)
tran 0.1n 5300n 0 0.5n

* ---------------------------------------------------------------------------
* Decisions
* ---------------------------------------------------------------------------
* Q is read 40 ns after each strobe and must be set exactly when x lies above
* the comparator's threshold.
let h = v(vddd)[0]/2
let thr = vector(5)
let thr[0] = -13/16
let thr[1] = 0
let thr[2] = 13/16
let thr[3] = -14/16
let thr[4] = 14/16
let errors = 0
let k = 0
while k lt 10
  let ts = 750e-9 + k*500e-9
  let n = mean(time le ts + 40e-9)*length(time) - 1
  let x = v(xs)[$&n]/0.5
  foreach g hi lo
    let i = 0
    foreach c 1 2 3 4 5
      let q = v(q{$g}{$c})[$&n] gt h
      let want = x gt thr[$&i]
      let errors = errors + (q ne want)
      let i = i + 1
    end
  end
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
