# Arnad

Arnad is a 10-bit, 2 MS/s pipelined ADC hard macro on IHP SG13G2 for the
analog output of a line-scan image sensor. It converts a 1 Vpp differential
input from a supply of 1.08 to 1.32 V over -20 to 85 C, and powers down
between line readouts. A flip-around sample-and-hold (SHA) feeds two 4-bit
MDACs with a gain of eight and one bit of redundancy, and a 4-bit flash closes
the chain. Both MDACs use merged-capacitor switching (MCS): eight unit cap_cmim
capacitors per side instead of sixteen, with the midscale level taken from the
common-mode reference. The circuits are hand-written SPICE on the kit's
sg13_lv devices, and the only logic is the SystemVerilog encoder.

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
D = 64 c1 + 8 c2 + c3, with a latency of two clock periods.

## 2. Results

The table below lists each row of the specification with its latest figure.
Every figure comes from the schematic (transistor level, with junction areas
and estimated wire loads) unless it says otherwise, and names the run that made
it. `signoff sim` is one bench at one corner while designing, and the sign-off
run is `signoff run signoff/arnad.toml` in CI. The rows still open are listed in
`signoff/pending`.

| Row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| OTA DC gain (ota_gain) | >= 68 dB | 73.1 | 72.1 | 72.3 | schematic, signoff sim ota_ac |
| OTA phase margin (ota_stability) | >= 60 deg | 74.9 | 74.8 | 74.9 | schematic, signoff sim ota_loop |
| CMFB phase margin (cmfb_stability) | >= 45 deg | 62.5 | 63.3 | 61.7 | schematic, signoff sim ota_loop |
| Bias start-up (bias_startup) | <= 2 us | 0.97 | 1.04 | 0.97 | schematic, signoff sim bias_startup |
| Residue settling (residue_settling) | <= 0.1 % | 0.0056 | 0.074 | 0.0008 | schematic, signoff sim mdac_settle |
| Power-down current (pd_current) | <= 3 uA | | | 1.09 | schematic, signoff sim pd |
| Encoder bench errors (encoder_bench) | 0 | 0 | | | RTL, signoff sim encoder |
| Encoder unknown outputs after reset (encoder_reset) | 0 | 0 | | | RTL, signoff sim encoder |
| Flow violations, setup and hold slack | 0, >= 0, >= 0 ns | 0, 225.1, 0.09 | | | routed encoder, signoff sim flow |
| SNDR, whole converter (adc_sndr_typ, adc_sndr) | >= 56 dB | pending | pending | pending | schematic, adc bench |
| Active power (active_power) | <= 6 mW | pending | | | schematic, adc bench |
| Wake-up (wakeup) | <= 5 us | pending | pending | pending | schematic, wakeup bench |
| SNDR, model (sndr) | >= 56 dB | not built | not built | not built | model |
| Mismatch yield (mismatch_yield) | >= 95 % | | not built | | model with schematic residues |

## 3. Simulation time

One whole-converter run costs far more than the plan's estimate of 35 s a
conversion. The first two clock periods of a run at typical took 4.6 CPU
minutes (sign-off run of this commit, adc bench), and about 1.2 us of converter
time took 400 to 500 CPU seconds in the scratch runs that chose the simulator
settings. Each clock edge brings some 500 time points, from the comparators,
switch drivers and phase buffers. The adc bench therefore splits its 32-sample
record into four runs of 8 codes side by side, and the wake-up bench runs its
three records side by side. The CPU seconds of each are printed as cpu_s.

XSPICE holds the truncation tolerance (trtol) at 1 in a deck with the encoder.
Raising it halves the time points, but the whole converter then stops on
'timestep too small' at a P1 falling edge, so it stays at 1. At slow_cold the
whole converter finds no operating point in power-down yet, and one wake-up
run at typical stops at 540 ns; both are listed in `signoff/pending`.

## 4. Files

The table below lists where each part of the design is kept.

| Path | Content |
|---|---|
| `cells/` | leaf cells, one SPICE subcircuit each: ota, sha_core, mdac_array, comparator, ladder, bias, clockgen |
| `top/` | levels above the leaf cells: sha, mdac, subadc, flash, adc_core |
| `rtl/encoder.sv` | thermometer decode, stage alignment, overlap and add, power-down synchroniser and VALID |
| `tb/` | ngspice decks of the block benches, the whole-converter bench include and the encoder testbenches |
| `arnad/` | Python: measurement (spectrum, wake-up), command benches, encoder model, flow script |
| `flow/` | stock OpenROAD flow settings and STA script for the encoder |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review record, design failures, attempt records |

## 5. Use

The project needs `signoff`, the sign-off command installed on this machine.
It judges every bench against the specification's limits, and only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list in `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine. The first converts a
coherent sine with the whole converter at typical, prints the SNDR and writes
`doc/spectrum_typ.png`. The second is the test command that CI runs: the
Python tests, then `signoff run signoff/arnad.toml`, then the pending list.

```
make adc
make check
```

A single bench at a single corner is run while designing with
`signoff sim signoff/arnad.toml BENCH --corner typ`.

Packages: numpy, pytest and matplotlib from PyPI. ngspice, Icarus Verilog,
OpenROAD and the IHP SG13G2 kit are used where the machine has them.
