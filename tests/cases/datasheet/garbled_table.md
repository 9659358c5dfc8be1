| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain at 0.6 V input | at least 60 | 59.25 | dB | ff_1p32V_85C vin=0.6 | 59.25 | 61.5 | missed on the schematic |
Unity-gain bandwidth at 0.6 V input, 5 pF load, at least 5000000, met
