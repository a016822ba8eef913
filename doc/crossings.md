# Crossings

This file is written by `make crossings` (arnad/crossings.py), which runs each
block's shortest bench with `signoff sim crossings/crossings.toml BENCH --corner C`
at the crossings of the specification's ranges below. Every figure is from the
schematic, commit c46b179 with uncommitted changes, run on
2026-12-21.

The crossings are the corners below.

| Corner | Process, supply, temperature, passives |
|---|---|
| ss_cold_passives_typ | ss, 1.08 V, -20 C, typical rppd and cap_cmim |
| ff_hot_low_supply | ff, 1.08 V, 85 C, rppd and cap_cmim at bcs |
| ss_passives_fast | ss, 1.08 V, -20 C, rppd and cap_cmim at bcs |
| ff_passives_slow | ff, 1.32 V, 85 C, rppd and cap_cmim at wcs |

The table below lists every row that each bench judged there.

| Bench | Corner | Row | Figure | Unit | Status |
|---|---|---|---|---|---|
| ota_ac | ss_cold_passives_typ | ota_gain | 74.2119 | dB | met on the schematic: 74.2119 dB (at least 68) at ss_cold_passives_typ |
| ota_ac | ss_cold_passives_typ | ota_headroom | 61.5985 | mV | met on the schematic: 61.5985 mV (at least 50) at ss_cold_passives_typ |
| ota_ac | ss_cold_passives_typ | ota_cm_error | 5.73193 | mV | met on the schematic: 5.73193 mV (at most 10) at ss_cold_passives_typ |
| ota_ac | ff_hot_low_supply | ota_gain | 59.4635 | dB | missed on the schematic: 59.4635 dB (at least 68) at ff_hot_low_supply |
| ota_ac | ff_hot_low_supply | ota_headroom | -48.0043 | mV | missed on the schematic: -48.0043 mV (at least 50) at ff_hot_low_supply |
| ota_ac | ff_hot_low_supply | ota_cm_error | 1.68726 | mV | met on the schematic: 1.68726 mV (at most 10) at ff_hot_low_supply |
| ota_ac | ss_passives_fast | ota_gain | 73.4364 | dB | met on the schematic: 73.4364 dB (at least 68) at ss_passives_fast |
| ota_ac | ss_passives_fast | ota_headroom | 58.0389 | mV | met on the schematic: 58.0389 mV (at least 50) at ss_passives_fast |
| ota_ac | ss_passives_fast | ota_cm_error | 6.53367 | mV | met on the schematic: 6.53367 mV (at most 10) at ss_passives_fast |
| ota_ac | ff_passives_slow | ota_gain | 75.5138 | dB | met on the schematic: 75.5138 dB (at least 68) at ff_passives_slow |
| ota_ac | ff_passives_slow | ota_headroom | 83.3364 | mV | met on the schematic: 83.3364 mV (at least 50) at ff_passives_slow |
| ota_ac | ff_passives_slow | ota_cm_error | 4.37624 | mV | met on the schematic: 4.37624 mV (at most 10) at ff_passives_slow |
| ota_loop | ss_cold_passives_typ | ota_stability | 74.5199 | deg | met on the schematic: 74.5199 deg (at least 60) at ss_cold_passives_typ |
| ota_loop | ss_cold_passives_typ | cmfb_stability | 51.9234 | deg | met on the schematic: 51.9234 deg (at least 45) at ss_cold_passives_typ |
| ota_loop | ff_hot_low_supply | ota_stability | 74.9185 | deg | met on the schematic: 74.9185 deg (at least 60) at ff_hot_low_supply |
| ota_loop | ff_hot_low_supply | cmfb_stability | 70.2497 | deg | met on the schematic: 70.2497 deg (at least 45) at ff_hot_low_supply |
| ota_loop | ss_passives_fast | ota_stability | 74.4392 | deg | met on the schematic: 74.4392 deg (at least 60) at ss_passives_fast |
| ota_loop | ss_passives_fast | cmfb_stability | 39.86 | deg | missed on the schematic: 39.86 deg (at least 45) at ss_passives_fast |
| ota_loop | ff_passives_slow | ota_stability | 74.9185 | deg | met on the schematic: 74.9185 deg (at least 60) at ff_passives_slow |
| ota_loop | ff_passives_slow | cmfb_stability | 69.657 | deg | met on the schematic: 69.657 deg (at least 45) at ff_passives_slow |
| bias_startup | ss_cold_passives_typ | bias_startup | 0.98235 | us | met on the schematic: 0.98235 us (at most 2) at ss_cold_passives_typ |
| bias_startup | ff_hot_low_supply | bias_startup | 0.977732 | us | met on the schematic: 0.977732 us (at most 2) at ff_hot_low_supply |
| bias_startup | ss_passives_fast | bias_startup | 0.984225 | us | met on the schematic: 0.984225 us (at most 2) at ss_passives_fast |
| bias_startup | ff_passives_slow | bias_startup | 0.972287 | us | met on the schematic: 0.972287 us (at most 2) at ff_passives_slow |
| mdac_settle | ss_cold_passives_typ | residue_settling | 0.0115534 | % | met on the schematic: 0.0115534 % (at most 0.1) at ss_cold_passives_typ |
| mdac_settle | ss_cold_passives_typ | residue_static_error | 0.409395 | LSB | missed on the schematic: 0.409395 LSB (at most 0.25) at ss_cold_passives_typ |
| mdac_settle | ff_hot_low_supply | residue_settling | 0.00444009 | % | met on the schematic: 0.00444009 % (at most 0.1) at ff_hot_low_supply |
| mdac_settle | ff_hot_low_supply | residue_static_error | 0.876032 | LSB | missed on the schematic: 0.876032 LSB (at most 0.25) at ff_hot_low_supply |
| mdac_settle | ss_passives_fast | residue_settling | 0.00207468 | % | met on the schematic: 0.00207468 % (at most 0.1) at ss_passives_fast |
| mdac_settle | ss_passives_fast | residue_static_error | 0.455501 | LSB | missed on the schematic: 0.455501 LSB (at most 0.25) at ss_passives_fast |
| mdac_settle | ff_passives_slow | residue_settling | 0.00386057 | % | met on the schematic: 0.00386057 % (at most 0.1) at ff_passives_slow |
| mdac_settle | ff_passives_slow | residue_static_error | 0.341005 | LSB | missed on the schematic: 0.341005 LSB (at most 0.25) at ff_passives_slow |
| cmp_edge | ss_cold_passives_typ | flash_decision | 0.0 |  | met on the schematic: 0 (at most 0) at ss_cold_passives_typ |
| cmp_edge | ss_cold_passives_typ | flash_decision_outer | 3.0 |  | missed on the schematic: 3 (at most 0) at ss_cold_passives_typ |
| cmp_edge | ff_hot_low_supply | flash_decision | 0.0 |  | met on the schematic: 0 (at most 0) at ff_hot_low_supply |
| cmp_edge | ff_hot_low_supply | flash_decision_outer | 0.0 |  | met on the schematic: 0 (at most 0) at ff_hot_low_supply |
| cmp_edge | ss_passives_fast | flash_decision | 0.0 |  | met on the schematic: 0 (at most 0) at ss_passives_fast |
| cmp_edge | ss_passives_fast | flash_decision_outer | 3.0 |  | missed on the schematic: 3 (at most 0) at ss_passives_fast |
| cmp_edge | ff_passives_slow | flash_decision | 0.0 |  | met on the schematic: 0 (at most 0) at ff_passives_slow |
| cmp_edge | ff_passives_slow | flash_decision_outer | 3.0 |  | missed on the schematic: 3 (at most 0) at ff_passives_slow |
| clock_phases | ss_cold_passives_typ | phase_nonoverlap | 2.821 | ns | met on the schematic: 2.821 ns (at least 1) at ss_cold_passives_typ |
| clock_phases | ss_cold_passives_typ | phase_nonoverlap_max | 2.8304 | ns | met on the schematic: 2.8304 ns (at most 4) at ss_cold_passives_typ |
| clock_phases | ss_cold_passives_typ | phase_lead | 5.332 | ns | met on the schematic: 5.332 ns (at least 3) at ss_cold_passives_typ |
| clock_phases | ff_hot_low_supply | phase_nonoverlap | 1.57 | ns | met on the schematic: 1.57 ns (at least 1) at ff_hot_low_supply |
| clock_phases | ff_hot_low_supply | phase_nonoverlap_max | 1.572 | ns | met on the schematic: 1.572 ns (at most 4) at ff_hot_low_supply |
| clock_phases | ff_hot_low_supply | phase_lead | 3.5716 | ns | met on the schematic: 3.5716 ns (at least 3) at ff_hot_low_supply |
| clock_phases | ss_passives_fast | phase_nonoverlap | 2.582 | ns | met on the schematic: 2.582 ns (at least 1) at ss_passives_fast |
| clock_phases | ss_passives_fast | phase_nonoverlap_max | 2.5903 | ns | met on the schematic: 2.5903 ns (at most 4) at ss_passives_fast |
| clock_phases | ss_passives_fast | phase_lead | 4.582 | ns | met on the schematic: 4.582 ns (at least 3) at ss_passives_fast |
| clock_phases | ff_passives_slow | phase_nonoverlap | 1.4867 | ns | met on the schematic: 1.4867 ns (at least 1) at ff_passives_slow |
| clock_phases | ff_passives_slow | phase_nonoverlap_max | 1.491 | ns | met on the schematic: 1.491 ns (at most 4) at ff_passives_slow |
| clock_phases | ff_passives_slow | phase_lead | 4.773 | ns | met on the schematic: 4.773 ns (at least 3) at ff_passives_slow |
| sha_hd3 | slow_cold | sha_third_harmonic | -102.799 | dBc | met on the schematic: -102.799 dBc (at most -70) at slow_cold |
| overrange | slow_cold | overrange_clip | 0.0 |  | met on the schematic: 0 (at most 0) at slow_cold |
| overrange | slow_cold | overrange_recovery | 1.0 | LSB | met on the schematic: 1 LSB (at most 2) at slow_cold |
