* ----------------------------------------------------------------------------
* ota.spice: two-stage Miller OTA with switched-capacitor CMFB
* ----------------------------------------------------------------------------
.subckt ota VDDA VSS INP INN OUTP OUTN VCM IBIAS P1 P2 PD RDY

* ---------------------------------------------------------------- supply cut
* 180/0.2 um header: 20 mV at 1.08 V and 85 C, where every millivolt of VDDI
* is headroom for the output swing. At 0.2 um a PMOS leaks a quarter of what
* it does at 0.13 um per unit of drive, which keeps power-down current low.
XHD   VDDI  PD    VDDA VDDA sg13_lv_pmos w=180u l=0.2u ng=18

* ---------------------------------------------------------------- bias
* IBIAS lands on a 2.5 um diode, so the 42 um stage-2 sinks take 16.8 x
* IBIAS (about 245 uA at typ) at 80 % of the density of a 2 um diode: their
* Vdsat fits the output swing at 1.08 V and 85 C. The other mirrors follow.
XB0   IBIAS IBIAS VSS  VSS  sg13_lv_nmos w=2.5u l=1u
XB1   VBP   IBIAS VSS  VSS  sg13_lv_nmos w=2.5u l=1u
XB2   VBP   VBP   VDDI VDDI sg13_lv_pmos w=4u   l=0.5u
* folding sources on their own diode, at a quarter of the tail's density
XB1Q  VBQ   IBIAS VSS  VSS  sg13_lv_nmos w=2.5u l=1u
XB3   VBQ   VBQ   VDDI VDDI sg13_lv_pmos w=16u  l=0.5u
* NMOS cascode gate: replica of M5 over a 1.1/1 um NMOS with its gate at VCN.
* Its drop follows the Vdsat of M7 over corners, which puts the folding nodes
* at 0.19 V at slow_cold and 0.29 V at 1.08 V and 85 C with fast devices; a
* resistor's drop grew with the bias current and left M5 no room at 85 C.
XB4   VCN   VBP   VDDI VDDI sg13_lv_pmos w=4u   l=0.5u
XB5   VCN   VCN   NCR  VSS  sg13_lv_nmos w=8u   l=1u
XB6   NCR   VCN   VSS  VSS  sg13_lv_nmos w=1.1u l=1u
* PMOS cascode gate: a diode at 12 times the density of M3 under a small
* resistor drop, so the headroom of M2 follows its own Vdsat over corners
XRCP  VDDI  PCR   VSS  rppd w=1u l=19u
XB8   VCP   VCP   PCR  VDDI sg13_lv_pmos w=2u   l=0.5u
XB9   VCP   IBIAS VSS  VSS  sg13_lv_nmos w=2.5u l=1u

* ---------------------------------------------------------------- stage 1
* folded cascode, so the gate level of stage 2 is free of the input stack
XM0   TAIL  VBP   VDDI VDDI sg13_lv_pmos w=88u  l=0.5u  ng=8
* 22 x IBIAS tail; wide short pair near gm/Id 15 for gm1 against Cc
XM1A  FA    INP   TAIL TAIL sg13_lv_pmos w=64u  l=0.25u ng=8
XM1B  FB    INN   TAIL TAIL sg13_lv_pmos w=64u  l=0.25u ng=8
* 4 x IBIAS folded branches near weak inversion, for headroom at fast_hot
XM2A  PA    VBQ   VDDI VDDI sg13_lv_pmos w=64u  l=0.5u  ng=8
XM2B  PB    VBQ   VDDI VDDI sg13_lv_pmos w=64u  l=0.5u  ng=8
XM3A  X1A   VCP   PA   VDDI sg13_lv_pmos w=96u  l=0.5u  ng=8
XM3B  X1B   VCP   PB   VDDI sg13_lv_pmos w=96u  l=0.5u  ng=8
* long NMOS cascodes and sinks: the NMOS side sets the stage-1 gain
XM5A  X1A   VCN   FA   VSS  sg13_lv_nmos w=64u  l=1u    ng=8
XM5B  X1B   VCN   FB   VSS  sg13_lv_nmos w=64u  l=1u    ng=8
XM7A  FA    VBL   VSS  VSS  sg13_lv_nmos w=120u l=2u    ng=12
XM7B  FB    VBL   VSS  VSS  sg13_lv_nmos w=120u l=2u    ng=12

* ---------------------------------------------------------------- stage 2
* 245 uA per side at typ: gm2 keeps the second pole clear of the SHA's
* crossover with the drawn X1 wiring at slow_cold. The 48 um width sets
* X1 = VDDI - Vsg9 between the cascodes' limits: high enough over FA for M5
* at 1.08 V and 85 C, low enough under PA for M3 at fast_hot.
XM9A  OUTP  X1A   VDDI VDDI sg13_lv_pmos w=48u  l=0.3u  ng=4
XM9B  OUTN  X1B   VDDI VDDI sg13_lv_pmos w=48u  l=0.3u  ng=4
XM11A OUTP  IBIAS VSS  VSS  sg13_lv_nmos w=42u  l=1u    ng=6
XM11B OUTN  IBIAS VSS  VSS  sg13_lv_nmos w=42u  l=1u    ng=6

* ---------------------------------------------------------------- stage-1 reset
* X1A and X1B are shorted while the outputs are, in the sense phase. Without
* it the outputs' short pulls X1 through Cc by 0.4 V against the last
* residue, the input pair's drains follow by 13 mV, and the gate charge that
* this moves onto the summing nodes left 0.6 % of the last residue in the next.
XX1N  X1A   S     X1B  VSS  sg13_lv_nmos w=1u   l=0.13u
XX1P  X1A   SB    X1B  VDDA sg13_lv_pmos w=2u   l=0.13u

* ---------------------------------------------------------------- compensation
* 3 pF for noise; 1.5 kOhm, about three times 1/gm2, puts the zero in the
* left half plane below the loop crossover and lifts the margin at the SHA
* feedback factor. On copies of the drawn OTA's extraction 1.8 kOhm lost 5 to
* 12 deg.
XCCA  X1A   ZA    cap_cmim w=44.7u l=44.7u
XCCB  X1B   ZB    cap_cmim w=44.7u l=44.7u
XRZA  ZA    OUTP  VSS rppd w=2u l=11.5u
XRZB  ZB    OUTN  VSS rppd w=2u l=11.5u

* ---------------------------------------------------------------- CMFB control
* The sink bias is a diode fed by a fixed and a CMFB-steered PMOS, so a high
* output common mode lowers the sink current and the loop stays negative.
XD0   VBL   VBL   VSS  VSS  sg13_lv_nmos w=16u  l=2u
XDF   VBL   VBP   VDDI VDDI sg13_lv_pmos w=4u   l=0.5u
XDC   VBL   VC    VDDI VDDI sg13_lv_pmos w=8u   l=1u

* ---------------------------------------------------------------- CMFB reference
* Cr is refreshed between VCM and VCB, so the output common mode settles at
* VCM + VC - VCB. While running, VCB is the gate of a diode that carries the
* current of a copy of XDC at VC, so VCB equals VC and the common mode is
* exactly VCM. During the preset VC is tied to VCB, which closes that copy on
* itself, so the diode then takes IBIAS instead (the open-loop estimate).
XCB0  VCB   VCB   VDDI VDDI sg13_lv_pmos w=8u   l=1u
XCB1  NCB   IBIAS VSS  VSS  sg13_lv_nmos w=2.5u l=1u
XCB2  VCB   PRE   NCB  VSS  sg13_lv_nmos w=1u   l=0.13u
* The copy's mirror is cascoded from VCN and its input sits at one NMOS Vgs,
* so the copy and the diode see the same drain levels. A plain mirror left
* VCB 9 mV off VC at fast_hot, and a stacked cascode starved XCC0 at slow_cold.
XCC0  NCK   VC    VDDI VDDI sg13_lv_pmos w=8u   l=1u
XCC4  NCK   VCN   NCC  VSS  sg13_lv_nmos w=8u   l=1u
XCC1  NCC   NCK   VSS  VSS  sg13_lv_nmos w=4u   l=2u
XCC2  NCD   NCK   VSS  VSS  sg13_lv_nmos w=4u   l=2u
XCC5  NCM   VCN   NCD  VSS  sg13_lv_nmos w=8u   l=1u
XCC3  VCB   ACT   NCM  VSS  sg13_lv_nmos w=1u   l=0.13u

* ---------------------------------------------------------------- CMFB capacitors
* VC's side on the top plates: the driven plates below shield it from the
* switch-control lines, whose coupled charge shifts the common mode
XCSA  VC    STA   cap_cmim w=11.5u l=11.5u
XCSB  VC    STB   cap_cmim w=11.5u l=11.5u
XCRA  RBA   RTA   cap_cmim w=11.5u l=11.5u
XCRB  RBB   RTB   cap_cmim w=11.5u l=11.5u

* ---------------------------------------------------------------- switch control
* PRE holds the CMFB preset while the bias starts (PD low, RDY low)
XL0   PRN   PD    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL1   PRE   RDY   PRN  VDDA sg13_lv_pmos w=0.6u l=0.13u
XL2   PRE   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL3   PRE   RDY   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL4   PREB  PRE   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL5   PREB  PRE   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
* refresh phase R = (P1 and ACT) or PRE, so no refresh switch meets a
* power-down clamp while the clock runs
XL6   P1A   P1    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL7   P1A   ACT   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL8   P1A   P1    RFN  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL9   RFN   ACT   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL10  R     P1A   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL11  R     PREB  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL28  R     P1A   RFM  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL29  RFM   PREB  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XL30  RB    R     VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL31  RB    R     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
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
* TIE = not RDY ties VC to VCB in power-down as well as in the preset
XL26  TIE   RDY   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XL27  TIE   RDY   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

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
XSP3N VC    TIE   VCB  VSS  sg13_lv_nmos w=0.5u l=0.13u
XSP3P VC    RDY   VCB  VDDA sg13_lv_pmos w=1u   l=0.13u

* ---------------------------------------------------------------- power-down clamps
* With PD high every node sits at VSS: the rail is clamped, and each bias,
* cascode, signal and capacitor node is tied, so no node is held by leakage
* alone. VC follows VCB through the TIE switch.
XPD0  IBIAS PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD1  VBL   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD2  X1A   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD3  X1B   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD4  VDDI  PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD5  OUTP  PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD6  OUTN  PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD7  VBP   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD8  VBQ   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD9  VCN   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD10 VCP   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD11 TAIL  PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD12 FA    PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD13 FB    PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD14 PA    PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD15 PB    PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD16 VCB   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD17 NCC   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD18 STA   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD19 STB   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD20 RTA   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD21 RBA   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD22 RTB   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD23 RBB   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD24 NCB   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD25 NCM   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD26 SEN   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD27 NCK   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD28 NCD   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XPD29 NCR   PD    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

.ends ota
