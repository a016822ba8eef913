* ===========================================================================
* adc_core.spice: SHA, two MDACs, sub-ADCs, flash, bias and clocks
* ===========================================================================
.subckt adc_core VDDA VDDD VSS INP INN VREFP VREFN VCM CLK PD
+ T1_14 T1_13 T1_12 T1_11 T1_10 T1_9 T1_8 T1_7 T1_6 T1_5 T1_4 T1_3 T1_2 T1_1
+ T2_14 T2_13 T2_12 T2_11 T2_10 T2_9 T2_8 T2_7 T2_6 T2_5 T2_4 T2_3 T2_2 T2_1
+ T3_15 T3_14 T3_13 T3_12 T3_11 T3_10 T3_9 T3_8 T3_7 T3_6 T3_5 T3_4 T3_3 T3_2 T3_1

* bias and phases
xbias   VDDA VSS PD ib1 ib2 ib3 vcmi rdy bias
xclock  VDDD VSS CLK PD rdy p1 p1e p2 p2e cmpa cmpb clockgen

* sample-and-hold
xsha    VDDA VDDD VSS INP INN shap shan VCM vcmi ib1 p1 p1e p2 PD rdy sha

* first stage
xsub1   VDDD VSS shap shan VREFP VREFN cmpa PD
+ T1_14 T1_13 T1_12 T1_11 T1_10 T1_9 T1_8 T1_7 T1_6 T1_5 T1_4 T1_3 T1_2 T1_1 subadc
xmdac1  VDDA VDDD VSS shap shan res1p res1n VREFP VREFN VCM vcmi ib2
+ T1_14 T1_13 T1_12 T1_11 T1_10 T1_9 T1_8 T1_7 T1_6 T1_5 T1_4 T1_3 T1_2 T1_1
+ p2 p2e p1 PD rdy mdac1

* second stage
xsub2   VDDD VSS res1p res1n VREFP VREFN cmpb PD
+ T2_14 T2_13 T2_12 T2_11 T2_10 T2_9 T2_8 T2_7 T2_6 T2_5 T2_4 T2_3 T2_2 T2_1 subadc
xmdac2  VDDA VDDD VSS res1p res1n res2p res2n VREFP VREFN VCM vcmi ib3
+ T2_14 T2_13 T2_12 T2_11 T2_10 T2_9 T2_8 T2_7 T2_6 T2_5 T2_4 T2_3 T2_2 T2_1
+ p1 p1e p2 PD rdy mdac1

* final flash
xflash  VDDD VSS res2p res2n VREFP VREFN cmpa PD
+ T3_15 T3_14 T3_13 T3_12 T3_11 T3_10 T3_9 T3_8 T3_7 T3_6 T3_5 T3_4 T3_3 T3_2 T3_1 flash

* ---------------------------------------------------------------------------
* Wire loads between the blocks
* ---------------------------------------------------------------------------
* reference and common-mode nets across the macro, about 1.5 mm each
XWRP    VREFP VSS cparasitic c=300f
XWRN    VREFN VSS cparasitic c=300f
XWCM    VCM   VSS cparasitic c=300f

* phases from the generator to the SHA and both MDACs, about 0.7 mm each
XWP1    p1    VSS cparasitic c=150f
XWP1E   p1e   VSS cparasitic c=150f
XWP2    p2    VSS cparasitic c=150f
XWP2E   p2e   VSS cparasitic c=150f
XWCA    cmpa  VSS cparasitic c=90f
XWCB    cmpb  VSS cparasitic c=60f
XWRDY   rdy   VSS cparasitic c=50f
XWPD    PD    VSS cparasitic c=100f
XWCK    CLK   VSS cparasitic c=50f

* stage outputs to the next stage and its bank
XWSHP   shap  VSS cparasitic c=30f
XWSHN   shan  VSS cparasitic c=30f
XWR1P   res1p VSS cparasitic c=30f
XWR1N   res1n VSS cparasitic c=30f
XWR2P   res2p VSS cparasitic c=30f
XWR2N   res2n VSS cparasitic c=30f

* each thermometer bit to its decode and to the encoder
XWT1_14  T1_14  VSS cparasitic c=10f
XWT1_13  T1_13  VSS cparasitic c=10f
XWT1_12  T1_12  VSS cparasitic c=10f
XWT1_11  T1_11  VSS cparasitic c=10f
XWT1_10  T1_10  VSS cparasitic c=10f
XWT1_9   T1_9   VSS cparasitic c=10f
XWT1_8   T1_8   VSS cparasitic c=10f
XWT1_7   T1_7   VSS cparasitic c=10f
XWT1_6   T1_6   VSS cparasitic c=10f
XWT1_5   T1_5   VSS cparasitic c=10f
XWT1_4   T1_4   VSS cparasitic c=10f
XWT1_3   T1_3   VSS cparasitic c=10f
XWT1_2   T1_2   VSS cparasitic c=10f
XWT1_1   T1_1   VSS cparasitic c=10f
XWT2_14  T2_14  VSS cparasitic c=10f
XWT2_13  T2_13  VSS cparasitic c=10f
XWT2_12  T2_12  VSS cparasitic c=10f
XWT2_11  T2_11  VSS cparasitic c=10f
XWT2_10  T2_10  VSS cparasitic c=10f
XWT2_9   T2_9   VSS cparasitic c=10f
XWT2_8   T2_8   VSS cparasitic c=10f
XWT2_7   T2_7   VSS cparasitic c=10f
XWT2_6   T2_6   VSS cparasitic c=10f
XWT2_5   T2_5   VSS cparasitic c=10f
XWT2_4   T2_4   VSS cparasitic c=10f
XWT2_3   T2_3   VSS cparasitic c=10f
XWT2_2   T2_2   VSS cparasitic c=10f
XWT2_1   T2_1   VSS cparasitic c=10f
XWT3_15  T3_15  VSS cparasitic c=10f
XWT3_14  T3_14  VSS cparasitic c=10f
XWT3_13  T3_13  VSS cparasitic c=10f
XWT3_12  T3_12  VSS cparasitic c=10f
XWT3_11  T3_11  VSS cparasitic c=10f
XWT3_10  T3_10  VSS cparasitic c=10f
XWT3_9   T3_9   VSS cparasitic c=10f
XWT3_8   T3_8   VSS cparasitic c=10f
XWT3_7   T3_7   VSS cparasitic c=10f
XWT3_6   T3_6   VSS cparasitic c=10f
XWT3_5   T3_5   VSS cparasitic c=10f
XWT3_4   T3_4   VSS cparasitic c=10f
XWT3_3   T3_3   VSS cparasitic c=10f
XWT3_2   T3_2   VSS cparasitic c=10f
XWT3_1   T3_1   VSS cparasitic c=10f
.ends adc_core
