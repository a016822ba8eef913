# Attempts: OTA output common mode on the drawn OTA

The row ota_cm_error holds the OTA's output common mode within 10 mV of VCM over the residue's whole swing, at every corner, on the extracted OTA. The schematic meets it with 3.98 mV at fast_hot (`signoff sim signoff/arnad.toml ota_ac --corner fast_hot --schematic`). The drawn OTA adds the charge that its switch-control wiring couples into the CMFB's floating nodes at each edge, and the SC loop settles where the refresh capacitor Cr removes that charge again, so the extra error is about the charge over Cr (198 fF). The attempts so far are listed below with their figures; fast_hot is still unmet, by 0.49 mV.

| Attempt | Drawing | Figure | Run |
|---|---|---|---|
| 1 | CMFB tracks below every switch-control line of the shared logic zone (layout of commit cab95ee) | 15.1 mV at typ, 9.7 mV at slow_cold, 20.5 mV at fast_hot | clean-clone run of `.ci/run` on commit cab95ee |
| 2 | CMFB tracks between the PMOS switch gate lines above and the NMOS ones below, two spare tracks each side, driven nets at the group's edges; second stage at 210 uA a side (the present layout) | 7.58 mV at typ, 5.71 mV at slow_cold, 11.28 mV at fast_hot; S and SB couple into VC within 0.12 fF, into each Cr plate within 0.4 fF | `signoff sim signoff/arnad.toml ota_ac --corner typ`, `--corner slow_cold` and `--corner fast_hot` on commit e5e0cb1 |
| 3 | As 2, with each CMFB switch's gate line on the track next to its own row, and VC's side of the CMFB capacitors (VC, RBA, RBB) on the top plates; the S line to the stage-1 reset switch had run under the sense capacitors' VC plates (the present layout) | 6.26 mV at typ, 7.00 mV at slow_cold, 10.49 mV at fast_hot; S and SB couple into VC within 0.12 fF and into each Cr plate within 0.1 fF | `signoff sim signoff/arnad.toml ota_ac --corner typ`, `--corner slow_cold` and `--corner fast_hot` on commit 3d5bf83 |

On the way to attempt 3, the gate-line order alone gave 12.66 mV at fast_hot (S then 0.92 fF ahead of SB on VC), and S and SB drivers of 2 and 1 um on top of it 12.15 mV; neither was kept. What is left varies with the output swing: VC couples 6.2 fF to STB and 2.9 fF to STA, and 1.8 fF to ZB with nothing to ZA, so the differential output moves VC.

Doubling Cr and Cs (16.3 um sides) halves the charge's effect, but the present placement script then shorts the capacitors' bottom plates to their neighbours (LVS fails), so it needs the CMFB capacitors placed anew. That, and VC routed at equal distance from both sense plates and clear of ZB, are the next steps.
