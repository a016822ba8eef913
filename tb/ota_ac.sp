* ota_ac: OTA gain over the residue swing, headroom, common mode, unity-gain frequency
* ----------------------------------------------------------------------------
* ota_ac.sp: OTA gain, headroom and common mode over the residue swing
* ----------------------------------------------------------------------------
* The SC CMFB has no DC path, so every figure comes from a transient that runs
* the real preset, refresh and sense. Each amplification phase holds one
* residue, from r = -1 to +1 in steps of 1/8, and the gain of each segment is
* the step of the differential output over the step of the summing-node error.

.param vfs    = {0.5/7}
.param vsmall = 0.0014
.param tper   = 1u
.param thalf  = 500n
.param tnov   = 2n

* ---------------------------------------------------------------- supplies
VDDA  vdda   0      pwl(0 0 200n {vdd})
VDDO  vdda   vddo   0
VCMS  vcmsrc 0      {vcm}
RVCM  vcmsrc vcm    50

* ---------------------------------------------------------------- bias
* IB1 feeds the OTA, IB2 and IB3 land on OTA-sized diodes
XBIAS vdda 0 pd ibias ib2 ib3 vcmi rdy bias
XDB2  ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
XDB3  ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u

* ---------------------------------------------------------------- controls
* the bias starts with the supply and raises RDY before 1 us; then each cycle
* samples (OTA P2) and amplifies (OTA P1) for 500 ns, twice the converter's
* phase, so that the slow tail of a full-scale step has settled when the
* static gain is read
VPD   pd    0 0
VP2   p2    0 pulse(0 {vdd} {1u+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VP1   p1    0 pulse(0 {vdd} {1u+thalf+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VRS   rst   0 pulse(0 {vdd} {1u+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VRSB  rstb  0 pulse({vdd} 0 {1u+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VAMP  amp   0 pulse(0 {vdd} {1u+thalf+tnov} 1n 1n {thalf-2*tnov-1n} {tper})
VAMPB ampb  0 pulse({vdd} 0 {1u+thalf+tnov} 1n 1n {thalf-2*tnov-1n} {tper})

* residue drive: zero in cycles 0 to 3, r = -1 to +1 in cycles 4 to 20, and
* a small step 300 ns into the amplification of cycle 21. Each level is set
* once the feedback capacitors have closed and cleared once the outputs are
* shorted, so the open-loop OTA never sees it.
VDRV  drv   0 pwl(0 0
+ {1u+4*tper+thalf+tnov}    0 {1u+4*tper+thalf+tnov+1n}    {-1*vfs}     {1u+5*tper+tnov+1n}    {-1*vfs}     {1u+5*tper+tnov+2n}    0
+ {1u+5*tper+thalf+tnov}    0 {1u+5*tper+thalf+tnov+1n}    {-0.875*vfs} {1u+6*tper+tnov+1n}    {-0.875*vfs} {1u+6*tper+tnov+2n}    0
+ {1u+6*tper+thalf+tnov}    0 {1u+6*tper+thalf+tnov+1n}    {-0.75*vfs}  {1u+7*tper+tnov+1n}    {-0.75*vfs}  {1u+7*tper+tnov+2n}    0
+ {1u+7*tper+thalf+tnov}    0 {1u+7*tper+thalf+tnov+1n}    {-0.625*vfs} {1u+8*tper+tnov+1n}    {-0.625*vfs} {1u+8*tper+tnov+2n}    0
+ {1u+8*tper+thalf+tnov}    0 {1u+8*tper+thalf+tnov+1n}    {-0.5*vfs}   {1u+9*tper+tnov+1n}    {-0.5*vfs}   {1u+9*tper+tnov+2n}    0
+ {1u+9*tper+thalf+tnov}    0 {1u+9*tper+thalf+tnov+1n}    {-0.375*vfs} {1u+10*tper+tnov+1n}   {-0.375*vfs} {1u+10*tper+tnov+2n}   0
+ {1u+10*tper+thalf+tnov}   0 {1u+10*tper+thalf+tnov+1n}   {-0.25*vfs}  {1u+11*tper+tnov+1n}   {-0.25*vfs}  {1u+11*tper+tnov+2n}   0
+ {1u+11*tper+thalf+tnov}   0 {1u+11*tper+thalf+tnov+1n}   {-0.125*vfs} {1u+12*tper+tnov+1n}   {-0.125*vfs} {1u+12*tper+tnov+2n}   0
+ {1u+12*tper+thalf+tnov}   0 {1u+12*tper+thalf+tnov+1n}   {0*vfs}      {1u+13*tper+tnov+1n}   {0*vfs}      {1u+13*tper+tnov+2n}   0
+ {1u+13*tper+thalf+tnov}   0 {1u+13*tper+thalf+tnov+1n}   {0.125*vfs}  {1u+14*tper+tnov+1n}   {0.125*vfs}  {1u+14*tper+tnov+2n}   0
+ {1u+14*tper+thalf+tnov}   0 {1u+14*tper+thalf+tnov+1n}   {0.25*vfs}   {1u+15*tper+tnov+1n}   {0.25*vfs}   {1u+15*tper+tnov+2n}   0
+ {1u+15*tper+thalf+tnov}   0 {1u+15*tper+thalf+tnov+1n}   {0.375*vfs}  {1u+16*tper+tnov+1n}   {0.375*vfs}  {1u+16*tper+tnov+2n}   0
+ {1u+16*tper+thalf+tnov}   0 {1u+16*tper+thalf+tnov+1n}   {0.5*vfs}    {1u+17*tper+tnov+1n}   {0.5*vfs}    {1u+17*tper+tnov+2n}   0
+ {1u+17*tper+thalf+tnov}   0 {1u+17*tper+thalf+tnov+1n}   {0.625*vfs}  {1u+18*tper+tnov+1n}   {0.625*vfs}  {1u+18*tper+tnov+2n}   0
+ {1u+18*tper+thalf+tnov}   0 {1u+18*tper+thalf+tnov+1n}   {0.75*vfs}   {1u+19*tper+tnov+1n}   {0.75*vfs}   {1u+19*tper+tnov+2n}   0
+ {1u+19*tper+thalf+tnov}   0 {1u+19*tper+thalf+tnov+1n}   {0.875*vfs}  {1u+20*tper+tnov+1n}   {0.875*vfs}  {1u+20*tper+tnov+2n}   0
+ {1u+20*tper+thalf+tnov}   0 {1u+20*tper+thalf+tnov+1n}   {1*vfs}      {1u+21*tper+tnov+1n}   {1*vfs}      {1u+21*tper+tnov+2n}   0
+ {1u+21*tper+thalf+300n} 0 {1u+21*tper+thalf+301n} {vsmall})
EDP   dp    vcm drv 0  0.5
EDN   dn    vcm drv 0 -0.5

XOTA  vddo 0 sump sumn outp outn vcm ibias p1 p2 pd rdy ota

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

* outputs shorted while sampling, as in the MDAC
XSHN  outp rst  outn 0    sg13_lv_nmos w=20u l=0.13u
XSHP  outp rstb outn vdda sg13_lv_pmos w=40u l=0.13u

* ---------------------------------------------------------------- output load
* next stage samples on 8 unit capacitors, 14 comparators add 1.1 pF
* (about 80 fF an input at fast_hot, tb/cmp_load.sp)
XCKP  outp 0 cparasitic c=1.1p
XCKN  outn 0 cparasitic c=1.1p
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
* The probes name the schematic's devices. arnad/ota_bench.py runs this deck
* with each moved to the netlist's instance of the same model, gate, bulk and
* drain-source pair, because an extraction renames and splits the devices.
save v(outp) v(outn) v(sump) v(sumn) v(vcm) i(vdda) i(vddo)
+ @n.xota.xm0.nsg13_lv_pmos[vds] @n.xota.xm0.nsg13_lv_pmos[vdss]
+ @n.xota.xm1a.nsg13_lv_pmos[vds] @n.xota.xm1a.nsg13_lv_pmos[vdss]
+ @n.xota.xm1b.nsg13_lv_pmos[vds] @n.xota.xm1b.nsg13_lv_pmos[vdss]
+ @n.xota.xm2a.nsg13_lv_pmos[vds] @n.xota.xm2a.nsg13_lv_pmos[vdss]
+ @n.xota.xm2b.nsg13_lv_pmos[vds] @n.xota.xm2b.nsg13_lv_pmos[vdss]
+ @n.xota.xm3a.nsg13_lv_pmos[vds] @n.xota.xm3a.nsg13_lv_pmos[vdss]
+ @n.xota.xm3b.nsg13_lv_pmos[vds] @n.xota.xm3b.nsg13_lv_pmos[vdss]
+ @n.xota.xm9a.nsg13_lv_pmos[vds] @n.xota.xm9a.nsg13_lv_pmos[vdss]
+ @n.xota.xm9b.nsg13_lv_pmos[vds] @n.xota.xm9b.nsg13_lv_pmos[vdss]
+ @n.xota.xm5a.nsg13_lv_nmos[vds] @n.xota.xm5a.nsg13_lv_nmos[vdss]
+ @n.xota.xm5b.nsg13_lv_nmos[vds] @n.xota.xm5b.nsg13_lv_nmos[vdss]
+ @n.xota.xm7a.nsg13_lv_nmos[vds] @n.xota.xm7a.nsg13_lv_nmos[vdss]
+ @n.xota.xm7b.nsg13_lv_nmos[vds] @n.xota.xm7b.nsg13_lv_nmos[vdss]
+ @n.xota.xm11a.nsg13_lv_nmos[vds] @n.xota.xm11a.nsg13_lv_nmos[vdss]
+ @n.xota.xm11b.nsg13_lv_nmos[vds] @n.xota.xm11b.nsg13_lv_nmos[vdss]
tran 0.2n 23u

let vo = v(outp) - v(outn)
let vs = v(sump) - v(sumn)
let vocm = (v(outp) + v(outn))/2 - v(vcm)
let failed = 0

* ---------------------------------------------------------------- residue points
* read 5 ns before each amplification phase closes
let npts = 17
let vo_r = unitvec(npts)
let vs_r = unitvec(npts)
let cm_r = unitvec(npts)
let k = 0
while k lt npts
  let tk = 1u + (k + 5)*1u - 5n
  let probe = 1e9
  meas tran probe find vo at=$&tk
  let vo_r[k] = probe
  let failed = failed + (probe gt 1e8)
  let probe = 1e9
  meas tran probe find vs at=$&tk
  let vs_r[k] = probe
  let failed = failed + (probe gt 1e8)
  let probe = 1e9
  meas tran probe find vocm at=$&tk
  let cm_r[k] = probe
  let failed = failed + (probe gt 1e8)
  let k = k + 1
end

* ---------------------------------------------------------------- gain
* incremental gain of each segment; the smallest is the figure
let seg_db = unitvec(npts - 1)
let k = 0
while k lt npts - 1
  let seg_db[k] = 20*log10(abs((vo_r[k+1] - vo_r[k])/(vs_r[k+1] - vs_r[k])))
  let va = vo_r[k]
  let vb = vo_r[k+1]
  let gk = seg_db[k]
  echo "segment from $&va to $&vb V: $&gk dB"
  let k = k + 1
end
let gain_db = vecmin(seg_db)
let gain_mid_db = 20*log10(abs((vo_r[9] - vo_r[7])/(vs_r[9] - vs_r[7])))
let swing_lo_v = vo_r[0]
let swing_hi_v = vo_r[npts - 1]

* ---------------------------------------------------------------- common mode
let cm_abs = abs(cm_r)
let out_cm_err_mv = 1000*vecmax(cm_abs)
let out_cm_mv = 0
let k = 0
while k lt npts
  if abs(cm_r[k]) ge vecmax(cm_abs)
    let out_cm_mv = 1000*cm_r[k]
  end
  let k = k + 1
end

* ---------------------------------------------------------------- headroom
* Vds - Vdsat of every signal-path device at every residue point
let hr_min_mv = 1e9
set hr_dev = none
set unit = _mv
let hr_xm0   = abs(@n.xota.xm0.nsg13_lv_pmos[vds]) - abs(@n.xota.xm0.nsg13_lv_pmos[vdss])
let hr_xm1a  = abs(@n.xota.xm1a.nsg13_lv_pmos[vds]) - abs(@n.xota.xm1a.nsg13_lv_pmos[vdss])
let hr_xm1b  = abs(@n.xota.xm1b.nsg13_lv_pmos[vds]) - abs(@n.xota.xm1b.nsg13_lv_pmos[vdss])
let hr_xm2a  = abs(@n.xota.xm2a.nsg13_lv_pmos[vds]) - abs(@n.xota.xm2a.nsg13_lv_pmos[vdss])
let hr_xm2b  = abs(@n.xota.xm2b.nsg13_lv_pmos[vds]) - abs(@n.xota.xm2b.nsg13_lv_pmos[vdss])
let hr_xm3a  = abs(@n.xota.xm3a.nsg13_lv_pmos[vds]) - abs(@n.xota.xm3a.nsg13_lv_pmos[vdss])
let hr_xm3b  = abs(@n.xota.xm3b.nsg13_lv_pmos[vds]) - abs(@n.xota.xm3b.nsg13_lv_pmos[vdss])
let hr_xm5a  = abs(@n.xota.xm5a.nsg13_lv_nmos[vds]) - abs(@n.xota.xm5a.nsg13_lv_nmos[vdss])
let hr_xm5b  = abs(@n.xota.xm5b.nsg13_lv_nmos[vds]) - abs(@n.xota.xm5b.nsg13_lv_nmos[vdss])
let hr_xm7a  = abs(@n.xota.xm7a.nsg13_lv_nmos[vds]) - abs(@n.xota.xm7a.nsg13_lv_nmos[vdss])
let hr_xm7b  = abs(@n.xota.xm7b.nsg13_lv_nmos[vds]) - abs(@n.xota.xm7b.nsg13_lv_nmos[vdss])
let hr_xm9a  = abs(@n.xota.xm9a.nsg13_lv_pmos[vds]) - abs(@n.xota.xm9a.nsg13_lv_pmos[vdss])
let hr_xm9b  = abs(@n.xota.xm9b.nsg13_lv_pmos[vds]) - abs(@n.xota.xm9b.nsg13_lv_pmos[vdss])
let hr_xm11a = abs(@n.xota.xm11a.nsg13_lv_nmos[vds]) - abs(@n.xota.xm11a.nsg13_lv_nmos[vdss])
let hr_xm11b = abs(@n.xota.xm11b.nsg13_lv_nmos[vds]) - abs(@n.xota.xm11b.nsg13_lv_nmos[vdss])
foreach dev xm0 xm1a xm1b xm2a xm2b xm3a xm3b xm5a xm5b xm7a xm7b xm9a xm9b xm11a xm11b
  let hr_dev_mv = 1e9
  let k = 0
  while k lt npts
    let tk = 1u + (k + 5)*1u - 5n
    let probe = 1e9
    meas tran probe find hr_$dev at=$&tk
    let failed = failed + (probe gt 1e8)
    if 1000*probe lt hr_dev_mv
      let hr_dev_mv = 1000*probe
    end
    let k = k + 1
  end
  echo "hr_$dev$unit = $&hr_dev_mv"
  if hr_dev_mv lt hr_min_mv
    let hr_min_mv = hr_dev_mv
    set hr_dev = $dev
  end
end

* ---------------------------------------------------------------- unity-gain frequency
* feedback factor from the summing-node kick, loop time constant from 10-90 %
let tstep = 1u + 21*1u + 800n
let tfin  = 1u + 22*1u - 5n
let tkick = tstep + 3n
let vs0 = 1e9
let vskick = 1e9
let vo0 = 1e9
let vof = 1e9
let t10 = 1e9
let t90 = 1e9
meas tran vs0 find vs at=$&tstep
meas tran vskick max vs from=$&tstep to=$&tkick
meas tran vo0 find vo at=$&tstep
meas tran vof find vo at=$&tfin
let v10 = vo0 + 0.1*(vof - vo0)
let v90 = vo0 + 0.9*(vof - vo0)
meas tran t10 when vo=$&v10 cross=1 from=$&tstep
meas tran t90 when vo=$&v90 cross=1 from=$&tstep
let failed = failed + (vs0 gt 1e8) + (vskick gt 1e8) + (vo0 gt 1e8) + (vof gt 1e8)
let failed = failed + (t10 gt 1e8) + (t90 gt 1e8)
let beta = (vskick - vs0)/(7*0.0014)
let tau = (t90 - t10)/2.197
let ugf_mhz = 1e-6/(2*pi*tau*beta)

* ---------------------------------------------------------------- supply current
* OTA alone, over one cycle at r = 0
let ta = 1u + 12*1u
let tb = 1u + 13*1u
let iavg = 1e9
let ibench = 1e9
meas tran iavg avg i(vddo) from=$&ta to=$&tb
meas tran ibench avg i(vdda) from=$&ta to=$&tb
let failed = failed + (iavg gt 1e8) + (ibench gt 1e8)
let idd_ua = 1e6*iavg
let idd_bench_ua = -1e6*ibench

* ---------------------------------------------------------------- figures
* a failed measurement prints no figure, so the row fails
if failed gt 0
  echo "ota_ac: $&failed measurements failed, no figures"
else
  echo "gain_db = $&gain_db"
  echo "gain_mid_db = $&gain_mid_db"
  echo "swing_lo_v = $&swing_lo_v"
  echo "swing_hi_v = $&swing_hi_v"
  echo "hr_min_mv = $&hr_min_mv"
  echo "worst headroom in $hr_dev"
  echo "out_cm_err_mv = $&out_cm_err_mv"
  echo "out_cm_mv = $&out_cm_mv"
  echo "beta = $&beta"
  echo "ugf_mhz = $&ugf_mhz"
  echo "idd_ua = $&idd_ua"
  echo "idd_bench_ua = $&idd_bench_ua"
end
.endc
.end
