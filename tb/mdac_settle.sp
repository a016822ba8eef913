* mdac_settle: first-stage residue settling for full-scale steps to r = +1 and r = -1
* ---------------------------------------------------------------------------
* mdac_settle.sp: MDAC1 residue settling and static gain
* ---------------------------------------------------------------------------

.include top/mdac.spice

.param wamp = 246n
.param tcyc = {wamp+254n}

* ---------------------------------------------------------------------------
* Supplies, references, bias
* ---------------------------------------------------------------------------
VDDA  vdda   0      {vdd}
VDDD  vddd   0      {vddd}
VPD   pd     0      0

VRPS  vrpsrc 0      {vrefp}
RRP   vrpsrc vrefp  50
VRNS  vrnsrc 0      {vrefn}
RRN   vrnsrc vrefn  50
VCMS  vcmsrc 0      {vcm}
RCM   vcmsrc vcm    50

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

* code: 0 in cycle 0, 14 in cycle 1, 0 in cycle 2, changed while sampling
VCOD  csrc   0 pwl(0 0 {tcyc+100n} 0 {tcyc+101n} {vddd}
+                  {2*tcyc+100n} {vddd} {2*tcyc+101n} 0)
RCOD  csrc   code 50

* ---------------------------------------------------------------------------
* Input, x = -1, +1, -1 through 200 ohm per side
* ---------------------------------------------------------------------------
VINP  inpsrc 0 pwl(0 {vcm-0.25} {tcyc} {vcm-0.25} {tcyc+1n} {vcm+0.25}
+                  {2*tcyc} {vcm+0.25} {2*tcyc+1n} {vcm-0.25})
VINN  innsrc 0 pwl(0 {vcm+0.25} {tcyc} {vcm+0.25} {tcyc+1n} {vcm-0.25}
+                  {2*tcyc} {vcm-0.25} {2*tcyc+1n} {vcm+0.25})
RINP  inpsrc inp  200
RINN  innsrc inn  200

* ---------------------------------------------------------------------------
* MDAC1 and the next stage
* ---------------------------------------------------------------------------
XDUT vdda vddd 0 inp inn outp outn vrefp vrefn vcm vcmi ib2
+     code code code code code code code code code code code code code code
+     ps pse pa pd rdy mdac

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

* SUBADC2 inputs, 14 comparators of about 10 fF per side
XCLP outp 0 cparasitic c=140f
XCLN outn 0 cparasitic c=140f

.control
save v(outp) v(outn) v(inp) v(inn)

* Cycle 0 warms up at x = -1 (c = 0), cycle 1 steps to r = +1 (x = +1,
* c = 14) and cycle 2 back to r = -1. The second run repeats them with a 2 us
* amplification phase for the final residues.

* ---------------------------------------------------------------- normal phase
tran 1n 1.5u
let res    = v(outp) - v(outn)
let t_p    = 500e-9 + 250.5e-9 + 233e-9
let t_n    = 1000e-9 + 250.5e-9 + 233e-9
meas tran rp_end find res at=$&t_p
meas tran rn_end find res at=$&t_n
set rp_end = "$&rp_end"
set rn_end = "$&rn_end"

* ---------------------------------------------------------------- long phase
alterparam wamp=2u
reset
tran 20n 6.762u
let res    = v(outp) - v(outn)
let xdif   = v(inp) - v(inn)
let t_p    = 2254e-9 + 250.5e-9 + 1990e-9
let t_n    = 4508e-9 + 250.5e-9 + 1990e-9
let s_p    = 2254e-9 + 200e-9
let s_n    = 4508e-9 + 200e-9
meas tran rp_fin find res at=$&t_p
meas tran rn_fin find res at=$&t_n
meas tran vx_p find xdif at=$&s_p
meas tran vx_n find xdif at=$&s_n

* ---------------------------------------------------------------- figures
let err_p = abs($rp_end - rp_fin) / abs(rp_fin) * 100
let err_n = abs($rn_end - rn_fin) / abs(rn_fin) * 100
let error_pct = err_p
if err_n > err_p
  let error_pct = err_n
end
let ideal_p = 0.5 * (8 * vx_p / 0.5 - 7)
let ideal_n = 0.5 * (8 * vx_n / 0.5 + 7)
let gerr_p = (rp_fin - ideal_p) / abs(ideal_p) * 100
let gerr_n = (ideal_n - rn_fin) / abs(ideal_n) * 100
let gain_err_pct = gerr_p
if abs(gerr_n) > abs(gerr_p)
  let gain_err_pct = gerr_n
end
let residue_p = rp_fin
let residue_n = rn_fin
echo "error_pct = $&error_pct"
echo "residue_p = $&residue_p"
echo "residue_n = $&residue_n"
echo "gain_err_pct = $&gain_err_pct"
echo "error_p_pct = $&err_p"
echo "error_n_pct = $&err_n"
.endc
.end
