* ---------------------------------------------------------------------------
* ladder.spice: 32-segment rppd reference ladder with power-down switch
* ---------------------------------------------------------------------------
.subckt ladder VREFP VREFN
+ TAP31 TAP30 TAP29 TAP28 TAP27 TAP26 TAP25 TAP24 TAP23 TAP22 TAP21 TAP20 TAP19 TAP18 TAP17 TAP16
+ TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1
+ PD VDDD VSS

* ---------------------------------------------------------------------------
* Segments
* ---------------------------------------------------------------------------
* 250 ohm each (2 x 1.65 um, 0.8 square and two heads), 8 kohm in all
XR32  VREFP  TAP31  VSS rppd w=2u l=1.65u
XR31  TAP31  TAP30  VSS rppd w=2u l=1.65u
XR30  TAP30  TAP29  VSS rppd w=2u l=1.65u
XR29  TAP29  TAP28  VSS rppd w=2u l=1.65u
XR28  TAP28  TAP27  VSS rppd w=2u l=1.65u
XR27  TAP27  TAP26  VSS rppd w=2u l=1.65u
XR26  TAP26  TAP25  VSS rppd w=2u l=1.65u
XR25  TAP25  TAP24  VSS rppd w=2u l=1.65u
XR24  TAP24  TAP23  VSS rppd w=2u l=1.65u
XR23  TAP23  TAP22  VSS rppd w=2u l=1.65u
XR22  TAP22  TAP21  VSS rppd w=2u l=1.65u
XR21  TAP21  TAP20  VSS rppd w=2u l=1.65u
XR20  TAP20  TAP19  VSS rppd w=2u l=1.65u
XR19  TAP19  TAP18  VSS rppd w=2u l=1.65u
XR18  TAP18  TAP17  VSS rppd w=2u l=1.65u
XR17  TAP17  TAP16  VSS rppd w=2u l=1.65u
XR16  TAP16  TAP15  VSS rppd w=2u l=1.65u
XR15  TAP15  TAP14  VSS rppd w=2u l=1.65u
XR14  TAP14  TAP13  VSS rppd w=2u l=1.65u
XR13  TAP13  TAP12  VSS rppd w=2u l=1.65u
XR12  TAP12  TAP11  VSS rppd w=2u l=1.65u
XR11  TAP11  TAP10  VSS rppd w=2u l=1.65u
XR10  TAP10  TAP9   VSS rppd w=2u l=1.65u
XR9   TAP9   TAP8   VSS rppd w=2u l=1.65u
XR8   TAP8   TAP7   VSS rppd w=2u l=1.65u
XR7   TAP7   TAP6   VSS rppd w=2u l=1.65u
XR6   TAP6   TAP5   VSS rppd w=2u l=1.65u
XR5   TAP5   TAP4   VSS rppd w=2u l=1.65u
XR4   TAP4   TAP3   VSS rppd w=2u l=1.65u
XR3   TAP3   TAP2   VSS rppd w=2u l=1.65u
XR2   TAP2   TAP1   VSS rppd w=2u l=1.65u
XR1   TAP1   bottom VSS rppd w=2u l=1.65u

* ---------------------------------------------------------------------------
* Power-down switch
* ---------------------------------------------------------------------------
* 40 um at minimum length: about 40 ohm at slow_cold, 0.5 % of the ladder.
* Open, its gate sits 0.3 V below its source, so it leaks picoamperes.
XSW    bottom  enable VREFN VSS  sg13_lv_nmos w=40u  l=0.13u
XEN1   enable  PD     VDDD  VDDD sg13_lv_pmos w=0.5u l=0.13u
XEN2   enable  PD     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
* wire load, local
XWEN   enable  VSS  cparasitic c=2f
.ends ladder
