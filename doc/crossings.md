# Crossings (written by make crossings from benches/crossings.toml; schematic)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator loop phase margin, worst state | at least 60 | 88.339 | deg | ss_cold_passives_bcs | 88.339 | 94.214 | met on the schematic |
| vcm from 1.5 V at the loop bench's operating points | at most 100 | 97.013 | mV | ss_cold_passives_bcs | 49.405 | 97.013 | met on the schematic |
| Reference loop phase margin | at least 45 | 66.802 | deg | ss_cold_passives_bcs | 66.802 | 70.254 | met on the schematic |
| Bias settled within 1% after a 10 us ramp | at most 20 | 10.439 | us | ss_cold_3v6 | 0.80159 | 10.439 | met on the schematic |
| Dump buffer loop phase margin | at least 60 | 78.603 | deg | ff_hot_3v0 | 78.603 | 98.24 | met on the schematic |
| Highest level_up output while dvdd is absent after avdd | at most 0.3 | 3.4026e-06 | V | ff_hot_passives_wcs | 2.0711e-06 | 3.4026e-06 | met on the schematic |
| The clock's level_up output reaches avdd less 0.3 V once dvdd is up | at least 2.7 | 3.0259 | V | ss_cold_passives_bcs | 3.0259 | 3.6287 | met on the schematic |
| Largest trim step against I0 | at most 1 | 0.9656 | % | ss_cold_3v6 | 0.9643 | 0.9656 | met on the schematic |
| Largest trim step against 50 nA | at most 1.1 | 1.0908 | % | ss_cold_passives_bcs | 0.8746 | 1.0908 | met on the schematic |
| Smallest trim step | at least 0 | 0.8457 | % | ff_hot_passives_wcs | 0.8457 | 0.8467 | met on the schematic |
