| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain at 0.6 V input | at least 60 | 59.25 | dB | ff_1p32V_85C vin=0.6 | 59.25 | 61.5 | missed on the schematic |
| Unity-gain bandwidth at 0.6 V input, 5 pF load | at least 5000000 | 1.38e+07 | Hz | tt_1p20V_27C vin=0.6 | 1.38e+07 | 1.95e+07 | met on the schematic |
| Supply current, enabled, 0.6 V input | at most 250 | 209.2 | uA | tt_1p20V_27C vin=0.6 | 209.2 | 209.2 | met on the schematic |
| Python model against the transistors: unity-gain bandwidth error | at most 15 |  | % |  |  |  | not measured |
| Least vdd - s over the input range | no limit | 0.291 | V | tt_1p20V_27C | 0.291 | 0.3726 | measured on the schematic (stretch) |
| Second pole of the model | no limit | 4.1e+07 | Hz | tt_1p20V_27C | 4.1e+07 | 4.1e+07 | measured on the schematic (stretch) |
| model_gain_error | at least -1, at most 1 | 0.5 | dB | tt_1p20V_27C | 0.5 | 0.5 | met (stretch) |
