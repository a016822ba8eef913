* ----------------------------------------------------------------------------
* bias.spice: constant-gm bias, start-up, VCMI replica, ready flag
* ----------------------------------------------------------------------------
.subckt bias VDDA VSS PD IB1 IB2 IB3 VCMI RDY

* ---------------------------------------------------------------- power-down control
XI0P  PDB   PD    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XI0N  PDB   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------- constant-gm core
* K = 4 and RS = 7.8 kOhm: 10 uA per branch at typical
XMPA  VBN   VBP   VDDA VDDA sg13_lv_pmos w=8u  l=1u
XMPB  VBP   VBP   VDDA VDDA sg13_lv_pmos w=8u  l=1u
XMN1  VBN   VBN   SA   VSS  sg13_lv_nmos w=4u  l=1u
XMN2  VBP   VBN   SR   VSS  sg13_lv_nmos w=16u l=1u ng=4
XRS   SR    SB    VSS  rppd w=1u l=30u
XCA   SA    PDB   VSS  VSS  sg13_lv_nmos w=2u  l=0.13u
XCB   SB    PDB   VSS  VSS  sg13_lv_nmos w=2u  l=0.13u

* ---------------------------------------------------------------- start-up
* a weak pull-up holds SU high until VBN rises, and SU pulls VBP down
XSU1  SU    PD    VDDA VDDA sg13_lv_pmos w=0.3u l=8u
XSU2  SU    VBN   VSS  VSS  sg13_lv_nmos w=2u  l=1u
XSU3  VBP   SU    VSS  VSS  sg13_lv_nmos w=1u  l=0.13u
XSU4  SU    PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------- power-down clamps
XPD1  VBP   PDB   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XPD2  VBN   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------- outputs
XO1   IB1   VBP   VDDA VDDA sg13_lv_pmos w=8u  l=1u
XO2   IB2   VBP   VDDA VDDA sg13_lv_pmos w=8u  l=1u
XO3   IB3   VBP   VDDA VDDA sg13_lv_pmos w=8u  l=1u

* ---------------------------------------------------------------- VCMI replica
* one OTA input device at its own current density under a drop that tracks
* the tail's saturation voltage (constant-gm current through rppd)
* The header cuts the branch so that VCMI can rest at VSS in power-down. Its
* 4 to 6 mV at 11 uA is taken off XRT (1.7 squares), which keeps VCMI within
* 1 mV of the unheaded replica at every corner.
XHR   TH    PD    VDDA VDDA sg13_lv_pmos w=4u  l=0.13u
XRT   TH    TR    VSS  rppd w=1u l=113.3u
XMR1  VCMI  VCMI  TR   TR   sg13_lv_pmos w=6u  l=0.25u
XMRN  VCMI  VBN   SV   VSS  sg13_lv_nmos w=4u  l=1u
XCV   SV    PDB   VSS  VSS  sg13_lv_nmos w=2u  l=0.13u
XCVD  VCMI  VSS   cap_cmim w=36u l=36u
* VCMI and every top plate at VSS in power-down
XPD3  VCMI  PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------- ready flag
* a copy of the core current into 120 kOhm and 3 pF crosses the inverter
* about 0.3 us after the currents are up, once VCB in each OTA has settled
XOR   RD    VBP   VDDA VDDA sg13_lv_pmos w=8u  l=1u
XRD   RD    VSS   VSS  rppd w=0.5u l=231u
XCRD  RD    VSS   cap_cmim w=44.7u l=44.7u
XR1P  RDN   RD    VDDA VDDA sg13_lv_pmos w=0.3u l=1u
XR1N  RDN   RD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XR2A  RDY2  PD    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XR2B  RDY   RDN   RDY2 VDDA sg13_lv_pmos w=0.6u l=0.13u
XR2C  RDY   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XR2D  RDY   RDN   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------- wire loads
* RDY runs to the clock generator and the three OTAs
XWRY  RDY   VSS   cparasitic c=20f
XWPB  PDB   VSS   cparasitic c=2f
XWSU  SU    VSS   cparasitic c=1f
XWRN  RDN   VSS   cparasitic c=1f

.ends bias
