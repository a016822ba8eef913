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
+ p2 p2e p1 PD rdy mdac

* second stage
xsub2   VDDD VSS res1p res1n VREFP VREFN cmpb PD
+ T2_14 T2_13 T2_12 T2_11 T2_10 T2_9 T2_8 T2_7 T2_6 T2_5 T2_4 T2_3 T2_2 T2_1 subadc
xmdac2  VDDA VDDD VSS res1p res1n res2p res2n VREFP VREFN VCM vcmi ib3
+ T2_14 T2_13 T2_12 T2_11 T2_10 T2_9 T2_8 T2_7 T2_6 T2_5 T2_4 T2_3 T2_2 T2_1
+ p1 p1e p2 PD rdy mdac

* final flash
xflash  VDDD VSS res2p res2n VREFP VREFN cmpa PD
+ T3_15 T3_14 T3_13 T3_12 T3_11 T3_10 T3_9 T3_8 T3_7 T3_6 T3_5 T3_4 T3_3 T3_2 T3_1 flash
.ends adc_core
