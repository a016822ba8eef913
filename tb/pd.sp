Arnad power-down current with the clock running
* ===========================================================================
* pd.sp: supply, reference and input current in power-down
* ===========================================================================
.include top/sha.spice
.include cells/mdac1.spice
.include top/subadc.spice
.include top/flash.spice
.include top/adc_core.spice
.param period=500n fin=937.5k amplitude=0.4456 phase=17 xdc=0
.param pd_on=1 pd_fall_ns=1e6 rst_ns=100 xstep=0 step_ns=1e6
.include tb/converter.inc

.control
save vdda#branch vddd#branch vrefp#branch vrefn#branch vcm#branch vinp#branch vinn#branch
* Nothing switches in power-down but the CLK pin, whose edges set the steps.
tran 1n 3u 0 20n

* averages over the last two clock periods
meas tran ivdda avg i(vdda) from=2u to=3u
meas tran ivddd avg i(vddd) from=2u to=3u
meas tran ivrefp avg i(vrefp) from=2u to=3u
meas tran ivrefn avg i(vrefn) from=2u to=3u
meas tran ivcm avg i(vcm) from=2u to=3u
meas tran ivinp avg i(vinp) from=2u to=3u
meas tran ivinn avg i(vinn) from=2u to=3u

let idd_ua = (abs(ivdda) + abs(ivddd)) * 1e6
let iref_ua = (abs(ivrefp) + abs(ivrefn) + abs(ivcm)) * 1e6
let iin_ua = (abs(ivinp) + abs(ivinn)) * 1e6
let idda_ua = abs(ivdda) * 1e6
let iddd_ua = abs(ivddd) * 1e6
echo "idd_ua = $&idd_ua"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "iref_ua = $&iref_ua"
echo "iin_ua = $&iin_ua"
.endc
.end
