| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the OTA's differential loop with its feedback network, load and CMFB | at least 60 | 71.5 | deg | ss_cold_3v6 | 71.5 | 71.5 | met on the schematic |
| Phase margin of the common-mode loop through the CMFB amplifier | at least 45 | 44.2 | deg | ff_hot_wcs | 44.2 | 44.2 | missed |
