| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| untrimmed VREF at the reset code, 27 C, 3.3 V, 1.2 V class | at least 1.2, at most 1.26 | 1.215 | V | tt | 1.215 | 1.215 | met on the schematic |
| code picked from one untrimmed reading against the brute-force best | at most 1 |  | LSB |  |  |  | not measured |
| supply rejection at 10 kHz | at least 40 | 55.194 | dB | ff_hot | 55.194 | 65.444 | met on the schematic |
| loop phase margin with 10 pF and 100 kOhm load | at least 50 | 58.85 | deg | ff_hot temp=125 | 58.85 | 69.781 | met on the schematic |
| untrimmed_spread | at most 0.00667 | 0.0099426 |  | tt, sigma/mean of 20 samples | 0.0099426 | 0.0099426 | missed on the schematic (stretch) |
| output noise density at 1 kHz, estimated from .noise | at most 1 | 1.6491 | uV/rtHz | tt | 1.6491 | 1.6491 | missed on the schematic (stretch) |
