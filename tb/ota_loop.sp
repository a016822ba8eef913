* ota_loop: OTA differential and common-mode loop phase margin
* ----------------------------------------------------------------------------
* ota_loop.sp: loop phase margin, SHA and MDAC feedback, CMFB loop
* ----------------------------------------------------------------------------
* The SC CMFB has no DC path, so the loops are judged in a transient that runs
* the real preset and refresh. A small charge step into the summing nodes (DM)
* or the outputs (CM) rings with the damping of the loop, and the overshoot
* gives the phase margin of an equivalent two-pole loop. Each loop runs twice,
* kicked and unkicked on its own bias, and the response is their difference:
* the clock edges' own disturbance and the common mode's convergence after
* the preset then drop out, on the same time points.

.param tper  = 500n
.param thalf = 250n
.param tnov  = 2n
.param tkick = 2.3u

* ---------------------------------------------------------------- supplies
VDDA  vdda   0      pwl(0 0 200n {vdd})
VCMS  vcmsrc 0      {vcm}
RVCM  vcmsrc vcm    50

* ---------------------------------------------------------------- bias
XBIAS vdda 0 pd ibs ibm ib3 vcmi rdy bias
XDB3  ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
XBIASR vdda 0 pd ibsr ibmr ib3r vcmir rdyr bias
XDB3R ib3r ib3r 0 0 sg13_lv_nmos w=2u l=1u

* ---------------------------------------------------------------- controls
* the OTA amplifies (holds) in its P1 phase and refreshes its CMFB there
VPD   pd    0 0
VP2   p2    0 pulse(0 {vdd} {1u+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VP1   p1    0 pulse(0 {vdd} {1u+thalf+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VRS   rst   0 pulse(0 {vdd} {1u+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VRSB  rstb  0 pulse({vdd} 0 {1u+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VAMP  amp   0 pulse(0 {vdd} {1u+thalf+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VAMPB ampb  0 pulse({vdd} 0 {1u+thalf+tnov} 1n 1n {thalf-2*tnov-1n} {tper})

* kicks: DM in the hold of cycle 3, CM in the hold of cycle 4
VKD   kd    0 pwl(0 0 {tkick} 0 {tkick+0.2n} 0.1)
VKC   kc    0 pwl(0 0 {tkick+tper} 0 {tkick+tper+0.2n} 0.1)
EKDP  kdp   0 kd 0  0.5
EKDN  kdn   0 kd 0 -0.5

* ================================================================ SHA hold, beta 0.88
.subckt sha_hold vdda vcm vcmi ibs p1 p2 pd rdy rst rstb amp ampb kdp kdn kc sop son
XSHA  vdda 0 ssp ssn sop son vcm ibs p1 p2 pd rdy ota
* 1.2 pF per side as 8 units of 150 fF, bottom plates to the output in hold
XSCP1 scp ssp cap_cmim w=9.9u l=9.9u
XSCP2 scp ssp cap_cmim w=9.9u l=9.9u
XSCP3 scp ssp cap_cmim w=9.9u l=9.9u
XSCP4 scp ssp cap_cmim w=9.9u l=9.9u
XSCP5 scp ssp cap_cmim w=9.9u l=9.9u
XSCP6 scp ssp cap_cmim w=9.9u l=9.9u
XSCP7 scp ssp cap_cmim w=9.9u l=9.9u
XSCP8 scp ssp cap_cmim w=9.9u l=9.9u
XSCN1 scn ssn cap_cmim w=9.9u l=9.9u
XSCN2 scn ssn cap_cmim w=9.9u l=9.9u
XSCN3 scn ssn cap_cmim w=9.9u l=9.9u
XSCN4 scn ssn cap_cmim w=9.9u l=9.9u
XSCN5 scn ssn cap_cmim w=9.9u l=9.9u
XSCN6 scn ssn cap_cmim w=9.9u l=9.9u
XSCN7 scn ssn cap_cmim w=9.9u l=9.9u
XSCN8 scn ssn cap_cmim w=9.9u l=9.9u
XSWP  ssp 0 cparasitic c=50f
XSWN  ssn 0 cparasitic c=50f
* track: bottom plates at VCM, top plates at VCMI; hold: flip around the OTA.
* The flip switch stays near 200 ohm at slow_cold, so its pole with Cs sits
* well above the loop crossover.
XS1PN scp rst  vcm  0    sg13_lv_nmos w=4u l=0.13u
XS1PP scp rstb vcm  vdda sg13_lv_pmos w=8u l=0.13u
XS1NN scn rst  vcm  0    sg13_lv_nmos w=4u l=0.13u
XS1NP scn rstb vcm  vdda sg13_lv_pmos w=8u l=0.13u
XS2PN scp amp  son  0    sg13_lv_nmos w=20u l=0.13u
XS2PP scp ampb son  vdda sg13_lv_pmos w=40u l=0.13u
XS2NN scn amp  sop  0    sg13_lv_nmos w=20u l=0.13u
XS2NP scn ampb sop  vdda sg13_lv_pmos w=40u l=0.13u
XS3PN ssp rst  vcmi 0    sg13_lv_nmos w=2u l=0.13u
XS3PP ssp rstb vcmi vdda sg13_lv_pmos w=4u l=0.13u
XS3NN ssn rst  vcmi 0    sg13_lv_nmos w=2u l=0.13u
XS3NP ssn rstb vcmi vdda sg13_lv_pmos w=4u l=0.13u
* load: MDAC1 samples on 8 units, SUBADC1 adds 1.1 pF (tb/cmp_load.sp)
XSKP  sop 0 cparasitic c=1.1p
XSKN  son 0 cparasitic c=1.1p
XSLP1 sop vcm cap_cmim w=10u l=10u
XSLP2 sop vcm cap_cmim w=10u l=10u
XSLP3 sop vcm cap_cmim w=10u l=10u
XSLP4 sop vcm cap_cmim w=10u l=10u
XSLP5 sop vcm cap_cmim w=10u l=10u
XSLP6 sop vcm cap_cmim w=10u l=10u
XSLP7 sop vcm cap_cmim w=10u l=10u
XSLP8 sop vcm cap_cmim w=10u l=10u
XSLN1 son vcm cap_cmim w=10u l=10u
XSLN2 son vcm cap_cmim w=10u l=10u
XSLN3 son vcm cap_cmim w=10u l=10u
XSLN4 son vcm cap_cmim w=10u l=10u
XSLN5 son vcm cap_cmim w=10u l=10u
XSLN6 son vcm cap_cmim w=10u l=10u
XSLN7 son vcm cap_cmim w=10u l=10u
XSLN8 son vcm cap_cmim w=10u l=10u
* probes: 2 fF into the summing nodes (DM), 20 fF into the outputs (CM)
CKDSP kdp ssp 2f
CKDSN kdn ssn 2f
CKCSP kc  sop 20f
CKCSN kc  son 20f
.ends sha_hold

* ================================================================ MDAC amplification, beta 0.10
.subckt mdac_amp vdda vcm vcmi ibm p1 p2 pd rdy rst rstb amp ampb kdp kdn kc mop mon
XMDA  vdda 0 msp msn mop mon vcm ibm p1 p2 pd rdy ota
XMIP1 vcm msp cap_cmim w=10u l=10u
XMIP2 vcm msp cap_cmim w=10u l=10u
XMIP3 vcm msp cap_cmim w=10u l=10u
XMIP4 vcm msp cap_cmim w=10u l=10u
XMIP5 vcm msp cap_cmim w=10u l=10u
XMIP6 vcm msp cap_cmim w=10u l=10u
XMIP7 vcm msp cap_cmim w=10u l=10u
XMIN1 vcm msn cap_cmim w=10u l=10u
XMIN2 vcm msn cap_cmim w=10u l=10u
XMIN3 vcm msn cap_cmim w=10u l=10u
XMIN4 vcm msn cap_cmim w=10u l=10u
XMIN5 vcm msn cap_cmim w=10u l=10u
XMIN6 vcm msn cap_cmim w=10u l=10u
XMIN7 vcm msn cap_cmim w=10u l=10u
XMFP  mfp msn cap_cmim w=10u l=10u
XMFN  mfn msp cap_cmim w=10u l=10u
XMWP  msp 0 cparasitic c=100f
XMWN  msn 0 cparasitic c=100f
XM1PN mfp rst  vcm  0    sg13_lv_nmos w=2u l=0.13u
XM1PP mfp rstb vcm  vdda sg13_lv_pmos w=4u l=0.13u
XM1NN mfn rst  vcm  0    sg13_lv_nmos w=2u l=0.13u
XM1NP mfn rstb vcm  vdda sg13_lv_pmos w=4u l=0.13u
XM2PN mfp amp  mop  0    sg13_lv_nmos w=4u l=0.13u
XM2PP mfp ampb mop  vdda sg13_lv_pmos w=8u l=0.13u
XM2NN mfn amp  mon  0    sg13_lv_nmos w=4u l=0.13u
XM2NP mfn ampb mon  vdda sg13_lv_pmos w=8u l=0.13u
XM3PN msp rst  vcmi 0    sg13_lv_nmos w=2u l=0.13u
XM3PP msp rstb vcmi vdda sg13_lv_pmos w=4u l=0.13u
XM3NN msn rst  vcmi 0    sg13_lv_nmos w=2u l=0.13u
XM3NP msn rstb vcmi vdda sg13_lv_pmos w=4u l=0.13u
* SUBADC2, 14 comparators of about 80 fF per side (tb/cmp_load.sp)
XMKP  mop 0 cparasitic c=1.1p
XMKN  mon 0 cparasitic c=1.1p
XMLP1 mop vcm cap_cmim w=10u l=10u
XMLP2 mop vcm cap_cmim w=10u l=10u
XMLP3 mop vcm cap_cmim w=10u l=10u
XMLP4 mop vcm cap_cmim w=10u l=10u
XMLP5 mop vcm cap_cmim w=10u l=10u
XMLP6 mop vcm cap_cmim w=10u l=10u
XMLP7 mop vcm cap_cmim w=10u l=10u
XMLP8 mop vcm cap_cmim w=10u l=10u
XMLN1 mon vcm cap_cmim w=10u l=10u
XMLN2 mon vcm cap_cmim w=10u l=10u
XMLN3 mon vcm cap_cmim w=10u l=10u
XMLN4 mon vcm cap_cmim w=10u l=10u
XMLN5 mon vcm cap_cmim w=10u l=10u
XMLN6 mon vcm cap_cmim w=10u l=10u
XMLN7 mon vcm cap_cmim w=10u l=10u
XMLN8 mon vcm cap_cmim w=10u l=10u
CKDMP kdp msp 2f
CKDMN kdn msn 2f
CKCMP kc  mop 20f
CKCMN kc  mon 20f
.ends mdac_amp

* ================================================================ loops
XSH   vdda vcm vcmi  ibs  p1 p2 pd rdy  rst rstb amp ampb kdp kdn kc sop  son  sha_hold
XSHR  vdda vcm vcmir ibsr p1 p2 pd rdyr rst rstb amp ampb 0   0   0  sopr sonr sha_hold
XMD   vdda vcm vcmi  ibm  p1 p2 pd rdy  rst rstb amp ampb kdp kdn kc mop  mon  mdac_amp
XMDR  vdda vcm vcmir ibmr p1 p2 pd rdyr rst rstb amp ampb 0   0   0  mopr monr mdac_amp

.control
save v(sop) v(son) v(mop) v(mon) v(sopr) v(sonr) v(mopr) v(monr)
tran 0.2n 3u

* overshoot of the response to each kick, read against its value 150 ns later;
* the first 5 ns hold the direct feedthrough of the kick and are skipped
define pmdeg(os) 180/pi*atan(2*(-ln(os)/sqrt(pi^2+ln(os)^2))/sqrt(sqrt(1+4*(-ln(os)/sqrt(pi^2+ln(os)^2))^4)-2*(-ln(os)/sqrt(pi^2+ln(os)^2))^2))

let sdm = v(sop) - v(son) - v(sopr) + v(sonr)
let mdm = v(mop) - v(mon) - v(mopr) + v(monr)
let scm = (v(sop) + v(son) - v(sopr) - v(sonr))/2
let mcm = (v(mop) + v(mon) - v(mopr) - v(monr))/2
let t0 = 2.3u
let t0w = 2.305u
let t1 = 2.45u
let tc0 = 2.8u
let tc1 = 2.95u

meas tran sdm0 find sdm at=$&t0
meas tran sdmf find sdm at=$&t1
meas tran sdmx max sdm from=$&t0w to=$&t1
meas tran mdm0 find mdm at=$&t0
meas tran mdmf find mdm at=$&t1
meas tran mdmx max mdm from=$&t0w to=$&t1
let os_sha = (sdmx - sdmf)/(sdmf - sdm0)
let os_sha = (os_sha + 1e-4 + abs(os_sha - 1e-4))/2
let os_mdac = (mdmx - mdmf)/(mdmf - mdm0)
let os_mdac = (os_mdac + 1e-4 + abs(os_mdac - 1e-4))/2
let pm_sha = pmdeg(os_sha)
let pm_mdac = pmdeg(os_mdac)
echo "pm_sha_deg = $&pm_sha"
echo "pm_mdac_deg = $&pm_mdac"
let pm_deg = (pm_sha + pm_mdac - abs(pm_sha - pm_mdac))/2
echo "pm_deg = $&pm_deg"

* CM kick lifts both outputs at once: the loop pulls back and undershoots
meas tran scm0 find scm at=$&tc0
meas tran scmx max scm from=$&tc0 to=$&tc1
meas tran scmf find scm at=$&tc1
meas tran scmn min scm from=$&tc0 to=$&tc1
meas tran mcm0 find mcm at=$&tc0
meas tran mcmx max mcm from=$&tc0 to=$&tc1
meas tran mcmf find mcm at=$&tc1
meas tran mcmn min mcm from=$&tc0 to=$&tc1
let us_sha = (scmf - scmn)/(scmx - scmf)
let us_sha = (us_sha + 1e-4 + abs(us_sha - 1e-4))/2
let us_mdac = (mcmf - mcmn)/(mcmx - mcmf)
let us_mdac = (us_mdac + 1e-4 + abs(us_mdac - 1e-4))/2
let cm_sha = pmdeg(us_sha)
let cm_mdac = pmdeg(us_mdac)
echo "cm_pm_sha_deg = $&cm_sha"
echo "cm_pm_mdac_deg = $&cm_mdac"
let cm_pm_deg = (cm_sha + cm_mdac - abs(cm_sha - cm_mdac))/2
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
