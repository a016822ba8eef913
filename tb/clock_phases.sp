clock_phases: clockgen edges, power-down and restart

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* CLK rises at 50 ns + k * 500 ns. RDY first rises with CLK high, so P1
* must open at 550 ns. Power-down 1: PD 1600-2600 ns, RDY back at 2700 ns
* with CLK high (P1 expected at 3050 ns). Power-down 2: PD 3400-3900 ns,
* RDY back at 3950 ns with CLK low (P1 expected at 4050 ns).
VDDD   vddd   0  {vddd}
VCLK   clk_s  0  pulse(0 {vddd} 49.5n 1n 1n 249n 500n)
RCLK   clk_s  clk 50
VPD    pd_s   0  pwl(0 0 1600n 0 1601n {vddd} 2600n {vddd} 2601n 0
+                    3400n 0 3401n {vddd} 3900n {vddd} 3901n 0)
RPD    pd_s   pd 50
VRDY   rdy_s  0  pwl(0 0 120n 0 121n {vddd} 1610n {vddd} 1611n 0 2700n 0 2701n {vddd}
+                    3410n {vddd} 3411n 0 3950n 0 3951n {vddd})
RRDY   rdy_s  rdy 50

XGEN   vddd 0 clk pd rdy p1 p1e p2 p2e cmpa cmpb clockgen

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* phases: switch drivers of the SHA and two MDACs with wiring
XLP1   p1   0 cparasitic c=300f
XLP1E  p1e  0 cparasitic c=300f
XLP2   p2   0 cparasitic c=300f
XLP2E  p2e  0 cparasitic c=300f
* strobes: 10.3 fF per comparator clock pin and 3 fF of wiring each, rounded up
XLCA   cmpa 0 cparasitic c=420f
XLCB   cmpb 0 cparasitic c=200f

.control
save v(vddd) v(clk) v(pd) v(p1) v(p1e) v(p2) v(p2e) v(cmpa) v(cmpb) i(VDDD)
tran 0.1n 4400n 0 0.5n

* ---------------------------------------------------------------------------
* Edges of two cycles, 550-1550 ns
* ---------------------------------------------------------------------------
let h = v(vddd)[0]/2
* end of P1 (falling CLK at 800 and 1300 ns)
meas tran e1a when v(p1e)=$&h fall=1 td=700n
meas tran c1a when v(cmpb)=$&h rise=1 td=700n
meas tran f1a when v(p1)=$&h  fall=1 td=700n
meas tran r2a when v(p2)=$&h  rise=1 td=700n
meas tran e1b when v(p1e)=$&h fall=1 td=1200n
meas tran c1b when v(cmpb)=$&h rise=1 td=1200n
meas tran f1b when v(p1)=$&h  fall=1 td=1200n
meas tran r2b when v(p2)=$&h  rise=1 td=1200n
* end of P2 (rising CLK at 1050 and 1550 ns)
meas tran e2a when v(p2e)=$&h fall=1 td=950n
meas tran c2a when v(cmpa)=$&h rise=1 td=950n
meas tran f2a when v(p2)=$&h  fall=1 td=950n
meas tran r1a when v(p1)=$&h  rise=1 td=950n
meas tran e2b when v(p2e)=$&h fall=1 td=1450n
meas tran c2b when v(cmpa)=$&h rise=1 td=1450n
meas tran f2b when v(p2)=$&h  fall=1 td=1450n
meas tran r1b when v(p1)=$&h  rise=1 td=1450n

let gap = vector(4)
let gap[0] = 1e9*(r2a - f1a)
let gap[1] = 1e9*(r2b - f1b)
let gap[2] = 1e9*(r1a - f2a)
let gap[3] = 1e9*(r1b - f2b)
let lead = vector(4)
let lead[0] = 1e9*(f1a - e1a)
let lead[1] = 1e9*(f1b - e1b)
let lead[2] = 1e9*(f2a - e2a)
let lead[3] = 1e9*(f2b - e2b)
let after = vector(4)
let after[0] = 1e9*(c1a - e1a)
let after[1] = 1e9*(c1b - e1b)
let after[2] = 1e9*(c2a - e2a)
let after[3] = 1e9*(c2b - e2b)
let nonoverlap_ns = vecmin(gap)
let nonoverlap_max_ns = vecmax(gap)
let lead_ns = vecmin(lead)
let cmp_after_e_ns = vecmin(after)
* decision window, strobe rising to Px falling
let window = vector(2)
let window[0] = 1e9*(f1a - c1a)
let window[1] = 1e9*(f2a - c2a)
let cmp_window_ns = vecmin(window)

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
meas tran pd1_max max v(p1)   from=1605n to=2600n
meas tran pd2_max max v(p1e)  from=1605n to=2600n
meas tran pd3_max max v(p2)   from=1605n to=2600n
meas tran pd4_max max v(p2e)  from=1605n to=2600n
meas tran pd5_max max v(cmpa) from=1605n to=2600n
meas tran pd6_max max v(cmpb) from=1605n to=2600n
meas tran pd7_max max v(p1)   from=3405n to=3900n
meas tran pd8_max max v(p2)   from=3405n to=3900n
meas tran pd9_max max v(p2e)  from=3405n to=3900n
meas tran pd10_max max v(cmpa) from=3405n to=3900n
meas tran pd11_max max v(cmpb) from=3405n to=3900n
meas tran pd12_max max v(p1e)  from=3405n to=3900n
let peaks = vector(12)
let peaks[0] = pd1_max
let peaks[1] = pd2_max
let peaks[2] = pd3_max
let peaks[3] = pd4_max
let peaks[4] = pd5_max
let peaks[5] = pd6_max
let peaks[6] = pd7_max
let peaks[7] = pd8_max
let peaks[8] = pd9_max
let peaks[9] = pd10_max
let peaks[10] = pd11_max
let peaks[11] = pd12_max
let lo = 0.1*v(vddd)[0]
let pd_static = vecmax(peaks) lt lo

* supply current over whole clock periods, power-down and running
meas tran ipd avg i(VDDD) from=2050n to=2550n
meas tran iact avg i(VDDD) from=1050n to=1550n
let ipd_ua = -1e6*ipd
let iactive_ua = -1e6*iact

* ---------------------------------------------------------------------------
* Restart
* ---------------------------------------------------------------------------
* After each release the first edge of any output must be P1 at the CLK
* edge, and that P1 must be a whole phase.
meas tran s1_clk  when v(clk)=$&h rise=1 td=2700n
meas tran s1_p1r  when v(p1)=$&h rise=1 td=2600n
meas tran s1_p1f  when v(p1)=$&h fall=1 td=2600n
meas tran s1_p2r  when v(p2)=$&h rise=1 td=2600n
meas tran s1_max  max v(p1) from=2605n to=3045n
meas tran s1_max2 max v(p2) from=2605n to=3045n
meas tran s1_max3 max v(cmpa) from=2605n to=3045n
meas tran s1_max4 max v(cmpb) from=2605n to=3045n
meas tran s2_clk  when v(clk)=$&h rise=1 td=3950n
meas tran s2_p1r  when v(p1)=$&h rise=1 td=3900n
meas tran s2_p1f  when v(p1)=$&h fall=1 td=3900n
meas tran s2_p2r  when v(p2)=$&h rise=1 td=3900n
meas tran s2_max  max v(p1) from=3905n to=4045n
meas tran s2_max2 max v(p2) from=3905n to=4045n
meas tran s2_max3 max v(cmpa) from=3905n to=4045n
meas tran s2_max4 max v(cmpb) from=3905n to=4045n
let quiet = vector(8)
let quiet[0] = s1_max
let quiet[1] = s1_max2
let quiet[2] = s1_max3
let quiet[3] = s1_max4
let quiet[4] = s2_max
let quiet[5] = s2_max2
let quiet[6] = s2_max3
let quiet[7] = s2_max4
let restart_quiet = vecmax(quiet) lt lo
let s1_edge = (s1_p1r gt s1_clk) * (s1_p1r lt s1_clk + 10n) * (s1_p2r gt s1_p1r)
let s2_edge = (s2_p1r gt s2_clk) * (s2_p1r lt s2_clk + 10n) * (s2_p2r gt s2_p1r)
let s1_whole = (s1_p1f - s1_p1r) gt 240n
let s2_whole = (s2_p1f - s2_p1r) gt 240n
let resume_ok = restart_quiet * s1_edge * s2_edge * s1_whole * s2_whole

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "lead_ns = $&lead_ns"
echo "cmp_after_e_ns = $&cmp_after_e_ns"
echo "cmp_window_ns = $&cmp_window_ns"
echo "pd_static = $&pd_static"
echo "resume_ok = $&resume_ok"
echo "ipd_ua = $&ipd_ua"
echo "iactive_ua = $&iactive_ua"
.endc
.end
