# Arnad

Arnad is a 10-bit, 2 MS/s pipelined ADC hard macro on IHP SG13G2 for the
analog output of a line-scan image sensor. It converts a 1 Vpp differential
input from a supply of 1.08 to 1.32 V over -20 to 85 C, and powers down
between line readouts. A flip-around sample-and-hold (SHA) feeds two 4-bit
MDACs with a gain of eight and one bit of redundancy, and a 4-bit flash closes
the chain. Both MDACs use merged-capacitor switching (MCS): eight unit
cap_cmim capacitors per side instead of sixteen, with the midscale level taken
from the common-mode reference. The circuits are hand-written SPICE on the
kit's sg13_lv devices, and the only logic is the SystemVerilog encoder.

## 1. Block diagram

```
 INP/INN --200R--> SHA --> MDAC1 --> MDAC2 --> FLASH
                    |        |         |         |
                 SUBADC1  SUBADC2      |      15 comparators, own ladder
            14 comparators, own ladder each      |
                    +---T1---+---T2----+----T3---+--> encoder (SystemVerilog) --> D[9:0], VALID
 CLK --> clockgen --> P1 P1E P2 P2E CMPA CMPB
 bias --> IB1..IB3, VCMI, RDY        PD --> every block and the encoder
```

The input is x = (VINP - VINN) / 0.5 V, from -1 to +1. Each stage resolves a
code c from 0 to 14 and passes the residue r = 8x - (c - 7). The output code is
D = 64 c1 + 8 c2 + c3, with a latency of two clock periods. VALID rises two
codes after the power-down synchroniser releases (WAKE_CYCLES = 2 in
`rtl/encoder.sv`), which is when the first sample taken after the bias's RDY
reaches the output at every corner.

## 2. Results

The table below lists each row of the specification and of the project with
its latest figure. Every figure comes from the schematic (transistor level,
with junction areas and estimated wire loads on every gate output, switch
driver and wire between blocks) unless it says otherwise, and names the run
that made it. The rows still open are listed, with their reasons, in
`signoff/pending`, which CI prints.

The figures below come from the clean-clone run of `.ci/run` on commit
c46b179 (the sign-off run of `signoff/arnad.toml` and `signoff/mdac1.toml`),
all on the schematic, except where a row names another run.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| OTA DC gain, smallest over r = -1 to +1 (ota_gain) | >= 68 dB | 74.58 | 74.84 | 73.85 | met |
| OTA headroom over the swing (ota_headroom) | >= 50 mV | 88.6 | 64.5 | 85.8 | met |
| OTA output common mode from VCM (ota_cm_error) | <= 10 mV | 2.49 | 5.11 | 3.73 | met |
| OTA phase margin (ota_stability) | >= 60 deg | 74.9 | 74.6 | 74.9 | met |
| CMFB phase margin (cmfb_stability) | >= 45 deg | 67.6 | 52.6 | 69.9 | met |
| Bias start-up (bias_startup) | <= 2 us | 0.978 | 1.050 | 0.973 | met |
| Residue settling, six codes (residue_settling) | <= 0.1 % | 0.0029 | 0.052 | 0.0005 | met |
| Settled residue against 8x - (c - 7) (residue_static_error) | <= 0.25 LSB | 0.397 | 0.371 | 0.404 | listed |
| Flash decisions 5 mV from T9 (flash_decision) | 0 errors | 0 | 0 | 0 | met |
| Flash decisions 5 mV from T1, T15 at VCM +/- 10 mV (flash_decision_outer) | 0 errors | 0 | 3 | 3 | listed |
| Comparator offset, rms, 16 samples (comparator_offset) | <= 4 mV | | 104.2 | | listed |
| Phase non-overlap, min and max | 1 to 4 ns | 1.80 | 3.07, 3.08 | 1.20 | met |
| Top-plate phase lead (phase_lead) | >= 3 ns | 4.25 | 6.18 | 3.39 | met |
| Power-down current (pd_current) | <= 3 uA | | | 1.10 | met |
| Power-down reference current | <= 1 uA | 0.036 | 0.003 | 0.866 | met |
| Power-down input current | <= 1 uA | 0.003 | 0.004 | 0.127 | met |
| SNDR, whole converter (adc_sndr_typ, adc_sndr) | >= 56 dB | 64.86 (SFDR 71.3) | no figure | 13.97 | typ met, listed |
| Active power (active_power) | <= 6 mW | 3.39 | | | met |
| Wake-up (wakeup) | <= 5 us | 2.50 | no figure | no figure | listed |
| Mismatch yield, 40 samples (mismatch_yield) | >= 95 % | | 0 of 31 run | | listed |
| Encoder bench and reset test | 0, 0 | 0, 0 | | | met |
| Flow violations, setup and hold slack | 0, >= 0, >= 0 ns | 0, 225.1, 0.383 | | | met |
| MDAC1 residue settling, extracted (mdac1) | <= 0.1 % | not drawn | | | listed |
| SNDR, model (sndr) | >= 56 dB | not built | | | listed |
| Model against transistors (model_agreement) | <= 2 dB | not built | | | listed |

At fast_hot the comparators of SUBADC1 sometimes keep the decision of the
previous strobe when their input devices are driven far past threshold, so a
few codes are hundreds of LSB off; at slow_cold the whole-converter decks stop
on 'timestep too small' at both simulator settings. Both are described in
`doc/failures.md` (sections 35 and 36) and listed. The converter's gain is
about 3.7 % above nominal at typical (a -1 dBFS sine spans 473 codes of
amplitude instead of 456), which costs no SNDR.

The crossings of the ranges were run once outside CI with `make crossings`,
whose record is `doc/crossings.md`: 45 of 55 rows are met there, the SHA's
third harmonic at slow_cold through 200 ohm is -102.8 dBc, and DC inputs at
+/-1.1 of full scale give 1023 and 0 and recover within 1 LSB. The misses (the
OTA at ff, 1.08 V and 85 C, the CMFB margin at ss with fast passives, the
residue's static error and the outer flash thresholds) are listed.

The spectrum below is that of an earlier circuit's 32 codes at typical
(schematic, `signoff sim signoff/arnad.toml adc --corner typ` with the landed
cells), written by `make adc` with `arnad/plot_spectrum.py`; it has not been
redrawn for the present cells.

![Spectrum at typical](doc/spectrum_typ.png)

## 3. Simulation time

The whole converter runs at the fast simulator settings of `doc/simulation.md`
(breakpoints every 0.5 ns over the 16 ns after each CLK edge, reltol 1e-3,
trtol 3), at 100 to 145 CPU s per microsecond of converter time in the runs
that went through at once, against 320 to 360 at the tight settings, and falls
back once to steadier settings if a run stops on 'timestep too small'. The adc record is two runs of 16 codes, and
the wake-up bench is one run released at CLK high whose own tail gives the
settled code beside a shorter run released at CLK low. Each long bench prints
cpu_s, and `.ci/run` prints the CPU seconds of the whole run. The table below
lists the CPU seconds of the long benches in the clean-clone CI run of commit
c46b179.

| Bench | Corners or samples | CPU s | Note |
|---|---|---|---|
| adc | typ | 4,399 | 222.5 per us, one run retried at the steady settings |
| adc | fast_hot | 2,719 | 137.5 per us |
| adc | slow_cold | not printed | both runs stopped (section 2) |
| wakeup | typ | 1,847 | 144.4 per us |
| wakeup | fast_hot, slow_cold | not printed | no figure (section 2) |
| mismatch | 31 of 40 samples | 6,030 | about 195 a sample |
| every other bench, the fault and mdac1 | | about 11,000 | the remainder of the total |
| whole run, as printed by `.ci/run` | | 26,022 | budget 28,000 |

That run took about 107 minutes of wall time, because other simulations shared
the cores with it. The benches that stopped do not print their CPU seconds,
so the remainder above holds them.

## 4. Files

The table below lists where each part of the design is kept.

| Path | Content |
|---|---|
| `cells/` | leaf cells, one SPICE subcircuit each: ota, sha_core, mdac_array, comparator, ladder, bias, clockgen, and mdac1 (array and OTA, the drawn first stage) |
| `top/` | levels above the leaf cells: sha, subadc, flash, adc_core |
| `rtl/encoder.sv` | thermometer decode, stage alignment, overlap and add, power-down synchroniser and VALID |
| `tb/` | ngspice decks of the block benches, the whole-converter bench include, the encoder testbenches and the encoder replay |
| `layout/` | Magic Tcl scripts that draw ota, mdac_array and MDAC1 from the kit's generators, and the plot script of the layout picture |
| `arnad/` | Python: measurements, command benches (adc, wakeup, mismatch, over-range, OTA), encoder model, flow script, crossings runner |
| `model/` | the behavioural model: stage transfers, overlap and add, DNL and INL |
| `flow/` | stock OpenROAD flow settings and STA script for the encoder |
| `signoff/` | sign-off configurations (arnad, mdac1), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run, outside CI |
| `tests/` | Python tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review record, design failures, attempt records, simulation settings, crossings |

## 5. Use

The project needs `signoff`, the sign-off command installed on this machine.
It judges every bench against the specification's limits, and only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list in `signoff/pending`, which CI prints.

The test command that CI runs is `make check`: the Python tests, the layout,
then `signoff run` on every configuration in `signoff/` (the converter's in
front, the others beside it, their logs printed after it), then the pending
list.
The other targets below are run by hand and record their results.

| Command | What it does |
|---|---|
| `make check` | tests, the layout and the whole sign-off run (CI) |
| `make layout` | draws ota, mdac_array and MDAC1 with Magic into `build/layout/` |
| `make adc` | the whole converter at typical, and `doc/spectrum_typ.png` |
| `make settings-check` | the adc record at the tight and the fast simulator settings, compared decision by decision |
| `make crossings` | block benches at the crossings of the ranges, the SHA's distortion and the over-range inputs, written to `doc/crossings.md` |

A single bench at a single corner is run while designing with
`signoff sim signoff/arnad.toml BENCH --corner typ`.

Packages: numpy, pytest and matplotlib from PyPI. ngspice, Icarus Verilog,
Magic, KLayout's Python module, OpenROAD and the IHP SG13G2 kit are used where
the machine has them.
