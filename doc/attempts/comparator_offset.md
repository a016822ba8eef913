# Attempts: comparator offset

The row comparator_offset holds the rms input-referred offset of the comparator at slow_cold to 4 mV, the sigma that the DNL budget needs. The attempts so far are listed below with their figures. The fourth cell meets the row.

| Attempt | Cell | Figure | Run |
|---|---|---|---|
| 1 | StrongARM with two NMOS pairs, sources at VSS, clock switches at the drains (the landed cell) | 104.2 mV rms, mean of 16 samples, schematic | clean-clone run of `.ci/run` on commit c46b179 |
| 2 | Two-stage dynamic comparator: PMOS pairs 8/0.5 um on source clock switches with cascodes, integrating nodes reset to VSS, NMOS regenerative stage | 3.9 mV mean rms over 8 samples at slow_cold and 8.7 mV over 16 at typ, schematic; ladder kick 40 mV against 4 mV, 7 errors in cmp_edge at slow_cold | scratch runs of tb/cmp_offset.sp and `signoff sim signoff/arnad.toml cmp_edge --corner slow_cold`, cell not kept |
| 3 | Static preamplifier in front of the StrongARM: pairs INP/REFP and REFN/INN, each with an NMOS and a PMOS half on one steered tail | no operating point in the comparator banks, so no offset figure; about 42 fF per input and a gain of 2.3 to 4.3 in single-comparator decks | scratch decks of one comparator, cell not kept |
| 4 | Complementary differential-difference preamplifier running all the time, with a common-mode loop that holds its NMOS and PMOS halves at equal current, ahead of a StrongARM with a reset equaliser and the set/reset latch (the present cell) | 2.60 mV rms, mean of 16 samples at slow_cold, schematic; no wrong decision in cmp_edge at T9, T1 and T15 at any corner | `signoff sim signoff/arnad.toml cmp_offset --corner slow_cold` and `cmp_edge` at each corner, on the cell of commit a0f0865 |
