# Crossings

This file is written by `make crossings` (arnad/crossings.py), which runs each
block's shortest bench with `signoff sim crossings/crossings.toml BENCH --corner C`
at the crossings of the specification's ranges below. `BENCHES="..."` runs only
the benches named, and the rows of the others stay as their last run left them.
The Run column names the commit and date of each row's run, and whether the OTA
and MDAC array were their extracted drawings there or schematics. Every other
block is its schematic.

The crossings are the corners below.

| Corner | Process, supply, temperature, passives |
|---|---|
| ss_cold_passives_typ | ss, 1.08 V, -20 C, typical rppd and cap_cmim |
| tt_hot_low_supply | tt, 1.08 V, 85 C, typical rppd and cap_cmim |
| ss_hot_low_supply | ss, 1.08 V, 85 C, rppd and cap_cmim at wcs |
| ff_hot_low_supply | ff, 1.08 V, 85 C, rppd and cap_cmim at bcs |
| ss_passives_fast | ss, 1.08 V, -20 C, rppd and cap_cmim at bcs |
| ff_passives_slow | ff, 1.32 V, 85 C, rppd and cap_cmim at wcs |

The table below lists every row that each bench judged there.

| Bench | Corner | Row | Figure | Unit | Status | Run |
|---|---|---|---|---|---|---|
| ota_ac | ss_cold_passives_typ | ota_gain | 75.6774 | dB | met on the schematic: 75.6774 dB (at least 68) at ss_cold_passives_typ | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ss_cold_passives_typ | ota_headroom | 60.9245 | mV | met on the schematic: 60.9245 mV (at least 50) at ss_cold_passives_typ | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ss_cold_passives_typ | ota_cm_error | 7.46217 | mV | met on the schematic: 7.46217 mV (at most 10) at ss_cold_passives_typ | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | tt_hot_low_supply | ota_gain | 70.9523 | dB | met on the schematic: 70.9523 dB (at least 68) at tt_hot_low_supply | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | tt_hot_low_supply | ota_headroom | 21.3251 | mV | missed on the schematic: 21.3251 mV (at least 50) at tt_hot_low_supply | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | tt_hot_low_supply | ota_cm_error | 5.41835 | mV | met on the schematic: 5.41835 mV (at most 10) at tt_hot_low_supply | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ss_hot_low_supply | ota_gain | 71.3644 | dB | met on the schematic: 71.3644 dB (at least 68) at ss_hot_low_supply | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ss_hot_low_supply | ota_headroom | 33.8025 | mV | missed on the schematic: 33.8025 mV (at least 50) at ss_hot_low_supply | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ss_hot_low_supply | ota_cm_error | 6.7914 | mV | met on the schematic: 6.7914 mV (at most 10) at ss_hot_low_supply | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ff_hot_low_supply | ota_gain | 70.4143 | dB | met on the schematic: 70.4143 dB (at least 68) at ff_hot_low_supply | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ff_hot_low_supply | ota_headroom | 8.97008 | mV | missed on the schematic: 8.97008 mV (at least 50) at ff_hot_low_supply | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ff_hot_low_supply | ota_cm_error | 6.60668 | mV | met on the schematic: 6.60668 mV (at most 10) at ff_hot_low_supply | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ss_passives_fast | ota_gain | 75.0281 | dB | met on the schematic: 75.0281 dB (at least 68) at ss_passives_fast | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ss_passives_fast | ota_headroom | 62.0369 | mV | met on the schematic: 62.0369 mV (at least 50) at ss_passives_fast | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ss_passives_fast | ota_cm_error | 8.42372 | mV | met on the schematic: 8.42372 mV (at most 10) at ss_passives_fast | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ff_passives_slow | ota_gain | 77.8052 | dB | met on the schematic: 77.8052 dB (at least 68) at ff_passives_slow | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ff_passives_slow | ota_headroom | 61.7313 | mV | met on the schematic: 61.7313 mV (at least 50) at ff_passives_slow | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_ac | ff_passives_slow | ota_cm_error | 9.87739 | mV | met on the schematic: 9.87739 mV (at most 10) at ff_passives_slow | 4c870f8, 2026-12-22, drawn OTA and MDAC array |
| ota_loop | ss_cold_passives_typ | ota_stability | 74.5199 | deg | met on the schematic: 74.5199 deg (at least 60) at ss_cold_passives_typ | c46b179 with uncommitted changes, 2026-12-21, schematic |
| ota_loop | ss_cold_passives_typ | cmfb_stability | 51.9234 | deg | met on the schematic: 51.9234 deg (at least 45) at ss_cold_passives_typ | c46b179 with uncommitted changes, 2026-12-21, schematic |
| ota_loop | ff_hot_low_supply | ota_stability | 74.9185 | deg | met on the schematic: 74.9185 deg (at least 60) at ff_hot_low_supply | c46b179 with uncommitted changes, 2026-12-21, schematic |
| ota_loop | ff_hot_low_supply | cmfb_stability | 70.2497 | deg | met on the schematic: 70.2497 deg (at least 45) at ff_hot_low_supply | c46b179 with uncommitted changes, 2026-12-21, schematic |
| ota_loop | ss_passives_fast | ota_stability | 74.4392 | deg | met on the schematic: 74.4392 deg (at least 60) at ss_passives_fast | c46b179 with uncommitted changes, 2026-12-21, schematic |
| ota_loop | ss_passives_fast | cmfb_stability | 39.86 | deg | missed on the schematic: 39.86 deg (at least 45) at ss_passives_fast | c46b179 with uncommitted changes, 2026-12-21, schematic |
| ota_loop | ff_passives_slow | ota_stability | 74.9185 | deg | met on the schematic: 74.9185 deg (at least 60) at ff_passives_slow | c46b179 with uncommitted changes, 2026-12-21, schematic |
| ota_loop | ff_passives_slow | cmfb_stability | 69.657 | deg | met on the schematic: 69.657 deg (at least 45) at ff_passives_slow | c46b179 with uncommitted changes, 2026-12-21, schematic |
| bias_startup | ss_cold_passives_typ | bias_startup | 0.98235 | us | met on the schematic: 0.98235 us (at most 2) at ss_cold_passives_typ | c46b179 with uncommitted changes, 2026-12-21, schematic |
| bias_startup | ff_hot_low_supply | bias_startup | 0.977732 | us | met on the schematic: 0.977732 us (at most 2) at ff_hot_low_supply | c46b179 with uncommitted changes, 2026-12-21, schematic |
| bias_startup | ss_passives_fast | bias_startup | 0.984225 | us | met on the schematic: 0.984225 us (at most 2) at ss_passives_fast | c46b179 with uncommitted changes, 2026-12-21, schematic |
| bias_startup | ff_passives_slow | bias_startup | 0.972287 | us | met on the schematic: 0.972287 us (at most 2) at ff_passives_slow | c46b179 with uncommitted changes, 2026-12-21, schematic |
| mdac_settle | ss_cold_passives_typ | residue_settling | 0.0115534 | % | met on the schematic: 0.0115534 % (at most 0.1) at ss_cold_passives_typ | c46b179 with uncommitted changes, 2026-12-21, schematic |
| mdac_settle | ss_cold_passives_typ | residue_static_error | 0.409395 | LSB | missed on the schematic: 0.409395 LSB (at most 0.25) at ss_cold_passives_typ | c46b179 with uncommitted changes, 2026-12-21, schematic |
| mdac_settle | ff_hot_low_supply | residue_settling | 0.00444009 | % | met on the schematic: 0.00444009 % (at most 0.1) at ff_hot_low_supply | c46b179 with uncommitted changes, 2026-12-21, schematic |
| mdac_settle | ff_hot_low_supply | residue_static_error | 0.876032 | LSB | missed on the schematic: 0.876032 LSB (at most 0.25) at ff_hot_low_supply | c46b179 with uncommitted changes, 2026-12-21, schematic |
| mdac_settle | ss_passives_fast | residue_settling | 0.00207468 | % | met on the schematic: 0.00207468 % (at most 0.1) at ss_passives_fast | c46b179 with uncommitted changes, 2026-12-21, schematic |
| mdac_settle | ss_passives_fast | residue_static_error | 0.455501 | LSB | missed on the schematic: 0.455501 LSB (at most 0.25) at ss_passives_fast | c46b179 with uncommitted changes, 2026-12-21, schematic |
| mdac_settle | ff_passives_slow | residue_settling | 0.00386057 | % | met on the schematic: 0.00386057 % (at most 0.1) at ff_passives_slow | c46b179 with uncommitted changes, 2026-12-21, schematic |
| mdac_settle | ff_passives_slow | residue_static_error | 0.341005 | LSB | missed on the schematic: 0.341005 LSB (at most 0.25) at ff_passives_slow | c46b179 with uncommitted changes, 2026-12-21, schematic |
| cmp_edge | ss_cold_passives_typ | flash_decision | 0.0 |  | met on the schematic: 0 (at most 0) at ss_cold_passives_typ | c46b179 with uncommitted changes, 2026-12-21, schematic |
| cmp_edge | ss_cold_passives_typ | flash_decision_outer | 3.0 |  | missed on the schematic: 3 (at most 0) at ss_cold_passives_typ | c46b179 with uncommitted changes, 2026-12-21, schematic |
| cmp_edge | ff_hot_low_supply | flash_decision | 0.0 |  | met on the schematic: 0 (at most 0) at ff_hot_low_supply | c46b179 with uncommitted changes, 2026-12-21, schematic |
| cmp_edge | ff_hot_low_supply | flash_decision_outer | 0.0 |  | met on the schematic: 0 (at most 0) at ff_hot_low_supply | c46b179 with uncommitted changes, 2026-12-21, schematic |
| cmp_edge | ss_passives_fast | flash_decision | 0.0 |  | met on the schematic: 0 (at most 0) at ss_passives_fast | c46b179 with uncommitted changes, 2026-12-21, schematic |
| cmp_edge | ss_passives_fast | flash_decision_outer | 3.0 |  | missed on the schematic: 3 (at most 0) at ss_passives_fast | c46b179 with uncommitted changes, 2026-12-21, schematic |
| cmp_edge | ff_passives_slow | flash_decision | 0.0 |  | met on the schematic: 0 (at most 0) at ff_passives_slow | c46b179 with uncommitted changes, 2026-12-21, schematic |
| cmp_edge | ff_passives_slow | flash_decision_outer | 3.0 |  | missed on the schematic: 3 (at most 0) at ff_passives_slow | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ss_cold_passives_typ | phase_nonoverlap | 2.821 | ns | met on the schematic: 2.821 ns (at least 1) at ss_cold_passives_typ | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ss_cold_passives_typ | phase_nonoverlap_max | 2.8304 | ns | met on the schematic: 2.8304 ns (at most 4) at ss_cold_passives_typ | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ss_cold_passives_typ | phase_lead | 5.332 | ns | met on the schematic: 5.332 ns (at least 3) at ss_cold_passives_typ | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ff_hot_low_supply | phase_nonoverlap | 1.57 | ns | met on the schematic: 1.57 ns (at least 1) at ff_hot_low_supply | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ff_hot_low_supply | phase_nonoverlap_max | 1.572 | ns | met on the schematic: 1.572 ns (at most 4) at ff_hot_low_supply | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ff_hot_low_supply | phase_lead | 3.5716 | ns | met on the schematic: 3.5716 ns (at least 3) at ff_hot_low_supply | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ss_passives_fast | phase_nonoverlap | 2.582 | ns | met on the schematic: 2.582 ns (at least 1) at ss_passives_fast | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ss_passives_fast | phase_nonoverlap_max | 2.5903 | ns | met on the schematic: 2.5903 ns (at most 4) at ss_passives_fast | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ss_passives_fast | phase_lead | 4.582 | ns | met on the schematic: 4.582 ns (at least 3) at ss_passives_fast | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ff_passives_slow | phase_nonoverlap | 1.4867 | ns | met on the schematic: 1.4867 ns (at least 1) at ff_passives_slow | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ff_passives_slow | phase_nonoverlap_max | 1.491 | ns | met on the schematic: 1.491 ns (at most 4) at ff_passives_slow | c46b179 with uncommitted changes, 2026-12-21, schematic |
| clock_phases | ff_passives_slow | phase_lead | 4.773 | ns | met on the schematic: 4.773 ns (at least 3) at ff_passives_slow | c46b179 with uncommitted changes, 2026-12-21, schematic |
| sha_hd3 | slow_cold | sha_third_harmonic | -102.799 | dBc | met on the schematic: -102.799 dBc (at most -70) at slow_cold | c46b179 with uncommitted changes, 2026-12-21, schematic |
| overrange | slow_cold | overrange_clip | 0.0 |  | met on the schematic: 0 (at most 0) at slow_cold | c46b179 with uncommitted changes, 2026-12-21, schematic |
| overrange | slow_cold | overrange_recovery | 1.0 | LSB | met on the schematic: 1 LSB (at most 2) at slow_cold | c46b179 with uncommitted changes, 2026-12-21, schematic |
