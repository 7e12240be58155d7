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
| DC gain from FBG to NG, pass gate as load, pass device at 1 mA | at least 60 | 67.044 | dB | ff_hot_lo | 67.044 | 85.906 | met |

## kenrail_cbuf, bench cbuf_cell

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| outer over inner CG transconductance, from AC currents into SO and SI | at least 5 | 5.3287 |  | ss_cold_lo | 5.3287 | 6.099 | met |

## kenrail, bench dc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT at 1 mA, typical corner | at least 1.188, at most 1.212 | 1.1954 | V | ff_hot_lo iload=0.001 | 1.1954 | 1.1984 | met on the schematic |
| VOUT from 50 uA to 5 mA, every corner | at least 1.164, at most 1.236 | 1.1952 | V | ff_hot_lo iload=0.005 | 1.1952 | 1.1984 | met on the schematic |
| DC load regulation, 50 uA to 5 mA | at most 20 | 0.384 | mV | ff_hot_lo | 0.052 | 0.384 | met on the schematic |
| pass device \|VDS\| - \|VDSAT\| at 5 mA | at least 50 | 112.43 | mV | ff_hot_lo | 112.43 | 510.41 | met on the schematic |

## kenrail, bench wake

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wake-up from enable to within 12 mV of final VOUT, bias from zero, 1 mA | at most 3 | 2.2213 | us | ff_hot_lo iload=0.001 | 1.6491 | 2.2213 | met on the schematic |
| wake-up within 1.5 us | at most 1.5 | 2.2213 | us | ff_hot_lo iload=0.001 | 1.6491 | 2.2213 | missed on the schematic (stretch) |
| VOUT peak above its final value after each wake, 1 mA | at most 60 | 0.11347 | mV | ff_hot_lo iload=0.001 | 0.048226 | 0.11347 | met on the schematic |
| largest ratio of successive half-cycle swings of VOUT about its final value after each wake (about 1 lasting, above 1 growing) | at most 0.5 | 0 |  | ss_cold_lo iload=0.001 | 0 | 0 | met on the schematic |
| turning points of VOUT more than 2 mV off its final value after each wake | at most 8 | 1 |  | ss_cold_lo iload=0.001 | 1 | 1 | met on the schematic |
