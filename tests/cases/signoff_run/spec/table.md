| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least -4 | -3.5 | dB | slow_cold | -3.5 | 1.25 | met on the schematic |
| replica_error | at least -20, at most 20 | 14.5 | % | slow_cold sample 2 | -2 | 14.5 | met on the schematic |
| input 1 dB compression point, on the model | at least -8 |  | dBm |  |  |  | not measured |
| ctrl_bench_failures | at most 0 |  |  |  |  |  | not measured |
| peak collector-emitter voltage of the LO buffer transistor | at most 1.4 | 1.45 | V | tt | 1.2 | 1.45 | missed on the schematic |
