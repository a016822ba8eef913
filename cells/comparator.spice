* ---------------------------------------------------------------------------
* comparator.spice: two-pair StrongARM comparator with set/reset latch
* ---------------------------------------------------------------------------
.subckt comparator VDDD VSS INP INN REFP REFN CLK Q QB PD

* ---------------------------------------------------------------------------
* Gated supply
* ---------------------------------------------------------------------------
* 2 um header, about 6 nA per comparator in power-down at fast_hot
XHEAD  vgated PD   VDDD   VDDD sg13_lv_pmos w=2u   l=0.13u
* rail clamp: the gated rail rests at VSS, not at a leakage level
XCLAMP vgated PD   VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------
* The clock switches sit at the pair drains and the pair sources stay at VSS,
* so no tail node swings under the gates. With a common tail, each strobe
* pulled the ladder taps down by 0.3 V and moved flash thresholds by more than
* 60 mV. Here the drains rest at VSS and rise only tens of millivolts.

* input pairs, 4 um2 each: sigma offset about 4 mV with both pairs
XINP   left   INP  VSS    VSS  sg13_lv_nmos w=4u   l=1u
XREFN  left   REFN VSS    VSS  sg13_lv_nmos w=4u   l=1u
XINN   right  INN  VSS    VSS  sg13_lv_nmos w=4u   l=1u
XREFP  right  REFP VSS    VSS  sg13_lv_nmos w=4u   l=1u

* clock switches: 2 um, decision 1.2 ns at slow_cold for 0.5 mV
XSWN   mid_n  CLK  left   VSS  sg13_lv_nmos w=2u   l=0.13u
XSWP   mid_p  CLK  right  VSS  sg13_lv_nmos w=2u   l=0.13u

* regeneration
XLN1   out_n  out_p mid_n  VSS  sg13_lv_nmos w=1u   l=0.13u
XLN2   out_p  out_n mid_p  VSS  sg13_lv_nmos w=1u   l=0.13u
XLP1   out_n  out_p vgated VDDD sg13_lv_pmos w=1u   l=0.13u
XLP2   out_p  out_n vgated VDDD sg13_lv_pmos w=1u   l=0.13u

* reset while CLK is low; mid_n and mid_p follow through the latch NMOS
XRS1   out_n  CLK  vgated VDDD sg13_lv_pmos w=0.5u l=0.13u
XRS2   out_p  CLK  vgated VDDD sg13_lv_pmos w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* Set/reset latch
* ---------------------------------------------------------------------------
* Outside the StrongARM, out_n and out_p drive only the two buffers, which start
* every strobe in the same state, so their load does not depend on the last
* decision. A gate whose channel charge follows Q, such as a pull-up from out_n
* straight onto Q, loads the winning side unevenly and made every decision
* within about 20 mV flip the previous output.
XBS1   set    out_n vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XBS2   set    out_n VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XBR1   reset  out_p vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XBR2   reset  out_p VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

* pull-downs, 0.6 um against the 0.3 um keeper PMOS
XSQ2   Q      reset VSS    VSS  sg13_lv_nmos w=0.6u l=0.13u
XSQ4   QB     set   VSS    VSS  sg13_lv_nmos w=0.6u l=0.13u

* cross-coupled keeper; the rising output follows through its PMOS,
* 1.5 ns from strobe to Q at slow_cold for 0.5 mV into 10 fF
XKP1   Q      QB   vgated VDDD sg13_lv_pmos w=0.3u  l=0.13u
XKP2   Q      QB   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
XKP3   QB     Q    vgated VDDD sg13_lv_pmos w=0.3u  l=0.13u
XKP4   QB     Q    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

* both outputs at VSS in power-down
XPD1   Q      PD   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
XPD2   QB     PD   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* strobe line, this comparator's share across the bank
XWCK   CLK    VSS  cparasitic c=3f
* StrongARM outputs and latch, local
XWON   out_n  VSS  cparasitic c=1f
XWOP   out_p  VSS  cparasitic c=1f
XWST   set    VSS  cparasitic c=1f
XWRS   reset  VSS  cparasitic c=1f
XWQ    Q      VSS  cparasitic c=2f
XWQB   QB     VSS  cparasitic c=1f
.ends comparator
