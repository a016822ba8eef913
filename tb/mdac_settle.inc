* ---------------------------------------------------------------------------
* mdac_settle.inc: residue bench around one instance of mdac1
* ---------------------------------------------------------------------------
.param wamp = 246n
.param tcyc = {wamp+254n}

* ---------------------------------------------------------------------------
* Supplies, references, bias
* ---------------------------------------------------------------------------
VDDA  vdda   0      {vdd}
VDDD  vddd   0      {vddd}
* released from power-down at 100 ns, as in use: the SC CMFB has no DC
* operating point of its own
VPDS  pdsrc  0      pwl(0 {vddd} 100n {vddd} 101n 0)
RPD   pdsrc  pd     50
XWPD  pd     0      cparasitic c=100f

VRPS  vrpsrc 0      {vrefp}
RRP   vrpsrc vrefp  50
VRNS  vrnsrc 0      {vrefn}
RRN   vrnsrc vrefn  50
VCMS  vcmsrc 0      {vcm}
RCM   vcmsrc vcm    50

* reference and common-mode nets across the macro
XWRP  vrefp  0      cparasitic c=300f
XWRN  vrefn  0      cparasitic c=300f
XWCM  vcm    0      cparasitic c=300f

XBIAS vdda 0 pd vdda ib2 vdda vcmi rdy bias

* ---------------------------------------------------------------------------
* Phases, 1 ns edges through 50 ohm
* ---------------------------------------------------------------------------
* MDAC1 samples from 0 to 246 ns (PSE falls 5 ns earlier) and amplifies from
* 250 ns for wamp. PAE stands for P1E, which opens the next stage.
VPS   psrc   0 pulse({vddd} 0 246n 1n 1n {wamp+7n}  {tcyc})
VPSE  pesrc  0 pulse({vddd} 0 241n 1n 1n {wamp+12n} {tcyc})
VPA   pasrc  0 pulse(0 {vddd} 250n 1n 1n {wamp-1n}  {tcyc})
VPAE  aesrc  0 pulse(0 {vddd} 250n 1n 1n {wamp-6n}  {tcyc})
RPS   psrc   ps   50
RPSE  pesrc  pse  50
RPA   pasrc  pa   50
RPAE  aesrc  pae  50

* ---------------------------------------------------------------------------
* Breakpoints over the wake-up
* ---------------------------------------------------------------------------
* RDY rises 80 to 350 ns after the release (fast_hot to slow_cold), and no
* source edge marks it. At slow_cold the long phase took a 19 ns step across
* it, Newton ran away to NaN in the OTA's preset logic, and every shorter
* retry started from that NaN. A breakpoint every 2 ns up to 800 ns holds the
* step near 1 ns there, as in the normal phase.
VWAKE wake   0 pulse(0 1 100n 2n 2n 2n 8n 88)
RWAKE wake   0 1k

* ---------------------------------------------------------------------------
* Codes and inputs, one cycle each
* ---------------------------------------------------------------------------
* cycle  0-1  2    3    4      5    6       7
* code   0    14   0    7      8    3       11
* x      -1   +1   -1   +1/8   0    -3/8    +3/8
* Cycles 0 and 1 wake the MDAC from power-down, as in use. From cycle 2 on
* the residue r = 8x - (c - 7) is +1, -1, +1, -1, +1, -1: every cycle is a
* full-scale step, and codes 7, 3 and 11 put one merged capacitor on VCM.
* Each T line changes 100 ns into the sampling phase, as the latches would.
VT1  tsrc1  0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0 {4*tcyc+100n} 0 {4*tcyc+101n} {vddd})
RT1  tsrc1  t1  50
VT2  tsrc2  0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0 {4*tcyc+100n} 0 {4*tcyc+101n} {vddd})
RT2  tsrc2  t2  50
VT3  tsrc3  0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0 {4*tcyc+100n} 0 {4*tcyc+101n} {vddd})
RT3  tsrc3  t3  50
VT4  tsrc4  0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0 {4*tcyc+100n} 0 {4*tcyc+101n} {vddd} {6*tcyc+100n} {vddd} {6*tcyc+101n} 0 {7*tcyc+100n} 0 {7*tcyc+101n} {vddd})
RT4  tsrc4  t4  50
VT5  tsrc5  0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0 {4*tcyc+100n} 0 {4*tcyc+101n} {vddd} {6*tcyc+100n} {vddd} {6*tcyc+101n} 0 {7*tcyc+100n} 0 {7*tcyc+101n} {vddd})
RT5  tsrc5  t5  50
VT6  tsrc6  0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0 {4*tcyc+100n} 0 {4*tcyc+101n} {vddd} {6*tcyc+100n} {vddd} {6*tcyc+101n} 0 {7*tcyc+100n} 0 {7*tcyc+101n} {vddd})
RT6  tsrc6  t6  50
VT7  tsrc7  0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0 {4*tcyc+100n} 0 {4*tcyc+101n} {vddd} {6*tcyc+100n} {vddd} {6*tcyc+101n} 0 {7*tcyc+100n} 0 {7*tcyc+101n} {vddd})
RT7  tsrc7  t7  50
VT8  tsrc8  0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0 {5*tcyc+100n} 0 {5*tcyc+101n} {vddd} {6*tcyc+100n} {vddd} {6*tcyc+101n} 0 {7*tcyc+100n} 0 {7*tcyc+101n} {vddd})
RT8  tsrc8  t8  50
VT9  tsrc9  0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0 {7*tcyc+100n} 0 {7*tcyc+101n} {vddd})
RT9  tsrc9  t9  50
VT10 tsrc10 0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0 {7*tcyc+100n} 0 {7*tcyc+101n} {vddd})
RT10 tsrc10 t10 50
VT11 tsrc11 0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0 {7*tcyc+100n} 0 {7*tcyc+101n} {vddd})
RT11 tsrc11 t11 50
VT12 tsrc12 0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0)
RT12 tsrc12 t12 50
VT13 tsrc13 0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0)
RT13 tsrc13 t13 50
VT14 tsrc14 0 pwl(0 0 {2*tcyc+100n} 0 {2*tcyc+101n} {vddd} {3*tcyc+100n} {vddd} {3*tcyc+101n} 0)
RT14 tsrc14 t14 50

VINP  inpsrc 0 pwl(0 {vcm+(-1)/4} {2*tcyc} {vcm+(-1)/4} {2*tcyc+1n} {vcm+1/4} {3*tcyc} {vcm+1/4} {3*tcyc+1n} {vcm+(-1)/4} {4*tcyc} {vcm+(-1)/4} {4*tcyc+1n} {vcm+0.125/4} {5*tcyc} {vcm+0.125/4} {5*tcyc+1n} {vcm+0/4} {6*tcyc} {vcm+0/4} {6*tcyc+1n} {vcm+(-0.375)/4} {7*tcyc} {vcm+(-0.375)/4} {7*tcyc+1n} {vcm+0.375/4})
VINN  innsrc 0 pwl(0 {vcm-(-1)/4} {2*tcyc} {vcm-(-1)/4} {2*tcyc+1n} {vcm-1/4} {3*tcyc} {vcm-1/4} {3*tcyc+1n} {vcm-(-1)/4} {4*tcyc} {vcm-(-1)/4} {4*tcyc+1n} {vcm-0.125/4} {5*tcyc} {vcm-0.125/4} {5*tcyc+1n} {vcm-0/4} {6*tcyc} {vcm-0/4} {6*tcyc+1n} {vcm-(-0.375)/4} {7*tcyc} {vcm-(-0.375)/4} {7*tcyc+1n} {vcm-0.375/4})
RINP  inpsrc inp  200
RINN  innsrc inn  200

* ---------------------------------------------------------------------------
* MDAC1 and the next stage
* ---------------------------------------------------------------------------
XDUT vdda vddd 0 inp inn outp outn vrefp vrefn vcm vcmi ib2
+     t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1
+     ps pse pa pd rdy mdac1

* MDAC2 sampling load: eight units per side on their own switches, top
* plates to VCMI. The bottom plates hold the last residue while MDAC1 samples.
VPAB  pbsrc  0 pulse({vddd} 0 250n 1n 1n {wamp-1n}  {tcyc})
RPAB  pbsrc  pab  50
XLNP1 outp  pa    lbp1 0        sg13_lv_nmos w=3u l=0.3u
XLPP1 outp  pab   lbp1 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP2 outp  pa    lbp2 0        sg13_lv_nmos w=3u l=0.3u
XLPP2 outp  pab   lbp2 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP3 outp  pa    lbp3 0        sg13_lv_nmos w=3u l=0.3u
XLPP3 outp  pab   lbp3 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP4 outp  pa    lbp4 0        sg13_lv_nmos w=3u l=0.3u
XLPP4 outp  pab   lbp4 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP5 outp  pa    lbp5 0        sg13_lv_nmos w=3u l=0.3u
XLPP5 outp  pab   lbp5 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP6 outp  pa    lbp6 0        sg13_lv_nmos w=3u l=0.3u
XLPP6 outp  pab   lbp6 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP7 outp  pa    lbp7 0        sg13_lv_nmos w=3u l=0.3u
XLPP7 outp  pab   lbp7 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP8 outp  pa    lbp8 0        sg13_lv_nmos w=3u l=0.3u
XLPP8 outp  pab   lbp8 vddd     sg13_lv_pmos w=6u l=0.3u
XLCP1       lsump lbp1 cap_cmim w=10u l=10u
XLCP2       lsump lbp2 cap_cmim w=10u l=10u
XLCP3       lsump lbp3 cap_cmim w=10u l=10u
XLCP4       lsump lbp4 cap_cmim w=10u l=10u
XLCP5       lsump lbp5 cap_cmim w=10u l=10u
XLCP6       lsump lbp6 cap_cmim w=10u l=10u
XLCP7       lsump lbp7 cap_cmim w=10u l=10u
XLCP8       lsump lbp8 cap_cmim w=10u l=10u
XLNN1 outn  pa    lbn1 0        sg13_lv_nmos w=3u l=0.3u
XLPN1 outn  pab   lbn1 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN2 outn  pa    lbn2 0        sg13_lv_nmos w=3u l=0.3u
XLPN2 outn  pab   lbn2 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN3 outn  pa    lbn3 0        sg13_lv_nmos w=3u l=0.3u
XLPN3 outn  pab   lbn3 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN4 outn  pa    lbn4 0        sg13_lv_nmos w=3u l=0.3u
XLPN4 outn  pab   lbn4 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN5 outn  pa    lbn5 0        sg13_lv_nmos w=3u l=0.3u
XLPN5 outn  pab   lbn5 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN6 outn  pa    lbn6 0        sg13_lv_nmos w=3u l=0.3u
XLPN6 outn  pab   lbn6 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN7 outn  pa    lbn7 0        sg13_lv_nmos w=3u l=0.3u
XLPN7 outn  pab   lbn7 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN8 outn  pa    lbn8 0        sg13_lv_nmos w=3u l=0.3u
XLPN8 outn  pab   lbn8 vddd     sg13_lv_pmos w=6u l=0.3u
XLCN1       lsumn lbn1 cap_cmim w=10u l=10u
XLCN2       lsumn lbn2 cap_cmim w=10u l=10u
XLCN3       lsumn lbn3 cap_cmim w=10u l=10u
XLCN4       lsumn lbn4 cap_cmim w=10u l=10u
XLCN5       lsumn lbn5 cap_cmim w=10u l=10u
XLCN6       lsumn lbn6 cap_cmim w=10u l=10u
XLCN7       lsumn lbn7 cap_cmim w=10u l=10u
XLCN8       lsumn lbn8 cap_cmim w=10u l=10u
XLTP  lsump pae   vcmi 0        sg13_lv_nmos w=2u l=0.13u
XLTN  lsumn pae   vcmi 0        sg13_lv_nmos w=2u l=0.13u

* SUBADC2 inputs, 14 comparators of about 80 fF per side (tb/cmp_load.sp)
XCLP outp 0 cparasitic c=1.1p
XCLN outn 0 cparasitic c=1.1p

.control
save v(outp) v(outn) v(inp) v(inn)
let codes = 0*vector(8)
let codes[2] = 14
let codes[4] = 7
let codes[5] = 8
let codes[6] = 3
let codes[7] = 11

* ---------------------------------------------------------------- normal phase
tran 1n 4u
let res = v(outp) - v(outn)
let rend = vector(8)
let k = 2
while k lt 8
  let t = k*500e-9 + 250.5e-9 + 233e-9
  meas tran rk find res at=$&t
  let rend[k] = rk
  let k = k + 1
end

* ---------------------------------------------------------------- long phase
* The same codes with a 2 us amplification give the final residues. The
* normal run's vectors stay in its plot, tran1.
alterparam wamp=2u
reset
tran 20n 18.05u
let res  = v(outp) - v(outn)
let xdif = v(inp) - v(inn)
let error_pct = 0
let static_error_lsb = 0
let k = 2
while k lt 8
  let tc = 2254e-9
  let t = k*tc + 250.5e-9 + 1990e-9
  let ts = k*tc + 200e-9
  meas tran rk find res at=$&t
  meas tran xk find xdif at=$&ts
  let code = tran1.codes[k]
  let ideal = 0.5*(8*xk/0.5 - (code - 7))
  let settle = abs(tran1.rend[k] - rk)/abs(rk)*100
  let static = 64*abs(rk - ideal)/0.5
  echo "code $&code: residue $&rk V, ideal $&ideal V, settling $&settle %, static $&static LSB"
  if settle gt error_pct
    let error_pct = settle
  end
  if static gt static_error_lsb
    let static_error_lsb = static
  end
  let k = k + 1
end

* ---------------------------------------------------------------- figures
echo "error_pct = $&error_pct"
echo "static_error_lsb = $&static_error_lsb"
.endc
