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
reaches the output at every corner. PD must stay high across at least one
falling CLK edge, where the encoder samples it; a shorter pulse disturbs the
conversions while VALID stays high.

CLK must have a 50 % duty cycle, as in every bench. MDAC1 amplifies while CLK
is high, and with CLK high for 40 % of the period the residue bench on the
drawn MDAC1 leaves 0.146 % of the residue unsettled at slow_cold, against the
0.1 % of residue_settling (0.063 % at 45 %, 0.040 % at 50 %;
`signoff sim signoff/mdac1.toml mdac_settle --corner slow_cold` on commit
4c870f8, with the amplification phase of `tb/mdac_settle.inc` cut to 195 and
220 ns of the 500 ns period for the first two).

## 2. Results

The table below lists each row of the specification and of the project with
its latest figure. The figures come from the clean-clone run of `.ci/run` on
commit f340549 (the sign-off run of `signoff/arnad.toml` and
`signoff/mdac1.toml`); later commits change only the pending list, the
documents and the layout picture. In that run the OTA and the MDAC array are their
drawings, extracted by Magic (capacitance only), and every other block is its
schematic with junction areas and estimated wire loads on every gate output,
switch driver and wire between blocks. The rows still open are listed, with
their reasons, in `signoff/pending`, which CI prints.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| OTA DC gain, smallest over r = -1 to +1 (ota_gain), drawn OTA | >= 68 dB | 76.42 | 76.23 | 76.49 | met |
| OTA headroom over the swing (ota_headroom), drawn OTA | >= 50 mV | 77.7 | 56.8 | 62.5 | met |
| OTA output common mode from VCM (ota_cm_error), drawn OTA | <= 10 mV | 6.37 | 6.74 | 10.19 | listed |
| OTA phase margin (ota_stability), drawn OTA | >= 60 deg | 70.9 | 67.6 | 65.4 | met |
| CMFB phase margin (cmfb_stability), drawn OTA | >= 45 deg | 55.9 | 52.7 | 56.4 | met |
| Bias start-up (bias_startup) | <= 2 us | 0.978 | 1.050 | 0.973 | met |
| Residue settling, six codes (residue_settling) | <= 0.1 % | 0.0040 | 0.039 | 0.0014 | met |
| Settled residue against 8x - (c - 7) (residue_static_error) | <= 0.25 LSB | 0.162 | 0.160 | 0.172 | met |
| Flash decisions 5 mV from T9 (flash_decision) | 0 errors | 0 | 0 | 0 | met |
| Flash decisions 5 mV from T1, T15 at VCM +/- 10 mV (flash_decision_outer) | 0 errors | 0 | 0 | 0 | met |
| Comparator offset, rms, 16 samples (comparator_offset) | <= 4 mV | | 2.60 | | met |
| Phase non-overlap, min and max | 1 to 4 ns | 1.80 | 3.07, 3.08 | 1.20 | met |
| Top-plate phase lead (phase_lead) | >= 3 ns | 4.25 | 6.18 | 3.39 | met |
| Power-down current (pd_current) | <= 3 uA | | | 1.23 | met |
| Power-down reference current | <= 1 uA | 0.030 | 0.001 | 0.847 | met |
| Power-down input current | <= 1 uA | 0.003 | 0.004 | 0.127 | met |
| SNDR, whole converter (adc_sndr_typ, adc_sndr) | >= 56 dB | 62.36 (SFDR 64.3) | 64.56 (SFDR 70.2) | 61.74 (SFDR 68.0) | met |
| Active power (active_power) | <= 6 mW | 3.99 | 2.40 | 6.41 | met at typ, where the row is set |
| Wake-up, both CLK levels (wakeup) | <= 5 us | 2.50 | 2.50 | 2.50 | met |
| Wake-up stretch | <= 2 us | 2.50 | 2.50 | 2.50 | missed (stretch) |
| Mismatch yield, 40 samples (mismatch_yield) | >= 95 % | | 40 of 40 (worst-case DNL 0.16 to 0.36 LSB) | | met |
| Encoder bench and reset test | 0, 0 | 0, 0 | | | met |
| Flow violations, setup and hold slack | 0, >= 0, >= 0 ns | 0, 225.1, 0.383 | | | met |
| MDAC1 residue settling, drawn MDAC1 (mdac1) | <= 0.1 % | 0.0042 | 0.040 | 0.0015 | met |
| SNDR, model (sndr) | >= 56 dB | not built | | | listed |
| Model against transistors (model_agreement) | <= 2 dB | not built | | | listed |

The comparator's complementary preamplifier holds its offset to 2.60 mV rms
and its outer thresholds within 1 mV of their place when the input common mode
moves by 10 mV. Each comparator input loads its source with 56 to 82 fF, and
the block benches load the OTA with that 1.1 pF per side. The drawn OTA meets
its phase margins with its second stage at about 245 uA a side at typ and the
CMFB tracks laid between the PMOS and NMOS switch gate lines, with VC on the
capacitors' top plates (doc/failures.md, section 43). Its gain holds 68 dB at
1.08 V and 85 C too, since its NMOS cascode bias stands on an NMOS that
follows the folding sinks' Vdsat over corners (section 46). Its output common
mode is 0.19 mV over its limit at fast_hot, because VC still couples unequally
to the two sense plates (doc/attempts/ota_cm_error.md), so the planted OTA
fault, which that row catches with 246.5 mV at typ, is still listed too. Every one of the 40
mismatch samples gives a figure now and passes, judged at the worse end of
each threshold's bracket (section 45).

The crossings of the ranges run outside CI with `make crossings`, whose
record is `doc/crossings.md`; each row names its run. The OTA's gain bench ran
there on the drawn OTA of commit 4c870f8: ota_gain holds at every crossing,
70.4 dB at worst (fast devices, 1.08 V, 85 C), and ota_headroom misses at
1.08 V and 85 C, 9.0 mV at worst, where the output PMOS nears its knee at the
top of the swing (listed). The other benches' rows there are from an earlier
circuit, before the present OTA reset switches and comparator, and have not
been run again.

The spectrum below is that of an earlier circuit's 32 codes at typical
(schematic, `signoff sim signoff/arnad.toml adc --corner typ` with the cells of
that time), written by `make adc` with `arnad/plot_spectrum.py`; it has not
been redrawn for the present cells.

![Spectrum at typical](doc/spectrum_typ.png)

### Drawn MDAC1

MDAC1 is drawn by `layout/mdac1.tcl`, which places the array of
`layout/mdac_array.tcl` beside the OTA of `layout/ota.tcl`. The sixteen unit
capacitors lie in one row inside a ring of dummy units, the two sides
alternating about a common centroid, with the switch and driver slices below
them. The figures below come from `signoff run signoff/mdac1.toml` in the same
CI run: zero DRC errors and an LVS match for each of the three cells.

| Cell | Area |
|---|---|
| ota | 25,253 um2 |
| mdac_array | 32,044 um2 |
| mdac1 | 81,742 um2 |

The picture is written by `layout/plot.py` from `build/layout/mdac1.gds`.

![MDAC1 layout](doc/mdac1_layout.png)

## 3. Simulation time

The whole converter runs at the fast simulator settings of `doc/simulation.md`
(KLU, breakpoints every 0.5 ns over the 16 ns after each CLK edge, reltol
1e-3, trtol 3) and falls back once to steadier settings if a run stops on
'timestep too small'. The encoder runs afterwards in Icarus on the run's logic
lines. The adc record is two runs of 16 codes, and the wake-up bench is one
run released at CLK high whose own tail gives the settled code beside a
shorter run released at CLK low. Each long bench prints cpu_s, and `.ci/run`
prints the CPU seconds of the whole run. The table below lists the CPU seconds
of the long benches in the clean-clone CI run of commit f340549.

| Bench | Corners or samples | CPU s | Note |
|---|---|---|---|
| adc | typ | 3,051 | 154.3 per us, no retry |
| adc | slow_cold | 3,144 | 159.0 per us, no retry |
| adc | fast_hot | 2,880 | 145.7 per us, no retry |
| wakeup | typ, slow_cold, fast_hot | 2,027, 2,025, 1,912 | 150 to 159 per us, no retry |
| mismatch | 40 samples at slow_cold | 6,161 | 125 to 223 a sample, 154 on average |
| every other bench, the faults and mdac1 | | 8,788 | the remainder of the total |
| whole run, as printed by `.ci/run` | | 29,988 | budget 28,000, missed and listed |

That run took 75 minutes of wall time on 8 cores, with `signoff/mdac1.toml`
run after the converter's configuration. The run is 1,988 CPU s over its
budget. The mismatch samples (154 CPU s each on average against the plan's
60) are most of the overrun; the row is listed in `signoff/pending`.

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
then `signoff run` on every configuration in `signoff/`, then the pending
list.
The other targets below are run by hand and record their results.

| Command | What it does |
|---|---|
| `make check` | tests, the layout and the whole sign-off run (CI) |
| `make layout` | draws ota, mdac_array and MDAC1 with Magic into `build/layout/` |
| `make adc` | the whole converter at typical, and `doc/spectrum_typ.png` |
| `make settings-check` | the adc record at the tight and the fast simulator settings, compared decision by decision |
| `make crossings` | block benches at the crossings of the ranges, the SHA's distortion and the over-range inputs, written to `doc/crossings.md`; `BENCHES="ota_ac"` runs only the benches named |

A single bench at a single corner is run while designing with
`signoff sim signoff/arnad.toml BENCH --corner typ`.

Packages: numpy, pytest and matplotlib from PyPI. ngspice, Icarus Verilog,
Magic, KLayout's Python module, OpenROAD and the IHP SG13G2 kit are used where
the machine has them.
