mismatch_banks: sub-ADC and flash thresholds by successive approximation
* ---------------------------------------------------------------------------
* mismatch_banks.sp: thresholds of SUBADC1, SUBADC2 and the flash
* ---------------------------------------------------------------------------
* The bench writes banks_stimulus.inc beside this deck: each bank with one
* input pair per comparator, and for each comparator a bench integrator that
* steps its input from the nominal threshold toward the comparator's own, by
* halving steps after every strobe. Only the inputs are split, so every
* ladder, tap and comparator is the one in top/subadc.spice and
* top/flash.spice.

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
VDDD  vddd   0      {vddd}
VPD   pd     0      0

* one reference pair for the three ladders, as in the converter
VRPS  vrpsrc 0      {vrefp}
RRP   vrpsrc vrefp  50
VRNS  vrnsrc 0      {vrefn}
RRN   vrnsrc vrefn  50

* reference nets across the macro
XWRP  vrefp  0      cparasitic c=300f
XWRN  vrefn  0      cparasitic c=300f

* ---------------------------------------------------------------------------
* Strobe at five times the clock rate, 4 ns wide like CMPA, 1 ns edges
* through 50 ohm
* ---------------------------------------------------------------------------
.param strobe_period = 100n
VSTB  stbsrc 0 pulse(0 {vddd} {strobe_period} 1n 1n 4n {strobe_period})
RSTB  stbsrc strobe 50

* ---------------------------------------------------------------------------
* Banks, integrators and the run
* ---------------------------------------------------------------------------
.include banks_stimulus.inc
.end
