* ----------------------------------------------------------------------------
* ota.spice: two-stage Miller OTA with switched-capacitor CMFB
* ----------------------------------------------------------------------------
.subckt ota VDDA VSS INP INN OUTP OUTN VCM IBIAS P1 P2 PD RDY

* ---------------------------------------------------------------- supply cut
* 40 um header: about 15 mV at 0.65 mA, the one path from VDDA to every branch
XHD   VDDI  PD    VDDA VDDA sg13_lv_pmos w=40u l=0.13u ng=8

* ---------------------------------------------------------------- bias
XB0   IBIAS IBIAS VSS  VSS  sg13_lv_nmos w=2u   l=1u
XB1   VBP   IBIAS VSS  VSS  sg13_lv_nmos w=2u   l=1u
XB2   VBP   VBP   VDDI VDDI sg13_lv_pmos w=4u   l=0.5u
* NMOS cascode gate: replica of M5 over 0.2 V of resistor drop
XB4   VCN   VBP   VDDI VDDI sg13_lv_pmos w=4u   l=0.5u
XB5   VCN   VCN   NCR  VSS  sg13_lv_nmos w=8u   l=0.5u
XRCN  NCR   VSS   VSS  rppd w=1u l=77u
* PMOS cascode gate: replica of M3 under 0.3 V of resistor drop
XRCP  VDDI  PCR   VSS  rppd w=1u l=105u
XB8   VCP   VCP   PCR  VDDI sg13_lv_pmos w=8u   l=0.5u
XB9   VCP   IBIAS VSS  VSS  sg13_lv_nmos w=2u   l=1u

* ---------------------------------------------------------------- stage 1
* folded cascode, so the gate level of stage 2 is free of the input stack
XM0   TAIL  VBP   VDDI VDDI sg13_lv_pmos w=88u l=0.5u  ng=8
* 22 x IBIAS tail; wide short pair near gm/Id 15 for gm1 against Cc
XM1A  FA    INP   TAIL TAIL sg13_lv_pmos w=64u l=0.25u ng=8
XM1B  FB    INN   TAIL TAIL sg13_lv_pmos w=64u l=0.25u ng=8
* 40 uA folded branches; sinks carry half the tail plus that
XM2A  PA    VBP   VDDI VDDI sg13_lv_pmos w=16u l=0.5u  ng=2
XM2B  PB    VBP   VDDI VDDI sg13_lv_pmos w=16u l=0.5u  ng=2
XM3A  X1A   VCP   PA   VDDI sg13_lv_pmos w=32u l=0.5u  ng=4
XM3B  X1B   VCP   PB   VDDI sg13_lv_pmos w=32u l=0.5u  ng=4
XM5A  X1A   VCN   FA   VSS  sg13_lv_nmos w=32u l=0.5u  ng=4
XM5B  X1B   VCN   FB   VSS  sg13_lv_nmos w=32u l=0.5u  ng=4
XM7A  FA    VBL   VSS  VSS  sg13_lv_nmos w=60u l=1u    ng=8
XM7B  FB    VBL   VSS  VSS  sg13_lv_nmos w=60u l=1u    ng=8

* ---------------------------------------------------------------- stage 2
* 150 uA per side; 28 um holds X1 below the PMOS cascode limit at fast_hot
XM9A  OUTP  X1A   VDDI VDDI sg13_lv_pmos w=28u l=0.3u  ng=4
XM9B  OUTN  X1B   VDDI VDDI sg13_lv_pmos w=28u l=0.3u  ng=4
XM11A OUTP  IBIAS VSS  VSS  sg13_lv_nmos w=30u l=1u    ng=6
XM11B OUTN  IBIAS VSS  VSS  sg13_lv_nmos w=30u l=1u    ng=6

* ---------------------------------------------------------------- compensation
* 3 pF for noise; 1.5 kOhm is twice 1/gm2, so the zero sits in the left half
* plane near the loop crossover and lifts the margin at the SHA feedback factor
XCCA  X1A   ZA    cap_cmim w=44.7u l=44.7u
XCCB  X1B   ZB    cap_cmim w=44.7u l=44.7u
XRZA  ZA    OUTP  VSS rppd w=2u l=11.5u
XRZB  ZB    OUTN  VSS rppd w=2u l=11.5u

* ---------------------------------------------------------------- CMFB control
* The sink bias is a diode fed by a fixed and a CMFB-steered PMOS, so a high
* output common mode lowers the sink current and the loop stays negative.
XD0   VBL   VBL   VSS  VSS  sg13_lv_nmos w=8u  l=1u
XDF   VBL   VBP   VDDI VDDI sg13_lv_pmos w=4u  l=0.5u
XDC   VBL   VC    VDDI VDDI sg13_lv_pmos w=4u  l=0.5u
* running bias of the CMFB, a replica of XDC at its nominal current
XCB0  VCB   VCB   VDDI VDDI sg13_lv_pmos w=4u  l=0.5u
XCB1  VCB   IBIAS VSS  VSS  sg13_lv_nmos w=2u  l=1u

* ---------------------------------------------------------------- CMFB capacitors
XCSA  STA   VC    cap_cmim w=11.5u l=11.5u
XCSB  STB   VC    cap_cmim w=11.5u l=11.5u
XCRA  RTA   RBA   cap_cmim w=11.5u l=11.5u
XCRB  RTB   RBB   cap_cmim w=11.5u l=11.5u

* ---------------------------------------------------------------- switch control
* PRE holds the CMFB preset while the bias starts (PD low, RDY low)
XL0   PRN   PD    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL1   PRE   RDY   PRN  VDDA sg13_lv_pmos w=0.6u l=0.13u
XL2   PRE   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL3   PRE   RDY   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL4   PREB  PRE   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL5   PREB  PRE   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
* refresh phase R = P1 or PRE
XL6   RFN   P1    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL7   RB    PRE   RFN  VDDA sg13_lv_pmos w=0.6u l=0.13u
XL8   RB    P1    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL9   RB    PRE   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL10  R     RB    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL11  R     RB    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
* ACT = RDY and not PD closes the sense path
XL14  ACN   PD    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL15  ACT   PRE   ACN  VDDA sg13_lv_pmos w=0.6u l=0.13u
XL16  ACT   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL17  ACT   PRE   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL18  ACTB  ACT   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL19  ACTB  ACT   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
* sense phase S = P2 and ACT
XL12  P2B   P2    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL13  P2B   P2    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL20  SEN   P2B   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL21  S     ACTB  SEN  VDDA sg13_lv_pmos w=0.6u l=0.13u
XL22  S     P2B   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL23  S     ACTB  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL24  SB    S     VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL25  SB    S     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------- CMFB switches
* refresh: Cr between VCM and VCB
XSA1N RTA   R     VCM  VSS  sg13_lv_nmos w=0.5u l=0.13u
XSA1P RTA   RB    VCM  VDDA sg13_lv_pmos w=1u   l=0.13u
XSA2N RBA   R     VCB  VSS  sg13_lv_nmos w=0.5u l=0.13u
XSA2P RBA   RB    VCB  VDDA sg13_lv_pmos w=1u   l=0.13u
XSB1N RTB   R     VCM  VSS  sg13_lv_nmos w=0.5u l=0.13u
XSB1P RTB   RB    VCM  VDDA sg13_lv_pmos w=1u   l=0.13u
XSB2N RBB   R     VCB  VSS  sg13_lv_nmos w=0.5u l=0.13u
XSB2P RBB   RB    VCB  VDDA sg13_lv_pmos w=1u   l=0.13u
* sense: Cr across output and VC (Cr equals Cs for fast refresh)
XSA3N RTA   S     OUTP VSS  sg13_lv_nmos w=0.5u l=0.13u
XSA3P RTA   SB    OUTP VDDA sg13_lv_pmos w=1u   l=0.13u
XSA4N RBA   S     VC   VSS  sg13_lv_nmos w=0.5u l=0.13u
XSA4P RBA   SB    VC   VDDA sg13_lv_pmos w=1u   l=0.13u
XSB3N RTB   S     OUTN VSS  sg13_lv_nmos w=0.5u l=0.13u
XSB3P RTB   SB    OUTN VDDA sg13_lv_pmos w=1u   l=0.13u
XSB4N RBB   S     VC   VSS  sg13_lv_nmos w=0.5u l=0.13u
XSB4P RBB   SB    VC   VDDA sg13_lv_pmos w=1u   l=0.13u
* sense capacitors follow the outputs while active
XSS1N STA   ACT   OUTP VSS  sg13_lv_nmos w=1u   l=0.13u
XSS1P STA   ACTB  OUTP VDDA sg13_lv_pmos w=2u   l=0.13u
XSS2N STB   ACT   OUTN VSS  sg13_lv_nmos w=1u   l=0.13u
XSS2P STB   ACTB  OUTN VDDA sg13_lv_pmos w=2u   l=0.13u
* preset: sense capacitors and outputs to VCM, VC to VCB. The sense
* capacitors take VCM on their own switches, so the charge is exact even
* while the starting OTA pulls its outputs away.
XSS3N STA   PRE   VCM  VSS  sg13_lv_nmos w=0.5u l=0.13u
XSS3P STA   PREB  VCM  VDDA sg13_lv_pmos w=1u   l=0.13u
XSS4N STB   PRE   VCM  VSS  sg13_lv_nmos w=0.5u l=0.13u
XSS4P STB   PREB  VCM  VDDA sg13_lv_pmos w=1u   l=0.13u
XSP1N OUTP  PRE   VCM  VSS  sg13_lv_nmos w=1u   l=0.13u
XSP1P OUTP  PREB  VCM  VDDA sg13_lv_pmos w=2u   l=0.13u
XSP2N OUTN  PRE   VCM  VSS  sg13_lv_nmos w=1u   l=0.13u
XSP2P OUTN  PREB  VCM  VDDA sg13_lv_pmos w=2u   l=0.13u
XSP3N VC    PRE   VCB  VSS  sg13_lv_nmos w=0.5u l=0.13u
XSP3P VC    PREB  VCB  VDDA sg13_lv_pmos w=1u   l=0.13u

* ---------------------------------------------------------------- power-down clamps
XPD0  IBIAS PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD1  VBL   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD2  X1A   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD3  X1B   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

.ends ota
