* ---------------------------------------------------------------------------
* comparator.spice: complementary preamplifier, StrongARM latch, set/reset latch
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
* Preamplifier
* ---------------------------------------------------------------------------
* Each input drives an NMOS and a PMOS device, and each side sums the current
* of one input and one reference (a differential difference stage). With the
* common mode 10 mV off VCM, an outer threshold is set by the NMOS devices at
* one tap and the PMOS devices at the other, so the two polarities must carry
* the same current: the tail common-mode loop forces that, and the outer
* thresholds of the flash then move by less than 1 mV over corners instead of
* up to 20 mV with one polarity. The stage runs all the time near weak
* inversion, 2 to 12 uA over corners, because a stage switched on at the strobe
* dumps the channel charge of its input devices onto the inputs and taps at
* every strobe and did not settle before the latch at slow_cold.

* tail: 1/1 um, sets the current
XTP    sp     VSS  vgated VDDD sg13_lv_pmos w=1u   l=1u
* inputs, 4 um2 each (sigma 1.1 mV PMOS, 2.0 mV NMOS); the W/L ratio of 4
* balances the two polarities at the outer taps at every corner
XPIP   x_l    INP  sp     VDDD sg13_lv_pmos w=2u   l=2u
XPRN   x_l    REFN sp     VDDD sg13_lv_pmos w=2u   l=2u
XPIN   x_r    INN  sp     VDDD sg13_lv_pmos w=2u   l=2u
XPRP   x_r    REFP sp     VDDD sg13_lv_pmos w=2u   l=2u
XNIP   x_l    INP  sn     VSS  sg13_lv_nmos w=1u   l=4u
XNRN   x_l    REFN sn     VSS  sg13_lv_nmos w=1u   l=4u
XNIN   x_r    INN  sn     VSS  sg13_lv_nmos w=1u   l=4u
XNRP   x_r    REFP sn     VSS  sg13_lv_nmos w=1u   l=4u
* common-mode loop: 0.3/2 um holds x_l and x_r between the input devices'
* sources, 0.52 to 0.64 V at slow_cold and 0.75 V at fast_hot, for a gain of
* 12 to 36
XCML   sn     x_l  VSS    VSS  sg13_lv_nmos w=0.3u l=2u
XCMR   sn     x_r  VSS    VSS  sg13_lv_nmos w=0.3u l=2u

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------
* tail 4 um: decision 1.9 ns at slow_cold for 0.5 mV into 10 fF
XTL    tail   CLK  VSS    VSS  sg13_lv_nmos w=4u   l=0.13u
* input pair 2/0.5 um, whose lower threshold keeps it fast with x near
* 0.5 V at slow_cold; its offset divides by the preamplifier gain
XAL    p_l    x_r  tail   VSS  sg13_lv_nmos w=2u   l=0.5u
XAR    p_r    x_l  tail   VSS  sg13_lv_nmos w=2u   l=0.5u

* regeneration
XLNL   out_l  out_r p_l   VSS  sg13_lv_nmos w=1u   l=0.13u
XLNR   out_r  out_l p_r   VSS  sg13_lv_nmos w=1u   l=0.13u
XLPL   out_l  out_r vgated VDDD sg13_lv_pmos w=1u  l=0.13u
XLPR   out_r  out_l vgated VDDD sg13_lv_pmos w=1u  l=0.13u

* reset while CLK is low
XRSL   out_l  CLK  vgated VDDD sg13_lv_pmos w=0.5u l=0.13u
XRSR   out_r  CLK  vgated VDDD sg13_lv_pmos w=0.5u l=0.13u
* Equalise p_l and p_r in reset. Left to the latch NMOS alone they settled
* up to 0.24 V apart after a full-scale input, because the input pair ties one
* of them to the floating tail, and at fast_hot the next decision 5 mV from a
* threshold followed that difference instead of the input.
XEQ    p_l    CLK  p_r    VDDD sg13_lv_pmos w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* Set/reset latch
* ---------------------------------------------------------------------------
* Outside the StrongARM, out_l and out_r drive only the two buffers, which start
* every strobe in the same state, so their load does not depend on the last
* decision. A gate whose channel charge follows Q, such as a pull-up from out_l
* straight onto Q, loads the winning side unevenly and made every decision
* within about 20 mV flip the previous output.
XBS1   set    out_l vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XBS2   set    out_l VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XBR1   reset  out_r vgated VDDD sg13_lv_pmos w=0.6u l=0.13u
XBR2   reset  out_r VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

* pull-downs, 0.6 um against the 0.3 um keeper PMOS
XSQ    QB     set   VSS    VSS  sg13_lv_nmos w=0.6u l=0.13u
XRQ    Q      reset VSS    VSS  sg13_lv_nmos w=0.6u l=0.13u

* cross-coupled keeper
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
* preamplifier, StrongARM outputs and latch, local
XWXL   x_l    VSS  cparasitic c=1f
XWXR   x_r    VSS  cparasitic c=1f
XWOL   out_l  VSS  cparasitic c=1f
XWOR   out_r  VSS  cparasitic c=1f
XWST   set    VSS  cparasitic c=1f
XWRS   reset  VSS  cparasitic c=1f
XWQ    Q      VSS  cparasitic c=2f
XWQB   QB     VSS  cparasitic c=1f
.ends comparator
