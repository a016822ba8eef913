* ===========================================================================
* converter.inc: whole-converter bench around adc_core and the encoder
* ===========================================================================
* The including deck sets .param period, fin, amplitude (differential peak),
* phase, xdc, xstep, step_ns, pd_on, pd_fall_ns and rst_ns. The bench writes
* clk, rst_src, pd and the thermometer lines for the encoder's replay.

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
VDDA    vdda      0  {vdd}
VDDD    vddd      0  {vddd}
VREFP   vrefp_src 0  {vrefp}
VREFN   vrefn_src 0  {vrefn}
VCM     vcm_src   0  {vcm}
RREFP   vrefp_src vrefp  50
RREFN   vrefn_src vrefn  50
RVCM    vcm_src   vcm    50

* ---------------------------------------------------------------------------
* Clock, power-down and encoder reset
* ---------------------------------------------------------------------------
VCLK    clk_src   0  pulse(0 {vddd} {period/4} 1n 1n {period/2-1n} {period})
RCLK    clk_src   clk    50
VPD     pd_src    0  pwl(0 {pd_on*vddd} {pd_fall_ns*1n} {pd_on*vddd} {pd_fall_ns*1n+1n} 0)
RPD     pd_src    pd     50
VRST    rst_src   0  pwl(0 0 {rst_ns*1n} 0 {rst_ns*1n+1n} {vddd})

* ---------------------------------------------------------------------------
* Input through 200 ohm per side
* ---------------------------------------------------------------------------
VINP    inp_src   inp_step  sin({vcm+xdc/2} {amplitude/2} {fin} 0 0 {phase})
VINN    inn_src   inn_step  sin({vcm-xdc/2} {-amplitude/2} {fin} 0 0 {phase})
* a differential step of xstep volts at step_ns, for the over-range bench
VINPS   inp_step  0  pwl(0 0 {step_ns*1n} 0 {step_ns*1n+1n} {xstep/2})
VINNS   inn_step  0  pwl(0 0 {step_ns*1n} 0 {step_ns*1n+1n} {-xstep/2})
RINP    inp_src   inp    200
RINN    inn_src   inn    200

* ---------------------------------------------------------------------------
* Converter
* ---------------------------------------------------------------------------
xadc vdda vddd 0 inp inn vrefp vrefn vcm clk pd
+ t1_14 t1_13 t1_12 t1_11 t1_10 t1_9 t1_8 t1_7 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1
+ t2_14 t2_13 t2_12 t2_11 t2_10 t2_9 t2_8 t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1
+ t3_15 t3_14 t3_13 t3_12 t3_11 t3_10 t3_9 t3_8 t3_7 t3_6 t3_5 t3_4 t3_3 t3_2 t3_1
+ adc_core
