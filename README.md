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
| OTA DC gain (ota_gain) | >= 68 dB | 73.1 | 72.1 | 72.3 | schematic, sign-off run, ota_ac |
| OTA unity-gain frequency, MDAC load | 75 MHz planned | 72.3 | 53.5 | 98.7 | schematic, sign-off run, ota_ac |
| OTA phase margin (ota_stability) | >= 60 deg | 74.9 | 74.8 | 74.9 | schematic, sign-off run, ota_loop |
| CMFB phase margin (cmfb_stability) | >= 45 deg | 62.5 | 63.3 | 61.7 | schematic, sign-off run, ota_loop |
| Bias start-up (bias_startup) | <= 2 us | 0.98 | 1.04 | 0.97 | schematic, sign-off run, bias_startup |
| Residue settling (residue_settling) | <= 0.1 % | 0.0056 | 0.074 | 0.0008 | schematic, sign-off run, mdac_settle |
| Power-down current (pd_current) | <= 3 uA | | | 1.09 | schematic, sign-off run, pd |
| Power-down reference current | <= 1 uA | 0.027 | no operating point | 0.34 | schematic, sign-off run, pd |
| Power-down input current | <= 1 uA | 0.005 | no operating point | 0.04 | schematic, sign-off run, pd |
| Flash decisions 5 mV from a threshold | 0 errors | 0 | 0 | 0 | schematic, sign-off run, cmp_edge |
| Phase non-overlap, min and max | 1 to 4 ns | 1.69 | 2.87 | 1.15 | schematic, sign-off run, clock_phases |
| Top-plate phase lead (phase_lead) | >= 3 ns | 4.10 | 5.79 | 3.30 | schematic, sign-off run, clock_phases |
| Encoder bench errors (encoder_bench) | 0 | 0 | | | RTL, signoff sim encoder |
| Encoder unknown outputs after reset (encoder_reset) | 0 | 0 | | | RTL, signoff sim encoder |
| Flow violations, setup and hold slack | 0, >= 0, >= 0 ns | 0, 224.5, 0.40 | | | routed encoder, signoff sim flow |
| SNDR, whole converter (adc_sndr_typ, adc_sndr) | >= 56 dB | 60.6 (SFDR 63.2) | no operating point | not run to the end | schematic, signoff sim adc |
| Active power (active_power) | <= 6 mW | 3.20 | | | schematic, signoff sim adc |
| Wake-up (wakeup) | <= 5 us | stops at 540 ns | no operating point | not finished | schematic, sign-off run, wakeup |
| SNDR, model (sndr) | >= 56 dB | not built | not built | not built | model |
| Mismatch yield (mismatch_yield) | >= 95 % | | not built | | model with schematic residues |

The sign-off run is the clean-clone run of `.ci/run` on the second commit of
this work, stopped before its whole-converter benches finished because their
stimulus was at twice full scale. The adc figures come from `signoff sim` of
the corrected bench.

The spectrum below is that of the 32 codes of the typical run (schematic,
`signoff sim signoff/arnad.toml adc --corner typ`), written by `make adc` with
`arnad/plot_spectrum.py`.

![Spectrum at typical](doc/spectrum_typ.png)

## 3. Simulation time

One whole-converter run costs far more than the plan's estimate of 35 s a
conversion. The four runs of the adc bench at typical (7.4 us of converter
time each, signoff sim adc) took 11551 CPU seconds together, about
361 s a conversion, and about 1.2 us of converter time took 400 to 500
CPU seconds in the scratch runs that chose the simulator settings. Each clock edge brings some 500 time points, from the comparators,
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
