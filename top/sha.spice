* ---------------------------------------------------------------------------
* sha.spice: flip-around sample-and-hold with its OTA
* ---------------------------------------------------------------------------
.subckt sha VDDA VDDD VSS INP INN OUTP OUTN VCM VCMI IBIAS P1 P1E P2 PD RDY

xcore VDDD VSS INP INN sump sumn OUTP OUTN VCMI P1 P1E P2 PD sha_core

* The summing nodes cross over (SUMP to INN) for negative feedback through
* the flipped capacitors. The CMFB refresh runs in the hold phase and its
* capacitors meet the outputs while tracking, so their charge steps land
* while the outputs are shorted.
xota  VDDA VSS sumn sump OUTP OUTN VCM IBIAS P2 P1 PD RDY ota

.ends sha
