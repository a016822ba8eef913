* ---------------------------------------------------------------------------
* flash.spice: 15-comparator flash on its own ladder
* ---------------------------------------------------------------------------
.subckt flash VDDD VSS INP INN VREFP VREFN CLK PD
+ T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1

* ladder
XLADDER VREFP VREFN
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+ PD VDDD VSS ladder

* comparators from the lowest threshold up, threshold j/16 on taps 16+j and 16-j
XC1   VDDD VSS INP INN tap2   tap30  CLK T1   tb1   PD comparator
XC2   VDDD VSS INP INN tap4   tap28  CLK T2   tb2   PD comparator
XC3   VDDD VSS INP INN tap6   tap26  CLK T3   tb3   PD comparator
XC4   VDDD VSS INP INN tap8   tap24  CLK T4   tb4   PD comparator
XC5   VDDD VSS INP INN tap10  tap22  CLK T5   tb5   PD comparator
XC6   VDDD VSS INP INN tap12  tap20  CLK T6   tb6   PD comparator
XC7   VDDD VSS INP INN tap14  tap18  CLK T7   tb7   PD comparator
XC8   VDDD VSS INP INN tap16  tap16  CLK T8   tb8   PD comparator
XC9   VDDD VSS INP INN tap18  tap14  CLK T9   tb9   PD comparator
XC10  VDDD VSS INP INN tap20  tap12  CLK T10  tb10  PD comparator
XC11  VDDD VSS INP INN tap22  tap10  CLK T11  tb11  PD comparator
XC12  VDDD VSS INP INN tap24  tap8   CLK T12  tb12  PD comparator
XC13  VDDD VSS INP INN tap26  tap6   CLK T13  tb13  PD comparator
XC14  VDDD VSS INP INN tap28  tap4   CLK T14  tb14  PD comparator
XC15  VDDD VSS INP INN tap30  tap2   CLK T15  tb15  PD comparator
.ends flash
