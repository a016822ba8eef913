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

RESULTS_TABLE

## 3. Simulation time

The whole converter runs at the fast simulator settings of `doc/simulation.md`
(breakpoints every 0.5 ns over the 16 ns after each CLK edge, reltol 1e-3,
trtol 3), at about 100 to 130 CPU s per microsecond of converter time against
about 350 at the tight settings, and falls back once to steadier settings if a
run stops on 'timestep too small'. The adc record is two runs of 16 codes, and
the wake-up bench is one run released at CLK high whose own tail gives the
settled code beside a shorter run released at CLK low. Each long bench prints
cpu_s, and `.ci/run` prints the CPU seconds of the whole run. The table below
lists the CPU seconds of each bench in the CI run named under it.

CPU_TABLE

## 4. Files

The table below lists where each part of the design is kept.

| Path | Content |
|---|---|
| `cells/` | leaf cells, one SPICE subcircuit each: ota, sha_core, mdac_array, comparator, ladder, bias, clockgen, and mdac1 (array and OTA, the drawn first stage) |
| `top/` | levels above the leaf cells: sha, subadc, flash, adc_core |
| `rtl/encoder.sv` | thermometer decode, stage alignment, overlap and add, power-down synchroniser and VALID |
| `tb/` | ngspice decks of the block benches, the whole-converter bench include and the encoder testbenches |
| `arnad/` | Python: measurements, command benches (adc, wakeup, mismatch, over-range), encoder model, flow script, crossings runner |
| `model/` | the behavioural model: stage transfers, overlap and add, DNL and INL |
| `flow/` | stock OpenROAD flow settings and STA script for the encoder |
| `signoff/` | sign-off configurations (arnad, mdac1), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run, outside CI |
| `tests/` | Python tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review record, design failures, simulation settings, crossings |

## 5. Use

The project needs `signoff`, the sign-off command installed on this machine.
It judges every bench against the specification's limits, and only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list in `signoff/pending`, which CI prints.

The test command that CI runs is `make check`: the Python tests, then
`signoff run` on every configuration in `signoff/`, then the pending list.
The other targets below are run by hand and record their results.

| Command | What it does |
|---|---|
| `make check` | tests and the whole sign-off run (CI) |
| `make adc` | the whole converter at typical, and `doc/spectrum_typ.png` |
| `make settings-check` | the adc record at the tight and the fast simulator settings, compared decision by decision |
| `make crossings` | block benches at the crossings of the ranges, the SHA's distortion and the over-range inputs, written to `doc/crossings.md` |

A single bench at a single corner is run while designing with
`signoff sim signoff/arnad.toml BENCH --corner typ`.

Packages: numpy, pytest and matplotlib from PyPI. ngspice, Icarus Verilog,
OpenROAD and the IHP SG13G2 kit are used where the machine has them.
