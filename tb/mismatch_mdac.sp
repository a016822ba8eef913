mismatch_mdac: both MDACs with forced codes, one amplification a cycle
* ---------------------------------------------------------------------------
* mismatch_mdac.sp: stage 1 and stage 2 residues for the static model
* ---------------------------------------------------------------------------
* The bench writes mdac_stimulus.inc beside this deck: the input of each
* stage through 200 ohm and its T lines through 50 ohm, changed as each
* sampling phase starts, and the .tran and wrdata lines.

.include cells/mdac1.spice

.param wamp = 246n
.param tcyc = {wamp+254n}

* ---------------------------------------------------------------------------
* Supplies, references, bias
* ---------------------------------------------------------------------------
VDDA  vdda   0      {vdd}
VDDD  vddd   0      {vddd}
* The run starts from the power-down operating point and releases PD at
* 5 ns, and the bias raises RDY within the first cycle, which only samples.
* Started from zero (uic) instead, the start-up of the bias and the CMFB
* stopped some samples on 'timestep too small' at vrefp.
VPD   pd     0      pwl(0 {vddd} 5n {vddd} 6n 0)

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

XBIAS vdda 0 pd vdda ib2 ib3 vcmi rdy bias

* ---------------------------------------------------------------------------
* Phases, 1 ns edges through 50 ohm
* ---------------------------------------------------------------------------
* From the second cycle on, both stages sample from 0 to 246 ns of each cycle
* (PSE falls 5 ns earlier) and amplify from 250 ns for wamp. PAE stands for
* the next stage's PSE.
VPS   psrc   0 pulse({vddd} 0 {tcyc+246n} 1n 1n {wamp+7n}  {tcyc})
VPSE  pesrc  0 pulse({vddd} 0 {tcyc+241n} 1n 1n {wamp+12n} {tcyc})
VPA   pasrc  0 pulse(0 {vddd} {tcyc+250n} 1n 1n {wamp-1n}  {tcyc})
VPAE  aesrc  0 pulse(0 {vddd} {tcyc+250n} 1n 1n {wamp-6n}  {tcyc})
VPAB  pbsrc  0 pulse({vddd} 0 {tcyc+250n} 1n 1n {wamp-1n}  {tcyc})
RPS   psrc   ps   50
RPSE  pesrc  pse  50
RPA   pasrc  pa   50
RPAE  aesrc  pae  50
RPAB  pbsrc  pab  50

* ---------------------------------------------------------------------------
* Stage 1 and its load: stage 2's sampling network and SUBADC2
* ---------------------------------------------------------------------------
XS1 vdda vddd 0 in1p in1n out1p out1n vrefp vrefn vcm vcmi ib2
+   t1_14 t1_13 t1_12 t1_11 t1_10 t1_9 t1_8 t1_7 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1
+   ps pse pa pd rdy mdac1

* eight units per side on their own switches, top plates to VCMI
XLNP1 out1p pa    lbp1 0        sg13_lv_nmos w=3u l=0.3u
XLPP1 out1p pab   lbp1 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP2 out1p pa    lbp2 0        sg13_lv_nmos w=3u l=0.3u
XLPP2 out1p pab   lbp2 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP3 out1p pa    lbp3 0        sg13_lv_nmos w=3u l=0.3u
XLPP3 out1p pab   lbp3 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP4 out1p pa    lbp4 0        sg13_lv_nmos w=3u l=0.3u
XLPP4 out1p pab   lbp4 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP5 out1p pa    lbp5 0        sg13_lv_nmos w=3u l=0.3u
XLPP5 out1p pab   lbp5 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP6 out1p pa    lbp6 0        sg13_lv_nmos w=3u l=0.3u
XLPP6 out1p pab   lbp6 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP7 out1p pa    lbp7 0        sg13_lv_nmos w=3u l=0.3u
XLPP7 out1p pab   lbp7 vddd     sg13_lv_pmos w=6u l=0.3u
XLNP8 out1p pa    lbp8 0        sg13_lv_nmos w=3u l=0.3u
XLPP8 out1p pab   lbp8 vddd     sg13_lv_pmos w=6u l=0.3u
XLCP1       lsump lbp1 cap_cmim w=10u l=10u
XLCP2       lsump lbp2 cap_cmim w=10u l=10u
XLCP3       lsump lbp3 cap_cmim w=10u l=10u
XLCP4       lsump lbp4 cap_cmim w=10u l=10u
XLCP5       lsump lbp5 cap_cmim w=10u l=10u
XLCP6       lsump lbp6 cap_cmim w=10u l=10u
XLCP7       lsump lbp7 cap_cmim w=10u l=10u
XLCP8       lsump lbp8 cap_cmim w=10u l=10u
XLNN1 out1n pa    lbn1 0        sg13_lv_nmos w=3u l=0.3u
XLPN1 out1n pab   lbn1 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN2 out1n pa    lbn2 0        sg13_lv_nmos w=3u l=0.3u
XLPN2 out1n pab   lbn2 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN3 out1n pa    lbn3 0        sg13_lv_nmos w=3u l=0.3u
XLPN3 out1n pab   lbn3 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN4 out1n pa    lbn4 0        sg13_lv_nmos w=3u l=0.3u
XLPN4 out1n pab   lbn4 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN5 out1n pa    lbn5 0        sg13_lv_nmos w=3u l=0.3u
XLPN5 out1n pab   lbn5 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN6 out1n pa    lbn6 0        sg13_lv_nmos w=3u l=0.3u
XLPN6 out1n pab   lbn6 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN7 out1n pa    lbn7 0        sg13_lv_nmos w=3u l=0.3u
XLPN7 out1n pab   lbn7 vddd     sg13_lv_pmos w=6u l=0.3u
XLNN8 out1n pa    lbn8 0        sg13_lv_nmos w=3u l=0.3u
XLPN8 out1n pab   lbn8 vddd     sg13_lv_pmos w=6u l=0.3u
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
XC1P out1p 0 cparasitic c=1.1p
XC1N out1n 0 cparasitic c=1.1p

* ---------------------------------------------------------------------------
* Stage 2 and its load: the flash
* ---------------------------------------------------------------------------
XS2 vdda vddd 0 in2p in2n out2p out2n vrefp vrefn vcm vcmi ib3
+   t2_14 t2_13 t2_12 t2_11 t2_10 t2_9 t2_8 t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1
+   ps pse pa pd rdy mdac1

* flash inputs, 15 comparators of about 80 fF per side
XC2P out2p 0 cparasitic c=1.2p
XC2N out2n 0 cparasitic c=1.2p

* ---------------------------------------------------------------------------
* Inputs, codes and the run
* ---------------------------------------------------------------------------
.include mdac_stimulus.inc
.end
