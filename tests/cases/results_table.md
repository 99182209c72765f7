| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Undershoot, 0.1 to 5 mA step with 1 us edges | at most 150 | 132.43 | mV | ss_cold | 62.337 | 132.43 | met on the schematic |
| Output error at 1 mA before trim, mismatch run | no limit | 0.862 | mV | tt sample 1 | 0.001 | 6.412 | measured on the schematic (stretch) |
| Verilog-A model against transistors, load-step undershoot | at most 20 |  | % |  |  |  | not measured |
