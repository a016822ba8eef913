* ---------------------------------------------------------------------------
* clockgen.spice: three-edge non-overlapping phase generator
* ---------------------------------------------------------------------------
.subckt clockgen VDDD VSS CLK PD RDY P1 P1E P2 P2E CMPA CMPB

* ---------------------------------------------------------------------------
* Gated supply
* ---------------------------------------------------------------------------
* 3 um header; the whole generator draws 0.06 uA in power-down at fast_hot
XHEAD  vgated PD     VDDD   VDDD sg13_lv_pmos w=3u   l=0.13u
* rail clamp: the gated rail settles at VSS within nanoseconds, not milliseconds
XCLAMP vgated PD     VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

* clock input
XCK1   clk_n  CLK    vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XCK2   clk_n  CLK    VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XCK3   clk_p  clk_n  vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XCK4   clk_p  clk_n  VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* Start at the next rising edge after RDY
* ---------------------------------------------------------------------------
* enable1 = RDY & (clk_n | enable1): set while CLK is low, so P1 opens on the next rising edge.
* enable2 = RDY & (clk_p & enable1 | enable2): set during that first P1, so P2 never leads.
* RDY low clears both at once.
XEA1   enable1_n RDY       vgated VDDD sg13_lv_pmos w=0.3u  l=0.13u
XEA2   enable1_n clk_n     ea_p   VDDD sg13_lv_pmos w=0.3u  l=0.13u
XEA3   ea_p      enable1   vgated VDDD sg13_lv_pmos w=0.3u  l=0.13u
XEA4   enable1_n RDY       ea_n   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XEA5   ea_n      clk_n     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XEA6   ea_n      enable1   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XEA7   enable1   enable1_n vgated VDDD sg13_lv_pmos w=0.3u  l=0.13u
XEA8   enable1   enable1_n VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

XEB1   enable2_n RDY       vgated VDDD sg13_lv_pmos w=0.3u  l=0.13u
XEB2   eb_p      clk_p     vgated VDDD sg13_lv_pmos w=0.3u  l=0.13u
XEB3   eb_p      enable1   vgated VDDD sg13_lv_pmos w=0.3u  l=0.13u
XEB4   enable2_n enable2   eb_p   VDDD sg13_lv_pmos w=0.3u  l=0.13u
XEB5   enable2_n RDY       eb_n   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XEB6   eb_n      clk_p     eb_m   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XEB7   eb_m      enable1   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XEB8   eb_n      enable2   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XEB9   enable2   enable2_n vgated VDDD sg13_lv_pmos w=0.3u  l=0.13u
XEB10  enable2   enable2_n VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

* phase requests
XRQ1   request1_n clk_p   vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XRQ2   request1_n enable1 vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XRQ3   request1_n clk_p   rq1    VSS  sg13_lv_nmos w=0.6u l=0.13u
XRQ4   rq1        enable1 VSS    VSS  sg13_lv_nmos w=0.6u l=0.13u
XRQ5   request2_n clk_n   vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XRQ6   request2_n enable2 vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XRQ7   request2_n clk_n   rq2    VSS  sg13_lv_nmos w=0.6u l=0.13u
XRQ8   rq2        enable2 VSS    VSS  sg13_lv_nmos w=0.6u l=0.13u

* ---------------------------------------------------------------------------
* Delay lines
* ---------------------------------------------------------------------------
* Each line is an inverter into an rppd and cap_cmim section, so the delay
* follows RC more than the gates.

* late fall of Px: 47 kohm and 100 fF, lead 3.3 ns at fast_hot, 5.8 ns at slow_cold
XLA1   la1_a  request1_n vgated VDDD sg13_lv_pmos w=0.5u l=0.13u
XLA2   la1_a  request1_n VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XLA3   la1_a  la1_b  VSS  rppd     w=0.5u l=90u
XLA4   la1_b  VSS         cap_cmim w=8u   l=8u
XLA5   late1_n la1_b  vgated VDDD sg13_lv_pmos w=0.5u l=0.13u
XLA6   late1_n la1_b  VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

XLB1   la2_a  request2_n vgated VDDD sg13_lv_pmos w=0.5u l=0.13u
XLB2   la2_a  request2_n VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XLB3   la2_a  la2_b  VSS  rppd     w=0.5u l=90u
XLB4   la2_b  VSS         cap_cmim w=8u   l=8u
XLB5   late2_n la2_b  vgated VDDD sg13_lv_pmos w=0.5u l=0.13u
XLB6   late2_n la2_b  VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

* non-overlap from the output nets: 11 kohm and 55 fF, 1.15 ns at fast_hot, 2.9 ns at slow_cold
XNA1   p1_n   P1     vgated VDDD sg13_lv_pmos w=0.5u l=0.13u
XNA2   p1_n   P1     VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XNA3   p1_n   na_b   VSS  rppd     w=0.5u l=22u
XNA4   na_b   VSS         cap_cmim w=6u   l=6u
XNA5   hold1  na_b   vgated VDDD sg13_lv_pmos w=0.5u l=0.13u
XNA6   hold1  na_b   VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

XNB1   p2_n   P2     vgated VDDD sg13_lv_pmos w=0.5u l=0.13u
XNB2   p2_n   P2     VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XNB3   p2_n   nb_b   VSS  rppd     w=0.5u l=22u
XNB4   nb_b   VSS         cap_cmim w=6u   l=6u
XNB5   hold2  nb_b   vgated VDDD sg13_lv_pmos w=0.5u l=0.13u
XNB6   hold2  nb_b   VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------
* phase1 = !(request1_n & late1_n | hold2): rises once P2 has been low for the
* non-overlap, falls one lead after its request
XPA1   phase1 request1_n pa_p   VDDD sg13_lv_pmos w=0.6u l=0.13u
XPA2   phase1 late1_n    pa_p   VDDD sg13_lv_pmos w=0.6u l=0.13u
XPA3   pa_p   hold2      vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XPA4   phase1 request1_n pa_n   VSS  sg13_lv_nmos w=0.3u l=0.13u
XPA5   pa_n   late1_n    VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XPA6   phase1 hold2      VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

XPB1   phase2 request2_n pb_p   VDDD sg13_lv_pmos w=0.6u l=0.13u
XPB2   phase2 late2_n    pb_p   VDDD sg13_lv_pmos w=0.6u l=0.13u
XPB3   pb_p   hold1      vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XPB4   phase2 request2_n pb_n   VSS  sg13_lv_nmos w=0.3u l=0.13u
XPB5   pb_n   late2_n    VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XPB6   phase2 hold1      VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

* comparator strobes: CMPA = CLK & !P2E & P2, high from P2E falling to P2 falling
XSA1   sa_1     clk_n  vgated VDDD sg13_lv_pmos w=1.5u l=0.13u
XSA2   sa_2     P2E    sa_1   VDDD sg13_lv_pmos w=1.5u l=0.13u
XSA3   strobe_a p2_n   sa_2   VDDD sg13_lv_pmos w=1.5u l=0.13u
XSA4   strobe_a clk_n  VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XSA5   strobe_a P2E    VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XSA6   strobe_a p2_n   VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

XSB1   sb_1     clk_p  vgated VDDD sg13_lv_pmos w=1.5u l=0.13u
XSB2   sb_2     P1E    sb_1   VDDD sg13_lv_pmos w=1.5u l=0.13u
XSB3   strobe_b p1_n   sb_2   VDDD sg13_lv_pmos w=1.5u l=0.13u
XSB4   strobe_b clk_p  VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XSB5   strobe_b P1E    VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XSB6   strobe_b p1_n   VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* Output drivers on the ungated supply
* ---------------------------------------------------------------------------
* Each output is NOR(PD, NAND(pd_n, x)). In power-down both PMOS of the NOR and
* both NMOS of the NAND are off in series, and the output is held at VSS.
XPDN1  pd_n  PD  VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XPDN2  pd_n  PD  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* P1: 6 um in series, 1 ns edges into 300 fF at slow_cold
XO1A   d1     pd_n   VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO1B   d1     phase1 VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO1C   d1     pd_n   o1n  VSS  sg13_lv_nmos w=1u   l=0.13u
XO1D   o1n    phase1 VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XO1E   o1p    PD     VDDD VDDD sg13_lv_pmos w=6u   l=0.13u
XO1F   P1     d1     o1p  VDDD sg13_lv_pmos w=6u   l=0.13u
XO1G   P1     PD     VSS  VSS  sg13_lv_nmos w=3u   l=0.13u
XO1H   P1     d1     VSS  VSS  sg13_lv_nmos w=3u   l=0.13u

* P2
XO2A   d2     pd_n   VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO2B   d2     phase2 VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO2C   d2     pd_n   o2n  VSS  sg13_lv_nmos w=1u   l=0.13u
XO2D   o2n    phase2 VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XO2E   o2p    PD     VDDD VDDD sg13_lv_pmos w=6u   l=0.13u
XO2F   P2     d2     o2p  VDDD sg13_lv_pmos w=6u   l=0.13u
XO2G   P2     PD     VSS  VSS  sg13_lv_nmos w=3u   l=0.13u
XO2H   P2     d2     VSS  VSS  sg13_lv_nmos w=3u   l=0.13u

* P1E = P1 request and phase1, so it falls with CLK ahead of P1
XO3A   d1e    pd_n    VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO3B   d1e    phase1  VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO3C   d1e    clk_p   VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO3D   d1e    enable1 VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO3E   d1e    pd_n    o3a  VSS  sg13_lv_nmos w=1.5u l=0.13u
XO3F   o3a    phase1  o3b  VSS  sg13_lv_nmos w=1.5u l=0.13u
XO3G   o3b    clk_p   o3c  VSS  sg13_lv_nmos w=1.5u l=0.13u
XO3H   o3c    enable1 VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u
XO3I   o3p    PD      VDDD VDDD sg13_lv_pmos w=6u   l=0.13u
XO3J   P1E    d1e     o3p  VDDD sg13_lv_pmos w=6u   l=0.13u
XO3K   P1E    PD      VSS  VSS  sg13_lv_nmos w=3u   l=0.13u
XO3L   P1E    d1e     VSS  VSS  sg13_lv_nmos w=3u   l=0.13u

* P2E
XO4A   d2e    pd_n    VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO4B   d2e    phase2  VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO4C   d2e    clk_n   VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO4D   d2e    enable2 VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO4E   d2e    pd_n    o4a  VSS  sg13_lv_nmos w=1.5u l=0.13u
XO4F   o4a    phase2  o4b  VSS  sg13_lv_nmos w=1.5u l=0.13u
XO4G   o4b    clk_n   o4c  VSS  sg13_lv_nmos w=1.5u l=0.13u
XO4H   o4c    enable2 VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u
XO4I   o4p    PD      VDDD VDDD sg13_lv_pmos w=6u   l=0.13u
XO4J   P2E    d2e     o4p  VDDD sg13_lv_pmos w=6u   l=0.13u
XO4K   P2E    PD      VSS  VSS  sg13_lv_nmos w=3u   l=0.13u
XO4L   P2E    d2e     VSS  VSS  sg13_lv_nmos w=3u   l=0.13u

* CMPA: 8 um in series, 29 comparators and wiring, about 0.6 pF
XO5A   dca    pd_n     VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u
XO5B   dca    strobe_a VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u
XO5C   dca    pd_n     o5n  VSS  sg13_lv_nmos w=1.5u l=0.13u
XO5D   o5n    strobe_a VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u
XO5E   o5p    PD       VDDD VDDD sg13_lv_pmos w=8u   l=0.13u
XO5F   CMPA   dca      o5p  VDDD sg13_lv_pmos w=8u   l=0.13u
XO5G   CMPA   PD       VSS  VSS  sg13_lv_nmos w=4u   l=0.13u
XO5H   CMPA   dca      VSS  VSS  sg13_lv_nmos w=4u   l=0.13u

* CMPB: 14 comparators
XO6A   dcb    pd_n     VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO6B   dcb    strobe_b VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
XO6C   dcb    pd_n     o6n  VSS  sg13_lv_nmos w=1u   l=0.13u
XO6D   o6n    strobe_b VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XO6E   o6p    PD       VDDD VDDD sg13_lv_pmos w=6u   l=0.13u
XO6F   CMPB   dcb      o6p  VDDD sg13_lv_pmos w=6u   l=0.13u
XO6G   CMPB   PD       VSS  VSS  sg13_lv_nmos w=3u   l=0.13u
XO6H   CMPB   dcb      VSS  VSS  sg13_lv_nmos w=3u   l=0.13u

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* The outputs carry no load here: each phase line is loaded in the blocks
* that it crosses.

* clock and power-down lines across the generator
XWCN   clk_n      VSS cparasitic c=3f
XWCP   clk_p      VSS cparasitic c=3f
XWPD   pd_n       VSS cparasitic c=3f

* start logic and requests
XWE1N  enable1_n  VSS cparasitic c=1f
XWE1   enable1    VSS cparasitic c=2f
XWE2N  enable2_n  VSS cparasitic c=1f
XWE2   enable2    VSS cparasitic c=2f
XWR1   request1_n VSS cparasitic c=2f
XWR2   request2_n VSS cparasitic c=2f

* delay-line inverters, ahead of and after each RC section
XWLA   la1_a      VSS cparasitic c=1f
XWLB   la2_a      VSS cparasitic c=1f
XWL1   late1_n    VSS cparasitic c=1f
XWL2   late2_n    VSS cparasitic c=1f
XWN1   p1_n       VSS cparasitic c=2f
XWN2   p2_n       VSS cparasitic c=2f
XWH1   hold1      VSS cparasitic c=1f
XWH2   hold2      VSS cparasitic c=1f

* phase and strobe gates
XWP1   phase1     VSS cparasitic c=2f
XWP2   phase2     VSS cparasitic c=2f
XWSA   strobe_a   VSS cparasitic c=1f
XWSB   strobe_b   VSS cparasitic c=1f

* output predrivers, local
XWD1   d1         VSS cparasitic c=1f
XWD2   d2         VSS cparasitic c=1f
XWD1E  d1e        VSS cparasitic c=1f
XWD2E  d2e        VSS cparasitic c=1f
XWDA   dca        VSS cparasitic c=1f
XWDB   dcb        VSS cparasitic c=1f
.ends clockgen
