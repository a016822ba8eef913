* ---------------------------------------------------------------------------
* mdac_array.spice: merged-capacitor MDAC array, switches and decode
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Logic gates, minimum length
* ---------------------------------------------------------------------------
.subckt mdac_inv A Y VDD VSS wn=0.3u wp=0.6u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends mdac_inv

.subckt mdac_nand2 A B Y VDD VSS wn=0.6u wp=0.5u
XMP1 Y   A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMP2 Y   B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN1 Y   A MID VSS sg13_lv_nmos w={wn} l=0.13u
XMN2 MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends mdac_nand2

.subckt mdac_nand3 A B C Y VDD VSS wn=0.9u wp=0.5u
XMP1 Y    A VDD  VDD sg13_lv_pmos w={wp} l=0.13u
XMP2 Y    B VDD  VDD sg13_lv_pmos w={wp} l=0.13u
XMP3 Y    C VDD  VDD sg13_lv_pmos w={wp} l=0.13u
XMN1 Y    A MID1 VSS sg13_lv_nmos w={wn} l=0.13u
XMN2 MID1 B MID2 VSS sg13_lv_nmos w={wn} l=0.13u
XMN3 MID2 C VSS  VSS sg13_lv_nmos w={wn} l=0.13u
.ends mdac_nand3

* NOR2 driver, low while PD is high
.subckt mdac_nor2 PD A Y VDD VSS wn=0.3u wp=1u
XMP1 MID PD VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMP2 Y   A  MID VDD sg13_lv_pmos w={wp} l=0.13u
XMN1 Y   PD VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMN2 Y   A  VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends mdac_nor2

* NAND2 driver, high while PDB is low
.subckt mdac_pnand2 PDB A Y VDD VSS wn=0.6u wp=0.6u
XMP1 Y   PDB VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMP2 Y   A   VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN1 Y   PDB MID VSS sg13_lv_nmos w={wn} l=0.13u
XMN2 MID A   VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends mdac_pnand2

* Transmission gate. At slow_cold a 1/2 um gate of minimum length shows
* 80 kOhm at mid-rail, against 13 kOhm at 0.3 um, so the switches that see
* VCM-level signals use 0.3 um.
.subckt mdac_tg A B GN GP VDD VSS wn=2u wp=4u l=0.3u
XMN A GN B VSS sg13_lv_nmos w={wn} l={l}
XMP A GP B VDD sg13_lv_pmos w={wp} l={l}
.ends mdac_tg

* ---------------------------------------------------------------------------
* MDAC array
* ---------------------------------------------------------------------------
.subckt mdac_array VDDD VSS VINP VINN SUMP SUMN OUTP OUTN VREFP VREFN VCM VCMI
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 PS PSE PA PD

* power-down
XPDB  PD   PDB VDDD VSS  mdac_inv
XHEAD VDDG PD  VDDD VDDD sg13_lv_pmos w=1u l=0.13u
* rail clamp: the gated rail rests at VSS, not at a leakage level
XCLMP VDDG PD  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* phase buffers on the gated rail
XISA PS  PSB  VDDG VSS mdac_inv
XISB PSB PSD  VDDG VSS mdac_inv
XIEA PSE PSEB VDDG VSS mdac_inv
XIAA PA  PAB  VDDG VSS mdac_inv
XIAB PAB PAD  VDDG VSS mdac_inv wn=0.6u wp=1.2u

* code inverters
XIT1  T1  T1B  VDDG VSS mdac_inv
XIT2  T2  T2B  VDDG VSS mdac_inv
XIT3  T3  T3B  VDDG VSS mdac_inv
XIT4  T4  T4B  VDDG VSS mdac_inv
XIT5  T5  T5B  VDDG VSS mdac_inv
XIT6  T6  T6B  VDDG VSS mdac_inv
XIT7  T7  T7B  VDDG VSS mdac_inv
XIT8  T8  T8B  VDDG VSS mdac_inv
XIT9  T9  T9B  VDDG VSS mdac_inv
XIT10 T10 T10B VDDG VSS mdac_inv
XIT11 T11 T11B VDDG VSS mdac_inv
XIT12 T12 T12B VDDG VSS mdac_inv
XIT13 T13 T13B VDDG VSS mdac_inv
XIT14 T14 T14B VDDG VSS mdac_inv

* Decode of merged capacitor k from a = T(2k-1) and b = T(2k):
* VREFP when b, VCM when a and not b, VREFN when neither. A bubble with b
* but not a selects VREFP alone, so two references never meet.
XDH1 PAD T2      HX1 VDDG VSS mdac_nand2
XDM1 PAD T1 T2B  MX1 VDDG VSS mdac_nand3
XDL1 PAD T1B T2B LX1 VDDG VSS mdac_nand3
XYH1 HX1         HY1 VDDG VSS mdac_inv
XYM1 MX1         MY1 VDDG VSS mdac_inv
XYL1 LX1         LY1 VDDG VSS mdac_inv

XDH2 PAD T4      HX2 VDDG VSS mdac_nand2
XDM2 PAD T3 T4B  MX2 VDDG VSS mdac_nand3
XDL2 PAD T3B T4B LX2 VDDG VSS mdac_nand3
XYH2 HX2         HY2 VDDG VSS mdac_inv
XYM2 MX2         MY2 VDDG VSS mdac_inv
XYL2 LX2         LY2 VDDG VSS mdac_inv

XDH3 PAD T6      HX3 VDDG VSS mdac_nand2
XDM3 PAD T5 T6B  MX3 VDDG VSS mdac_nand3
XDL3 PAD T5B T6B LX3 VDDG VSS mdac_nand3
XYH3 HX3         HY3 VDDG VSS mdac_inv
XYM3 MX3         MY3 VDDG VSS mdac_inv
XYL3 LX3         LY3 VDDG VSS mdac_inv

XDH4 PAD T8      HX4 VDDG VSS mdac_nand2
XDM4 PAD T7 T8B  MX4 VDDG VSS mdac_nand3
XDL4 PAD T7B T8B LX4 VDDG VSS mdac_nand3
XYH4 HX4         HY4 VDDG VSS mdac_inv
XYM4 MX4         MY4 VDDG VSS mdac_inv
XYL4 LX4         LY4 VDDG VSS mdac_inv

XDH5 PAD T10      HX5 VDDG VSS mdac_nand2
XDM5 PAD T9 T10B  MX5 VDDG VSS mdac_nand3
XDL5 PAD T9B T10B LX5 VDDG VSS mdac_nand3
XYH5 HX5          HY5 VDDG VSS mdac_inv
XYM5 MX5          MY5 VDDG VSS mdac_inv
XYL5 LX5          LY5 VDDG VSS mdac_inv

XDH6 PAD T12       HX6 VDDG VSS mdac_nand2
XDM6 PAD T11 T12B  MX6 VDDG VSS mdac_nand3
XDL6 PAD T11B T12B LX6 VDDG VSS mdac_nand3
XYH6 HX6           HY6 VDDG VSS mdac_inv
XYM6 MX6           MY6 VDDG VSS mdac_inv
XYL6 LX6           LY6 VDDG VSS mdac_inv

XDH7 PAD T14       HX7 VDDG VSS mdac_nand2
XDM7 PAD T13 T14B  MX7 VDDG VSS mdac_nand3
XDL7 PAD T13B T14B LX7 VDDG VSS mdac_nand3
XYH7 HX7           HY7 VDDG VSS mdac_inv
XYM7 MX7           MY7 VDDG VSS mdac_inv
XYL7 LX7           LY7 VDDG VSS mdac_inv

* Reference switch drivers on the ungated rail. In power-down the VREFP and
* VREFN switches open and the VCM switches close, so the bottom plates sit at
* VCM and every open reference switch sees a negative gate-source voltage.
XNH1 PD  HX1 HN1 VDDD VSS mdac_nor2
XPH1 PDB HY1 HP1 VDDD VSS mdac_pnand2
XNM1 PDB MX1 MN1 VDDD VSS mdac_pnand2
XPM1 PD  MY1 MP1 VDDD VSS mdac_nor2
XNL1 PD  LX1 LN1 VDDD VSS mdac_nor2
XPL1 PDB LY1 LP1 VDDD VSS mdac_pnand2

XNH2 PD  HX2 HN2 VDDD VSS mdac_nor2
XPH2 PDB HY2 HP2 VDDD VSS mdac_pnand2
XNM2 PDB MX2 MN2 VDDD VSS mdac_pnand2
XPM2 PD  MY2 MP2 VDDD VSS mdac_nor2
XNL2 PD  LX2 LN2 VDDD VSS mdac_nor2
XPL2 PDB LY2 LP2 VDDD VSS mdac_pnand2

XNH3 PD  HX3 HN3 VDDD VSS mdac_nor2
XPH3 PDB HY3 HP3 VDDD VSS mdac_pnand2
XNM3 PDB MX3 MN3 VDDD VSS mdac_pnand2
XPM3 PD  MY3 MP3 VDDD VSS mdac_nor2
XNL3 PD  LX3 LN3 VDDD VSS mdac_nor2
XPL3 PDB LY3 LP3 VDDD VSS mdac_pnand2

XNH4 PD  HX4 HN4 VDDD VSS mdac_nor2
XPH4 PDB HY4 HP4 VDDD VSS mdac_pnand2
XNM4 PDB MX4 MN4 VDDD VSS mdac_pnand2
XPM4 PD  MY4 MP4 VDDD VSS mdac_nor2
XNL4 PD  LX4 LN4 VDDD VSS mdac_nor2
XPL4 PDB LY4 LP4 VDDD VSS mdac_pnand2

XNH5 PD  HX5 HN5 VDDD VSS mdac_nor2
XPH5 PDB HY5 HP5 VDDD VSS mdac_pnand2
XNM5 PDB MX5 MN5 VDDD VSS mdac_pnand2
XPM5 PD  MY5 MP5 VDDD VSS mdac_nor2
XNL5 PD  LX5 LN5 VDDD VSS mdac_nor2
XPL5 PDB LY5 LP5 VDDD VSS mdac_pnand2

XNH6 PD  HX6 HN6 VDDD VSS mdac_nor2
XPH6 PDB HY6 HP6 VDDD VSS mdac_pnand2
XNM6 PDB MX6 MN6 VDDD VSS mdac_pnand2
XPM6 PD  MY6 MP6 VDDD VSS mdac_nor2
XNL6 PD  LX6 LN6 VDDD VSS mdac_nor2
XPL6 PDB LY6 LP6 VDDD VSS mdac_pnand2

XNH7 PD  HX7 HN7 VDDD VSS mdac_nor2
XPH7 PDB HY7 HP7 VDDD VSS mdac_pnand2
XNM7 PDB MX7 MN7 VDDD VSS mdac_pnand2
XPM7 PD  MY7 MP7 VDDD VSS mdac_nor2
XNL7 PD  LX7 LN7 VDDD VSS mdac_nor2
XPL7 PDB LY7 LP7 VDDD VSS mdac_pnand2

* Phase switch drivers on the ungated rail. The top-plate and feedback
* switches close in power-down, so the summing nodes sit at VCMI (held at VSS
* by the bias) and the feedback capacitor at the OTA output.
XNS PD  PSB  SMPN VDDD VSS mdac_nor2   wn=1u wp=4u
XPS PDB PSD  SMPP VDDD VSS mdac_pnand2 wn=4u wp=3u
XNX PD  PSB  SHTN VDDD VSS mdac_nor2   wn=0.6u wp=2u
XPX PDB PSD  SHTP VDDD VSS mdac_pnand2 wn=2u wp=1.2u
XNE PDB PSEB TOPN VDDD VSS mdac_pnand2
XNA PDB PAB  FBN  VDDD VSS mdac_pnand2
XPA PD  PAD  FBP  VDDD VSS mdac_nor2

* input switches, 5 kOhm at slow_cold, 0.8 ns with one unit
XSP1 VINP BP1 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSP2 VINP BP2 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSP3 VINP BP3 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSP4 VINP BP4 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSP5 VINP BP5 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSP6 VINP BP6 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSP7 VINP BP7 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSP8 VINP BP8 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u

XSN1 VINN BN1 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSN2 VINN BN2 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSN3 VINN BN3 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSN4 VINN BN4 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSN5 VINN BN5 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSN6 VINN BN6 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSN7 VINN BN7 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u
XSN8 VINN BN8 SMPN SMPP VDDD VSS mdac_tg wn=3u wp=6u

* reference switches, mirrored on the negative side
XRPH1 VREFP BP1 HN1 HP1 VDDD VSS mdac_tg
XRPM1 VCM   BP1 MN1 MP1 VDDD VSS mdac_tg
XRPL1 VREFN BP1 LN1 LP1 VDDD VSS mdac_tg
XRNH1 VREFN BN1 HN1 HP1 VDDD VSS mdac_tg
XRNM1 VCM   BN1 MN1 MP1 VDDD VSS mdac_tg
XRNL1 VREFP BN1 LN1 LP1 VDDD VSS mdac_tg

XRPH2 VREFP BP2 HN2 HP2 VDDD VSS mdac_tg
XRPM2 VCM   BP2 MN2 MP2 VDDD VSS mdac_tg
XRPL2 VREFN BP2 LN2 LP2 VDDD VSS mdac_tg
XRNH2 VREFN BN2 HN2 HP2 VDDD VSS mdac_tg
XRNM2 VCM   BN2 MN2 MP2 VDDD VSS mdac_tg
XRNL2 VREFP BN2 LN2 LP2 VDDD VSS mdac_tg

XRPH3 VREFP BP3 HN3 HP3 VDDD VSS mdac_tg
XRPM3 VCM   BP3 MN3 MP3 VDDD VSS mdac_tg
XRPL3 VREFN BP3 LN3 LP3 VDDD VSS mdac_tg
XRNH3 VREFN BN3 HN3 HP3 VDDD VSS mdac_tg
XRNM3 VCM   BN3 MN3 MP3 VDDD VSS mdac_tg
XRNL3 VREFP BN3 LN3 LP3 VDDD VSS mdac_tg

XRPH4 VREFP BP4 HN4 HP4 VDDD VSS mdac_tg
XRPM4 VCM   BP4 MN4 MP4 VDDD VSS mdac_tg
XRPL4 VREFN BP4 LN4 LP4 VDDD VSS mdac_tg
XRNH4 VREFN BN4 HN4 HP4 VDDD VSS mdac_tg
XRNM4 VCM   BN4 MN4 MP4 VDDD VSS mdac_tg
XRNL4 VREFP BN4 LN4 LP4 VDDD VSS mdac_tg

XRPH5 VREFP BP5 HN5 HP5 VDDD VSS mdac_tg
XRPM5 VCM   BP5 MN5 MP5 VDDD VSS mdac_tg
XRPL5 VREFN BP5 LN5 LP5 VDDD VSS mdac_tg
XRNH5 VREFN BN5 HN5 HP5 VDDD VSS mdac_tg
XRNM5 VCM   BN5 MN5 MP5 VDDD VSS mdac_tg
XRNL5 VREFP BN5 LN5 LP5 VDDD VSS mdac_tg

XRPH6 VREFP BP6 HN6 HP6 VDDD VSS mdac_tg
XRPM6 VCM   BP6 MN6 MP6 VDDD VSS mdac_tg
XRPL6 VREFN BP6 LN6 LP6 VDDD VSS mdac_tg
XRNH6 VREFN BN6 HN6 HP6 VDDD VSS mdac_tg
XRNM6 VCM   BN6 MN6 MP6 VDDD VSS mdac_tg
XRNL6 VREFP BN6 LN6 LP6 VDDD VSS mdac_tg

XRPH7 VREFP BP7 HN7 HP7 VDDD VSS mdac_tg
XRPM7 VCM   BP7 MN7 MP7 VDDD VSS mdac_tg
XRPL7 VREFN BP7 LN7 LP7 VDDD VSS mdac_tg
XRNH7 VREFN BN7 HN7 HP7 VDDD VSS mdac_tg
XRNM7 VCM   BN7 MN7 MP7 VDDD VSS mdac_tg
XRNL7 VREFP BN7 LN7 LP7 VDDD VSS mdac_tg

* feedback capacitor to the output
XFBP BP8 OUTP FBN FBP VDDD VSS mdac_tg wn=4u wp=8u
XFBN BN8 OUTN FBN FBP VDDD VSS mdac_tg wn=4u wp=8u

* Top plates to VCMI. VCMI sits 0.34 to 0.43 V above VSS (PMOS input
* pair), so a short NMOS alone is used: 2 kOhm at slow_cold.
XTOPP SUMP TOPN VCMI VSS sg13_lv_nmos w=2u l=0.13u
XTOPN SUMN TOPN VCMI VSS sg13_lv_nmos w=2u l=0.13u

* Outputs shorted while sampling. The open-loop OTA would otherwise hold the
* last residue, and the amplification would slew from it. A 2/4 um short
* left 0.117 % of settling error at slow_cold, this one 0.074 %.
XSHRT OUTP OUTN SHTN SHTP VDDD VSS mdac_tg wn=20u wp=40u

* unit capacitors, 10 x 10 um, 152 fF
XCP1 SUMP BP1 cap_cmim w=10u l=10u
XCP2 SUMP BP2 cap_cmim w=10u l=10u
XCP3 SUMP BP3 cap_cmim w=10u l=10u
XCP4 SUMP BP4 cap_cmim w=10u l=10u
XCP5 SUMP BP5 cap_cmim w=10u l=10u
XCP6 SUMP BP6 cap_cmim w=10u l=10u
XCP7 SUMP BP7 cap_cmim w=10u l=10u
XCP8 SUMP BP8 cap_cmim w=10u l=10u

XCN1 SUMN BN1 cap_cmim w=10u l=10u
XCN2 SUMN BN2 cap_cmim w=10u l=10u
XCN3 SUMN BN3 cap_cmim w=10u l=10u
XCN4 SUMN BN4 cap_cmim w=10u l=10u
XCN5 SUMN BN5 cap_cmim w=10u l=10u
XCN6 SUMN BN6 cap_cmim w=10u l=10u
XCN7 SUMN BN7 cap_cmim w=10u l=10u
XCN8 SUMN BN8 cap_cmim w=10u l=10u

.ends mdac_array
