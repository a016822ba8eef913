* ---------------------------------------------------------------------------
* mdac1.spice: first-stage MDAC as one drawn block
* ---------------------------------------------------------------------------
* The converter joins mdac_array and ota in top/mdac.spice for both stages.
* This cell wraps that level, so the first stage can be drawn, extracted and
* judged alone.
.subckt mdac1 VDDA VDDD VSS VINP VINN OUTP OUTN VREFP VREFN VCM VCMI IBIAS
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 PS PSE PA PD RDY
xstage VDDA VDDD VSS VINP VINN OUTP OUTN VREFP VREFN VCM VCMI IBIAS
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 PS PSE PA PD RDY mdac
.ends mdac1
