# Arnad simulation settings

## 1. Converter decks

The whole converter is about 1,900 PSP transistors. Its encoder runs afterwards in Icarus (tb/encoder_replay.sv) on the run's CLK, reset, PD and thermometer lines, each crossed at 0.55 V as a bridge would, and writes the code record. Each CLK edge sets off the phase buffers, the switch drivers and the comparators' regeneration, and at the tight settings it drew about 550 time points, so one conversion cost about 360 CPU s. The converter decks (arnad/converter.py) therefore run at the fast settings below, and fall back once to the steady settings if a run stops on 'timestep too small'. The retries figure of the adc and wakeup benches counts such fallbacks.

| Settings | reltol | trtol | Breakpoints |
|---|---|---|---|
| tight | 1e-4 | 1 | none |
| fast | 1e-3 | 3 | every 0.5 ns over the 16 ns after each CLK edge |
| steady | 1e-3 | 1 | as fast |

The largest step is ngspice's default, the 5 ns print step.

Every setting factors the matrix with KLU (`.options klu`). With Sparse 1.3, which ngspice selects by default here, the slow_cold decks stopped while RDY rose, and with KLU they still can (doc/failures.md, section 37). With the encoder in the deck through d_cosim, as the trials and the comparison of sections 2 and 3 were run, XSPICE held trtol at 1 unless xtrtol set it, and at slow_cold the fast settings still stopped 2.7 ns after a CLK rise, where the same deck without the encoder ran through (section 39). The encoder drives nothing analog, so replaying it on the finished run's lines gives it the same inputs at the same times.

The breakpoints come from a bench-only PWL source on a node of its own. The 16 ns window is twice the slowest delay of the clock generator (a 5.8 ns lead of Px behind PxE and 2.9 ns of non-overlap at slow_cold), so it covers every corner without depending on one corner's timing. The gear method and the kit's models are as in every other bench.

A second bench-only source places a breakpoint every 2 ns over the 800 ns after the power-down release, at every setting. Without it a step of several nanoseconds across RDY's rise could send Newton off the rails in the clock generator's enable latches at slow_cold, and every shorter retry then started from the NaN (doc/failures.md, section 44). The residue bench and the mismatch bench's residue deck hold their steps short over the same wake-up in the same way.

## 2. Trials

The settings were chosen from trial runs of the converter deck of arnad/converter.py over the first 2.5 us (power-down release at 100 ns, clock restart, five CLK edges with the pipeline running), on the cells of commit 5b07ca5 with a scratch header per corner. These trial decks were not kept. The table below lists them.

| Trial | Corner | reltol | trtol | Breakpoint step | CPU s | Result |
|---|---|---|---|---|---|---|
| A | typ | 1e-4 | 1 | none | 812 | ran through, 4,976 points |
| B | typ | 1e-3 | 1 | 1 ns | 488 | ran through, 2,832 points, same decisions as A |
| B | fast_hot | 1e-3 | 1 | 1 ns | 106 | stopped 0.3 ns after the CLK fall at 375 ns |
| A | fast_hot | 1e-4 | 1 | none | 100 | stopped at the same point |
| C | typ | 1e-4 | 7 | 1 ns | 497 | stopped 4.5 ns after the CLK rise at 2.125 us |
| D | typ | 1e-3 | 7 | 1 ns | 402 | stopped 4.5 ns after the CLK fall at 2.375 us |
| E | typ | 1e-3 | 7 | 0.25 ns | 411 | stopped 1.6 ns after the CLK fall at 2.375 us |
| E | fast_hot | 1e-3 | 7 | 0.25 ns | 398 | ran through |
| F | typ | 1e-3 | 3 | 0.5 ns | 379 | ran through, same decisions as A |
| F | fast_hot | 1e-3 | 3 | 0.5 ns | 372 | ran through |

The stop at fast_hot with trtol held at 1 comes from the encoder's input bridges (doc/failures.md, section 23). Setting F became the fast settings, and B the steady ones.

## 3. The adc record at both settings

`make settings-check` runs the adc bench at typical once at the tight and once at the fast settings, and `arnad/compare_settings.py` compares every comparator decision of the 32-code record (the thermometer buses at each CLK rise from three periods before the first code of the window) and the SNDR, which must move by less than 0.3 dB. The target was not run as a whole in one go. Its two halves were run on the same circuit (the cells, levels and encoder of commit 4daad2d, schematic), and the comparison script was run on their folders:

| Record | Command | SNDR | CPU s |
|---|---|---|---|
| tight | `ARNAD_SETTINGS=tight signoff sim signoff/arnad.toml adc --corner typ --out build/settings_tight` | 64.859 dB | 6,415 (324 per us) |
| fast | `signoff sim signoff/arnad.toml adc --corner typ --out build/adc_typ` | 64.859 dB | 4,178 (211 per us, one retry) |

Of the 1,548 comparator decisions compared, 9 differ, all at one CLK edge of the second run (9.625 us): SUBADC1 read code 1 at the tight settings and 2 at the fast ones for a sample that sat on its threshold, and SUBADC2 read 11 and 3, so both records give the same output code through the stage's redundancy. Every one of the 32 codes is the same, and the SNDR moves by 0.000 dB. In the fast record the first run stopped at the fast settings and ran again at the steady ones (section 1), so its decisions compare the tight with the steady settings, and those of the second run the tight with the fast ones.

## 4. Records

The first adc run at the fast settings (`signoff sim signoff/arnad.toml adc --corner typ`, commit 0c4d639 with the reference-net wire loads of 14aeb76, schematic) gave 60.59 dB SNDR, 63.22 dB SFDR and 3.20 mW in 2,008 CPU s for two runs of 9.885 us, 101.6 CPU s per microsecond. The landed circuit had given 60.6 dB SNDR and 63.2 dB SFDR at the tight settings in four runs of 8 codes. The same deck with the reworked OTA, power-down levels and wire loads (the fast record of section 3) gave 64.86 dB SNDR, 71.34 dB SFDR and 3.39 mW.

At slow_cold the fast settings stopped at 2.128 us (2.74 ns after a CLK rise) in one adc run and in the wake-up run released at CLK high, and the steady settings then stopped at 0.455 us and 0.482 us, near the bias's RDY (doc/failures.md, sections 36, 37 and 39). With KLU and the encoder replayed after the run, every adc and wake-up run of the clean-clone CI run of commit cab95ee went through at the fast settings with no retry, at every corner: 181.9 to 200.0 CPU s per us for the adc record and 177 to 192 for the wake-up runs, with the drawn OTA and array (README, section 3).