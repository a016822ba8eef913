sha_hd3: sample-and-hold distortion near Nyquist through 200 ohm
* ---------------------------------------------------------------------------
* sha_hd3.sp: held SHA output of a coherent sine, for its spectrum
* ---------------------------------------------------------------------------

.include top/sha.spice
.include cells/mdac1.spice

.param fin      = {15/32*2e6}
.param amp      = {0.5*pow(10, -1/20)}

* ---------------------------------------------------------------------------
* Supplies, references, bias and phases
* ---------------------------------------------------------------------------
VDDA  vdda   0      {vdd}
VDDD  vddd   0      {vddd}
* released from power-down, where every node has its level, as in use
VPDS  pdsrc  0      pwl(0 {vddd} 100n {vddd} 101n 0)
RPD   pdsrc  pd     50
XWPD  pd     0      cparasitic c=100f

VRPS  vrpsrc 0      {vrefp}
RRP   vrpsrc vrefp  50
VRNS  vrnsrc 0      {vrefn}
RRN   vrnsrc vrefn  50
VCMS  vcmsrc 0      {vcm}
RCM   vcmsrc vcm    50
XWRP  vrefp  0      cparasitic c=300f
XWRN  vrefn  0      cparasitic c=300f
XWCM  vcm    0      cparasitic c=300f

XBIAS vdda 0 pd ib1 ib2 vdda vcmi rdy bias

VCLK  clksrc 0 pulse(0 {vddd} 125n 1n 1n 249n 500n)
RCLK  clksrc clk 50
XWCK  clk    0 cparasitic c=50f
XGEN  vddd 0 clk pd rdy p1 p1e p2 p2e cmpa cmpb clockgen
XWCA  cmpa   0 cparasitic c=500f
XWCB  cmpb   0 cparasitic c=250f

* ---------------------------------------------------------------------------
* Input through 200 ohm per side
* ---------------------------------------------------------------------------
VINP  inpsrc 0 sin({vcm} {amp/2} {fin} 0 0 17)
VINN  innsrc 0 sin({vcm} {-amp/2} {fin} 0 0 17)
RINP  inpsrc inp 200
RINN  innsrc inn 200

* ---------------------------------------------------------------------------
* SHA and its load: MDAC1 samples it in P2, SUBADC1 reads it
* ---------------------------------------------------------------------------
* MDAC1's code is held at 7, so its own residue clips; only its sampling
* network matters here.
XSHA  vdda vddd 0 inp inn shap shan vcm vcmi ib1 p1 p1e p2 pd rdy sha
XMDAC vdda vddd 0 shap shan r1p r1n vrefp vrefn vcm vcmi ib2
+     0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd
+     p2 p2e p1 pd rdy mdac1
XWSP  shap   0 cparasitic c=140f
XWSN  shan   0 cparasitic c=140f
* MDAC2's sampling capacitors, about 1.2 pF per side
XL1P  r1p    vcm cap_cmim w=28.3u l=28.3u
XL1N  r1n    vcm cap_cmim w=28.3u l=28.3u

* ---------------------------------------------------------------------------
* Simulator settings, as the converter decks
* ---------------------------------------------------------------------------
* a breakpoint every 0.5 ns over the 16 ns after each CLK edge, trtol 3
.options trtol=3
VBREAK breaks 0 pwl(0n 0 0.5n 1 1n 0 1.5n 1 2n 0 2.5n 1 3n 0 3.5n 1 4n 0
+ 4.5n 1 5n 0 5.5n 1 6n 0 6.5n 1 7n 0 7.5n 1 8n 0 8.5n 1
+ 9n 0 9.5n 1 10n 0 10.5n 1 11n 0 11.5n 1 12n 0 12.5n 1 13n 0
+ 13.5n 1 14n 0 14.5n 1 15n 0 15.5n 1 16n 0 250n 0) td=125n r=0
RBREAK breaks 0 1k

.control
save v(shap) v(shan)

* four periods for the bias and the restart, then 32 samples
tran 1n 17.7u 0 5n

* The held output is read at each CLK rise, where P2E opens MDAC1's top
* plates and ends its sampling.
let vo = v(shap) - v(shan)
let k = 4
while k lt 36
  let t = 125e-9 + k*500e-9
  meas tran held find vo at=$&t
  echo "$&held" >> sha_samples.txt
  let k = k + 1
end
.endc
.end
