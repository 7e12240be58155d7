# kenrail at the crossing corners

Written by make crossings (a generated file; the Makefile is its generator), run of 2026-12-25.
Corners: ss_cold_lo (ss, 1.62 V, -20 C, res and cap low), ss_cold_hi (ss, 1.98 V, -20 C, res and cap low),
ff_hot_lo (ff, 1.62 V, 85 C, res and cap high). Drawn cells are simulated from their extraction.

## kenrail_bias, bench bias_start

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias from zero to within 5% of its final current, after an EN edge and a 100 us VIN ramp | at most 1 | 0.98548 | us | ss_cold_lo | 0 | 0.98548 | met |

## kenrail_ea, bench ea_cell

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain from FBG to NG, pass gate as load, pass device at 1 mA | at least 60 | 66.376 | dB | ff_hot_lo | 66.376 | 82.633 | met |

## kenrail_cbuf, bench cbuf_cell

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| outer over inner CG transconductance, from AC currents into SO and SI | at least 5 | 5.5449 |  | ss_cold_lo | 5.5449 | 6.2482 | met |

## kenrail, bench dc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT at 1 mA, typical corner | at least 1.188, at most 1.212 | 1.1948 | V | ff_hot_lo iload=0.001 | 1.1948 | 1.1982 | met on the schematic |
| VOUT from 50 uA to 5 mA, every corner | at least 1.164, at most 1.236 | 1.1946 | V | ff_hot_lo iload=0.005 | 1.1946 | 1.1982 | met on the schematic |
| DC load regulation, 50 uA to 5 mA | at most 20 | 0.399 | mV | ff_hot_lo | 0.088 | 0.399 | met on the schematic |
| pass device \|VDS\| - \|VDSAT\| at 5 mA | at least 50 | 113.02 | mV | ff_hot_lo | 113.02 | 510.64 | met on the schematic |

## kenrail, bench wake

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wake-up from enable to within 12 mV of final VOUT, bias from zero, 1 mA | at most 3 | 1.8096 | us | ff_hot_lo iload=0.001 | 1.0166 | 1.8096 | met on the schematic |
| wake-up within 1.5 us | at most 1.5 | 1.8096 | us | ff_hot_lo iload=0.001 | 1.0166 | 1.8096 | missed on the schematic (stretch) |
| VOUT peak above its final value after each wake, 1 mA | at most 60 | 6.9936e-06 | mV | ff_hot_lo iload=0.001 | 1.5307e-06 | 6.9936e-06 | met on the schematic |
| largest ratio of successive half-cycle swings of VOUT about its final value after each wake (about 1 lasting, above 1 growing) | at most 0.5 | 0 |  | ss_cold_lo iload=0.001 | 0 | 0 | met on the schematic |
| turning points of VOUT more than 2 mV off its final value after each wake | at most 8 | 1 |  | ss_cold_lo iload=0.001 | 1 | 1 | met on the schematic |
