* ---------------------------------------------------------------------------
* mdac1.spice: merged-capacitor MDAC with its OTA
* ---------------------------------------------------------------------------
* Both stages of the converter are this cell. The first is drawn and judged
* alone; the converter's levels list it nowhere, so the drawn ota and
* mdac_array stay visible inside it.
.subckt mdac1 VDDA VDDD VSS VINP VINN OUTP OUTN VREFP VREFN VCM VCMI IBIAS
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 PS PSE PA PD RDY

xarray VDDD VSS VINP VINN sump sumn OUTP OUTN VREFP VREFN VCM VCMI
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 PS PSE PA PD mdac_array

* The summing nodes cross over (SUMP to INN) for negative feedback. The CMFB
* refresh runs while amplifying and its capacitors meet the outputs while
* sampling, so their charge steps land while the outputs are shorted.
xota   VDDA VSS sumn sump OUTP OUTN VCM IBIAS PA PS PD RDY ota

.ends mdac1
