# Crossings (written by make crossings from benches/crossings.toml; OTA and comparator extracted, the other blocks schematic)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator decision for 1 mV with its level_down, worse of both flips (extracted) | at most 80 | 13.734 | ns | ff_hot_3v0 | 9.9059 | 13.734 | met on the schematic |
| Integrator loop phase margin, worst state | at least 60 | 85.993 | deg | ss_cold_passives_bcs | 85.993 | 93.601 | met on the schematic |
| vcm from 1.5 V at the loop bench's operating points | at most 100 | 66.264 | mV | ff_hot_passives_wcs | 46.89 | 66.264 | met on the schematic |
| Reference loop phase margin | at least 45 | 66.895 | deg | ss_cold_passives_bcs | 66.895 | 70.176 | met on the schematic |
| Bias settled within 1% after a 10 us ramp | at most 20 | 7.2026 | us | ss_cold_3v6 | 4.4383 | 7.2026 | met on the schematic |
| Bias settled within 1% within 20 us of the end of a 1 ms ramp | at most 20 | 0 | us | ss_cold_3v6 | 0 | 0 | met on the schematic |
| Bias settled within 1% within 20 us of the end of a 100 ms ramp | at most 20 | 0 | us | ss_cold_3v6 | 0 | 0 | met on the schematic |
| Dump buffer loop phase margin | at least 60 | 78.603 | deg | ff_hot_3v0 | 78.603 | 98.24 | met on the schematic |
| Highest level_up output while dvdd is absent after avdd | at most 0.3 | 0.0022991 | V | ss_cold_passives_bcs | 0.000634 | 0.0022991 | met on the schematic |
| The clock's level_up output reaches avdd less 0.3 V once dvdd is up | at least 2.7 | 3.0241 | V | ff_hot_3v0 | 3.0241 | 3.6972 | met on the schematic |
| Largest trim step against I0 | at most 1 | 0.9656 | % | ss_cold_3v6 | 0.9643 | 0.9656 | met on the schematic |
| Largest trim step against 50 nA | at most 1.1 | 1.0908 | % | ss_cold_passives_bcs | 0.8746 | 1.0908 | met on the schematic |
| Smallest trim step | at least 0 | 0.8457 | % | ff_hot_passives_wcs | 0.8457 | 0.8467 | met on the schematic |
