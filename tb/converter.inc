* ===========================================================================
* converter.inc: whole-converter bench around adc_core and the encoder
* ===========================================================================
* The including deck sets .param period, fin, amplitude (differential peak),
* phase, xdc, xstep, step_ns, pd_on, pd_fall_ns and rst_ns, and the d_cosim
* model encoder_model.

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

* ---------------------------------------------------------------------------
* Encoder in Icarus
* ---------------------------------------------------------------------------
* One threshold for both levels: a bridge that passes through a band between
* two thresholds reports an unknown, which Verilog counts as a second clock
* edge. The record of codes is written by the wrapper into the run folder
* (codes.txt).
aencin [clk rst_src pd
+ t1_14 t1_13 t1_12 t1_11 t1_10 t1_9 t1_8 t1_7 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1
+ t2_14 t2_13 t2_12 t2_11 t2_10 t2_9 t2_8 t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1
+ t3_15 t3_14 t3_13 t3_12 t3_11 t3_10 t3_9 t3_8 t3_7 t3_6 t3_5 t3_4 t3_3 t3_2 t3_1]
+ [dclk drst dpd
+ d1_14 d1_13 d1_12 d1_11 d1_10 d1_9 d1_8 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1
+ d2_14 d2_13 d2_12 d2_11 d2_10 d2_9 d2_8 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1
+ d3_15 d3_14 d3_13 d3_12 d3_11 d3_10 d3_9 d3_8 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1]
+ encoder_inputs
.model encoder_inputs adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p

aenc [dclk drst dpd
+ d1_14 d1_13 d1_12 d1_11 d1_10 d1_9 d1_8 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1
+ d2_14 d2_13 d2_12 d2_11 d2_10 d2_9 d2_8 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1
+ d3_15 d3_14 d3_13 d3_12 d3_11 d3_10 d3_9 d3_8 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] encoder_model
