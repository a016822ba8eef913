rdy_wake: whole converter through the rise of RDY at the relaxed tolerance
* ===========================================================================
* rdy_wake.sp: converter wake-up through RDY at relaxed tolerance
* ===========================================================================
.include top/sha.spice
.include cells/mdac1.spice
.include top/subadc.spice
.include top/flash.spice
.include top/adc_core.spice
.options klu reltol=1e-3 trtol=1
.param period=500n fin=937.5k amplitude=0.445625 phase=17 xdc=0
.param pd_on=1 pd_fall_ns=100 rst_ns=100 xstep=0 step_ns=1e6
.include tb/converter.inc

* ---------------------------------------------------------------------------
* Breakpoints over the wake-up
* ---------------------------------------------------------------------------
* RDY rises 0.36 us after the release at slow_cold and starts the clock
* generator's enable latches, with no source edge near. Without these lines
* the deck stops there at slow_cold on 'timestep too small' (trouble at
* vrefp, the first node that no source sets): the step across the rise runs
* away in the clock generator, and every shorter retry starts from the NaN
* that this leaves. With 25 uV less input amplitude the same deck ran
* through, so the stop comes and goes with the step history. The converter
* decks' CLK windows do not cover it.
VWAKE wake   0 pulse(0 1 100n 2n 2n 2n 8n 100)
RWAKE wake   0 1k

.control
save v(xadc.rdy) v(vddd)
tran 5n 700n

* RDY delay from the release, at half the logic rail
meas tran rail find v(vddd) at=600n
let half = rail/2
meas tran rdy_rise when v(xadc.rdy)=$&half rise=1
let rdy_delay_ns = (rdy_rise - 101e-9)*1e9
echo "rdy_delay_ns = $&rdy_delay_ns"
.endc
.end
