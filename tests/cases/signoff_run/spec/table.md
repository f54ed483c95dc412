| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least phase lag of the impedance at VMULT from 20 kHz to 500 kHz | at least 60 | 62.5 | deg | ss_hot | 62.5 | 73.5 | met |
