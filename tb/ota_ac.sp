* ota_ac: OTA open-loop gain, unity-gain frequency and headroom in the MDAC amplification
* ----------------------------------------------------------------------------
* ota_ac.sp: OTA gain, unity-gain frequency, headroom, supply current
* ----------------------------------------------------------------------------
* The SC CMFB has no DC path, so every figure comes from a transient that runs
* the real preset and refresh: gain from the summing-node error of two residues
* of opposite sign, unity-gain frequency from the small-step time constant.

.param vbig  = 0.0286
.param vsmall = 0.0014
.param tper  = 500n
.param thalf = 250n
.param tnov  = 2n

* ---------------------------------------------------------------- supplies
VDDA  vdda   0      pwl(0 0 200n {vdd})
VCMS  vcmsrc 0      {vcm}
RVCM  vcmsrc vcm    50

* ---------------------------------------------------------------- bias
* IB1 feeds the OTA, IB2 and IB3 land on OTA-sized diodes
XBIAS vdda 0 pd ibias ib2 ib3 vcmi rdy bias
XDB2  ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
XDB3  ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u

* ---------------------------------------------------------------- controls
* the bias starts with the supply and raises RDY before 1 us; then each cycle
* samples for 250 ns (OTA P2) and amplifies for 250 ns (OTA P1)
VPD   pd    0 0
VP2   p2    0 pulse(0 {vdd} {1u+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VP1   p1    0 pulse(0 {vdd} {1u+thalf+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VRS   rst   0 pulse(0 {vdd} {1u+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VRSB  rstb  0 pulse({vdd} 0 {1u+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VAMP  amp   0 pulse(0 {vdd} {1u+thalf+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VAMPB ampb  0 pulse({vdd} 0 {1u+thalf+tnov} 1n 1n {thalf-2*tnov-1n} {tper})

* residue drive: zero in cycles 1 to 3, +big in 4, -big in 5, and a small
* step 100 ns into the amplification of cycle 6
VDRV  drv   0 pwl(0 0 {1u+3*tper+thalf} 0 {1u+3*tper+thalf+1n} {vbig}
+                 {1u+4*tper} {vbig} {1u+4*tper+1n} 0
+                 {1u+4*tper+thalf} 0 {1u+4*tper+thalf+1n} {-vbig}
+                 {1u+5*tper} {-vbig} {1u+5*tper+1n} 0
+                 {1u+5*tper+thalf+100n} 0 {1u+5*tper+thalf+101n} {vsmall})
EDP   dp    vcm drv 0  0.5
EDN   dn    vcm drv 0 -0.5

XOTA  vdda 0 sump sumn outp outn vcm ibias p1 p2 pd rdy ota

* ---------------------------------------------------------------- summing nodes
* seven input capacitors and one feedback capacitor per side, 100 fF of wiring
XCIP1 dp sump cap_cmim w=10u l=10u
XCIP2 dp sump cap_cmim w=10u l=10u
XCIP3 dp sump cap_cmim w=10u l=10u
XCIP4 dp sump cap_cmim w=10u l=10u
XCIP5 dp sump cap_cmim w=10u l=10u
XCIP6 dp sump cap_cmim w=10u l=10u
XCIP7 dp sump cap_cmim w=10u l=10u
XCIN1 dn sumn cap_cmim w=10u l=10u
XCIN2 dn sumn cap_cmim w=10u l=10u
XCIN3 dn sumn cap_cmim w=10u l=10u
XCIN4 dn sumn cap_cmim w=10u l=10u
XCIN5 dn sumn cap_cmim w=10u l=10u
XCIN6 dn sumn cap_cmim w=10u l=10u
XCIN7 dn sumn cap_cmim w=10u l=10u
XCFP  cfp  sumn cap_cmim w=10u l=10u
XCFN  cfn  sump cap_cmim w=10u l=10u
XCWP  sump 0 cparasitic c=100f
XCWN  sumn 0 cparasitic c=100f

* top-plate reset to VCMI
XRPN  sump rst  vcmi 0    sg13_lv_nmos w=2u l=0.13u
XRPP  sump rstb vcmi vdda sg13_lv_pmos w=4u l=0.13u
XRNN  sumn rst  vcmi 0    sg13_lv_nmos w=2u l=0.13u
XRNP  sumn rstb vcmi vdda sg13_lv_pmos w=4u l=0.13u

* feedback capacitors sample VCM with the top plates, then close around the OTA
XFPN  cfp  rst  vcm  0    sg13_lv_nmos w=2u l=0.13u
XFPP  cfp  rstb vcm  vdda sg13_lv_pmos w=4u l=0.13u
XFNN  cfn  rst  vcm  0    sg13_lv_nmos w=2u l=0.13u
XFNP  cfn  rstb vcm  vdda sg13_lv_pmos w=4u l=0.13u
XAPN  cfp  amp  outp 0    sg13_lv_nmos w=4u l=0.13u
XAPP  cfp  ampb outp vdda sg13_lv_pmos w=8u l=0.13u
XANN  cfn  amp  outn 0    sg13_lv_nmos w=4u l=0.13u
XANP  cfn  ampb outn vdda sg13_lv_pmos w=8u l=0.13u

* ---------------------------------------------------------------- output load
* next stage samples on 8 unit capacitors, 14 comparators add 140 fF
XCKP  outp 0 cparasitic c=140f
XCKN  outn 0 cparasitic c=140f
XLP1  outp vcm cap_cmim w=10u l=10u
XLP2  outp vcm cap_cmim w=10u l=10u
XLP3  outp vcm cap_cmim w=10u l=10u
XLP4  outp vcm cap_cmim w=10u l=10u
XLP5  outp vcm cap_cmim w=10u l=10u
XLP6  outp vcm cap_cmim w=10u l=10u
XLP7  outp vcm cap_cmim w=10u l=10u
XLP8  outp vcm cap_cmim w=10u l=10u
XLN1  outn vcm cap_cmim w=10u l=10u
XLN2  outn vcm cap_cmim w=10u l=10u
XLN3  outn vcm cap_cmim w=10u l=10u
XLN4  outn vcm cap_cmim w=10u l=10u
XLN5  outn vcm cap_cmim w=10u l=10u
XLN6  outn vcm cap_cmim w=10u l=10u
XLN7  outn vcm cap_cmim w=10u l=10u
XLN8  outn vcm cap_cmim w=10u l=10u

.control
save v(outp) v(outn) v(sump) v(sumn) i(vdda)
+ @n.xota.xm0.nsg13_lv_pmos[vds]  @n.xota.xm0.nsg13_lv_pmos[vdss]
+ @n.xota.xm1a.nsg13_lv_pmos[vds] @n.xota.xm1a.nsg13_lv_pmos[vdss]
+ @n.xota.xm5a.nsg13_lv_nmos[vds] @n.xota.xm5a.nsg13_lv_nmos[vdss]
+ @n.xota.xm3a.nsg13_lv_pmos[vds] @n.xota.xm3a.nsg13_lv_pmos[vdss]
+ @n.xota.xm7a.nsg13_lv_nmos[vds] @n.xota.xm7a.nsg13_lv_nmos[vdss]
+ @n.xota.xm2a.nsg13_lv_pmos[vds] @n.xota.xm2a.nsg13_lv_pmos[vdss]
tran 0.2n 4.5u

let vo = v(outp) - v(outn)
let vs = v(sump) - v(sumn)
let vocm = (v(outp) + v(outn))/2

* ---------------------------------------------------------------- gain
* end of the two large residues, 3 ns before the phase closes
let tpos = 1u + 4*500n - 5n
let tneg = 1u + 5*500n - 5n
meas tran vop find vo at=$&tpos
meas tran von find vo at=$&tneg
meas tran vsp find vs at=$&tpos
meas tran vsn find vs at=$&tneg
let gain_db = 20*log10(abs((vop - von)/(vsp - vsn)))
echo "gain_db = $&gain_db"
echo "swing_dm_v = $&vop"

* ---------------------------------------------------------------- unity-gain frequency
* feedback factor from the summing-node kick, loop time constant from 10-90 %
let tstep = 1u + 5*500n + 350n
let tfin  = 1u + 6*500n - 5n
meas tran vs0 find vs at=$&tstep
let tkick = tstep + 3n
meas tran vskick max vs from=$&tstep to=$&tkick
meas tran vo0 find vo at=$&tstep
meas tran vof find vo at=$&tfin
let v10 = vo0 + 0.1*(vof - vo0)
let v90 = vo0 + 0.9*(vof - vo0)
meas tran t10 when vo=$&v10 cross=1 from=$&tstep
meas tran t90 when vo=$&v90 cross=1 from=$&tstep
let beta = (vskick - vs0)/(7*0.0014)
let tau = (t90 - t10)/2.197
let ugf_mhz = 1e-6/(2*pi*tau*beta)
echo "beta = $&beta"
echo "ugf_mhz = $&ugf_mhz"

* ---------------------------------------------------------------- headroom
* quiet amplification phase of cycle 3
let thr = 1u + 3*500n - 20n
meas tran m0d  find @n.xota.xm0.nsg13_lv_pmos[vds]   at=$&thr
meas tran m0s  find @n.xota.xm0.nsg13_lv_pmos[vdss]  at=$&thr
meas tran m1d  find @n.xota.xm1a.nsg13_lv_pmos[vds]  at=$&thr
meas tran m1s  find @n.xota.xm1a.nsg13_lv_pmos[vdss] at=$&thr
meas tran m5d  find @n.xota.xm5a.nsg13_lv_nmos[vds]  at=$&thr
meas tran m5s  find @n.xota.xm5a.nsg13_lv_nmos[vdss] at=$&thr
meas tran m3d  find @n.xota.xm3a.nsg13_lv_pmos[vds]  at=$&thr
meas tran m3s  find @n.xota.xm3a.nsg13_lv_pmos[vdss] at=$&thr
meas tran m7d  find @n.xota.xm7a.nsg13_lv_nmos[vds]  at=$&thr
meas tran m7s  find @n.xota.xm7a.nsg13_lv_nmos[vdss] at=$&thr
meas tran m2d  find @n.xota.xm2a.nsg13_lv_pmos[vds]  at=$&thr
meas tran m2s  find @n.xota.xm2a.nsg13_lv_pmos[vdss] at=$&thr
let hr_tail_mv = 1000*(abs(m0d) - abs(m0s))
let hr_pair_mv = 1000*(abs(m1d) - abs(m1s))
let hr_casn_mv = 1000*(abs(m5d) - abs(m5s))
let hr_casp_mv = 1000*(abs(m3d) - abs(m3s))
let hr_sink_mv = 1000*(abs(m7d) - abs(m7s))
let hr_src_mv  = 1000*(abs(m2d) - abs(m2s))
echo "hr_tail_mv = $&hr_tail_mv"
echo "hr_pair_mv = $&hr_pair_mv"
echo "hr_casn_mv = $&hr_casn_mv"
echo "hr_casp_mv = $&hr_casp_mv"
echo "hr_sink_mv = $&hr_sink_mv"
echo "hr_src_mv = $&hr_src_mv"
meas tran out_cm find vocm at=$&thr
echo "out_cm = $&out_cm"

* ---------------------------------------------------------------- supply current
let ta = 1u + 2*500n
let tb = 1u + 3*500n
meas tran iavg avg i(vdda) from=$&ta to=$&tb
let idd_ua = -1e6*iavg
echo "idd_ua = $&idd_ua"
.endc
.end
