| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT peak to peak at 10 mA after settling, transistors | at most 40 | 13.2 | mV | ff_cold | 4.67 | 13.2 | met on the schematic |
| ripple at 10 mA from the Python model with parameters from block simulations at the same corner | no limit | 7.3247 | mV | tt | 7.3247 | 7.3247 | measured on the schematic (stretch) |
| mismatches of the self-checking controller bench against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
