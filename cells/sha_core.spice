* ---------------------------------------------------------------------------
* sha_core.spice: flip-around sample-and-hold switches and capacitors
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Logic gates, minimum length
* ---------------------------------------------------------------------------
.subckt sha_inv A Y VDD VSS wn=0.3u wp=0.6u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends sha_inv

* NOR2 driver, low while PD is high
.subckt sha_nor2 PD A Y VDD VSS wn=0.3u wp=1u
XMP1 MID PD VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMP2 Y   A  MID VDD sg13_lv_pmos w={wp} l=0.13u
XMN1 Y   PD VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMN2 Y   A  VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends sha_nor2

* NAND2 driver, high while PDB is low
.subckt sha_nand2 PDB A Y VDD VSS wn=0.6u wp=0.6u
XMP1 Y   PDB VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMP2 Y   A   VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN1 Y   PDB MID VSS sg13_lv_nmos w={wn} l=0.13u
XMN2 MID A   VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends sha_nand2

.subckt sha_tg A B GN GP VDD VSS wn=1u wp=2u l=0.13u
XMN A GN B VSS sg13_lv_nmos w={wn} l={l}
XMP A GP B VDD sg13_lv_pmos w={wp} l={l}
.ends sha_tg

* ---------------------------------------------------------------------------
* Bootstrapped input switch
* ---------------------------------------------------------------------------
* A transmission gate nearly closes at mid-rail at slow_cold (80 kOhm for a
* 1/2 um gate at 0.54 V), so an input TG would need millimetres of width for
* an on-resistance flat to tens of ohms. The bootstrapped NMOS holds Vgs near 0.9 VDD and its
* on-resistance moves by about 20 % over the input range (body effect only).
* While ON is low the gate sits at VSS and the boost capacitor charges to VDD.
.subckt sha_boot IN OUT ON OFF VDD VSS
* 20 um: 60 to 73 ohm over 0.32 to 0.76 V at slow_cold
XMS IN GATE OUT VSS sg13_lv_nmos w=20u l=0.13u

XMBOT BOOTN OFF  VSS   VSS   sg13_lv_nmos w=1u l=0.13u
XMTOP BOOTP GATE VDD   BOOTP sg13_lv_pmos w=1u l=0.13u
XMIN  BOOTN GATE IN    VSS   sg13_lv_nmos w=2u l=0.13u
XMLFT GATE  SEL  BOOTP BOOTP sg13_lv_pmos w=2u l=0.13u
XMPRE SEL   ON   VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u
XMSEL SEL   ON   BOOTN VSS   sg13_lv_nmos w=1u l=0.13u

* gate discharge, cascoded because the gate reaches VDD plus the input
XMCAS GATE VDD DIS VSS sg13_lv_nmos w=2u l=0.13u
XMDIS DIS  OFF VSS VSS sg13_lv_nmos w=2u l=0.13u

* 608 fF against about 60 fF on the gate
XCB1 BOOTP BOOTN cap_cmim w=10u l=10u
XCB2 BOOTP BOOTN cap_cmim w=10u l=10u
XCB3 BOOTP BOOTN cap_cmim w=10u l=10u
XCB4 BOOTP BOOTN cap_cmim w=10u l=10u

* wire loads, local
XWG  GATE  VSS cparasitic c=1f
XWS  SEL   VSS cparasitic c=1f
.ends sha_boot

* ---------------------------------------------------------------------------
* Sample-and-hold core
* ---------------------------------------------------------------------------
.subckt sha_core VDDD VSS VINP VINN SUMP SUMN OUTP OUTN VCMI P1 P1E P2 PD

* power-down
XPDB  PD   PDB VDDD VSS  sha_inv
XHEAD VDDG PD  VDDD VDDD sg13_lv_pmos w=1u l=0.13u
* rail clamp: the gated rail rests at VSS, not at a leakage level
XCLMP VDDG PD  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* phase buffers on the gated rail
XI1A  P1  P1B  VDDG VSS sha_inv
XI1B  P1B P1D  VDDG VSS sha_inv
XI1EA P1E P1EB VDDG VSS sha_inv
XI2A  P2  P2B  VDDG VSS sha_inv
XI2B  P2B P2D  VDDG VSS sha_inv

* Switch drivers on the ungated rail. The input and short switches open in
* power-down. The top-plate and flip switches close instead, so the summing
* nodes sit at VCMI (held at VSS by the bias) and the bottom plates at the
* OTA outputs, and no capacitor plate floats.
XDTN PD  P1B  TRKN  VDDD VSS sha_nor2  wn=0.6u wp=2u
XDTP PDB P1D  TRKP  VDDD VSS sha_nand2 wn=1.2u wp=1.2u
XDSN PD  P1B  SHTN  VDDD VSS sha_nor2  wn=0.6u wp=2u
XDSP PDB P1D  SHTP  VDDD VSS sha_nand2 wn=2u wp=1.2u
XDEN PDB P1EB TOPN  VDDD VSS sha_nand2
XDFN PDB P2B  FLIPN VDDD VSS sha_nand2 wn=1.2u wp=1u
XDFP PD  P2D  FLIPP VDDD VSS sha_nor2  wn=0.6u wp=2.4u

* input switches
XBP VINP BOTP TRKN TRKP VDDD VSS sha_boot
XBN VINN BOTN TRKN TRKP VDDD VSS sha_boot

* Top plates to VCMI. VCMI sits 0.34 to 0.43 V above VSS (PMOS input
* pair), so a short NMOS alone is used: 1 kOhm at slow_cold, about 1 fC of
* common-mode charge.
XTOPP SUMP TOPN VCMI VSS sg13_lv_nmos w=4u l=0.13u
XTOPN SUMN TOPN VCMI VSS sg13_lv_nmos w=4u l=0.13u

* flip to the output, 1.6 kOhm at slow_cold, pole near 600 MHz
XFLPP BOTP OUTP FLIPN FLIPP VDDD VSS sha_tg wn=10u wp=20u l=0.3u
XFLPN BOTN OUTN FLIPN FLIPP VDDD VSS sha_tg wn=10u wp=20u l=0.3u

* Outputs shorted while tracking. The open-loop OTA would otherwise hold the
* last output, and the hold phase would slew from it.
XSHRT OUTP OUTN SHTN SHTP VDDD VSS sha_tg wn=20u wp=40u l=0.3u

* sampling capacitors, 8 x 152 fF per side
XCP1 SUMP BOTP cap_cmim w=10u l=10u
XCP2 SUMP BOTP cap_cmim w=10u l=10u
XCP3 SUMP BOTP cap_cmim w=10u l=10u
XCP4 SUMP BOTP cap_cmim w=10u l=10u
XCP5 SUMP BOTP cap_cmim w=10u l=10u
XCP6 SUMP BOTP cap_cmim w=10u l=10u
XCP7 SUMP BOTP cap_cmim w=10u l=10u
XCP8 SUMP BOTP cap_cmim w=10u l=10u
XCN1 SUMN BOTN cap_cmim w=10u l=10u
XCN2 SUMN BOTN cap_cmim w=10u l=10u
XCN3 SUMN BOTN cap_cmim w=10u l=10u
XCN4 SUMN BOTN cap_cmim w=10u l=10u
XCN5 SUMN BOTN cap_cmim w=10u l=10u
XCN6 SUMN BOTN cap_cmim w=10u l=10u
XCN7 SUMN BOTN cap_cmim w=10u l=10u
XCN8 SUMN BOTN cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* signal nodes between the two capacitor arrays
XWSP SUMP  VSS cparasitic c=20f
XWSN SUMN  VSS cparasitic c=20f
XWOP OUTP  VSS cparasitic c=20f
XWON OUTN  VSS cparasitic c=20f
XWBP BOTP  VSS cparasitic c=15f
XWBN BOTN  VSS cparasitic c=15f

* phase lines crossing the block, about 200 um each
XWP1 P1    VSS cparasitic c=20f
XWPE P1E   VSS cparasitic c=20f
XWP2 P2    VSS cparasitic c=20f

* power-down line along the driver row
XWPD PDB   VSS cparasitic c=5f

* buffer outputs beside their drivers
XWB1 P1B   VSS cparasitic c=2f
XWB2 P1D   VSS cparasitic c=2f
XWB3 P1EB  VSS cparasitic c=2f
XWB4 P2B   VSS cparasitic c=2f
XWB5 P2D   VSS cparasitic c=2f

* switch-driver lines to both halves
XWTN TRKN  VSS cparasitic c=5f
XWTP TRKP  VSS cparasitic c=5f
XWEN TOPN  VSS cparasitic c=5f
XWFN FLIPN VSS cparasitic c=5f
XWFP FLIPP VSS cparasitic c=5f

* short switch, local
XWHN SHTN  VSS cparasitic c=2f
XWHP SHTP  VSS cparasitic c=2f
.ends sha_core
