# Crossings

This file is written by `crossings/record.py` from the records of one run of `make crossings`, which runs `signoff run crossings/mysbend_crossings.toml`. That run ended with the verdict FAIL.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_res_low | ss | 2.7 | -40 | low |
| ff_res_high | ff | 3.6 | 125 | high |
| ff_2v7_hot | ff | 2.7 | 125 | low |
| ss_hot | ss | 2.7 | 125 | high |
| ff_cold | ff | 3.6 | -40 | low |
| tt_2v7 | tt | 2.7 | 27 | typical |
| tt_3v6 | tt | 3.6 | 27 | typical |

Each figure below is the one that the row's bench printed at that crossing. A row with its own temperature or RANGE level runs at it, and a range is given where a crossing ran several points.

| Row | Unit | ss_res_low | ff_res_high | ff_2v7_hot | ss_hot | ff_cold | tt_2v7 | tt_3v6 |
|---|---|---|---|---|---|---|---|---|
| vref_27c | V | 1.1968 | 1.1991 | 1.1988 | 1.197 | 1.1988 | 1.1977 | 1.1978 |
| vref_sigma | V | typical only | typical only | typical only | typical only | typical only | typical only | typical only |
| tc_box | ppm/C | 24.692 | 21.16 | 20.702 | 22.121 | 20.838 | 21.08 | 21.225 |
| tc_typical | ppm/C | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| psrr_dc | dB | 90.458 | 76.478 | 77.574 | 77.287 | 89.258 | 84.765 | 84.765 |
| psrr_1mhz | dB | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| range_ratio |  | 3.9998 | 3.9998 to 3.9999 | 3.9998 | 3.9998 | 3.9998 to 3.9999 | 3.9998 | 3.9998 to 3.9999 |
| function_typical | % | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| function | % | 21.199 to 21.205 | 18.365 to 18.368 | 9.0017 to 9.0079 | 16.634 to 16.638 | 18.827 to 18.83 | 0.1587 to 0.16334 | 0.1573 to 0.16045 |
| supply_current | uA | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| startup | us | 29.381 | 35.167 | 33.438 | 45.002 | 23.379 | 34.572 | 29.163 |
| core_loop | deg | 80.778 to 81.127 | 80.252 to 81.221 | 78.314 to 79.47 | 79.993 to 81.004 | 80.854 to 81.186 | 81.111 to 81.636 | 81.158 to 81.659 |
| converter_loop | deg | 69.261 to 70.658 | 77.1 to 78.032 | 76.653 to 77.82 | 77.331 to 78.262 | 68.793 to 70.159 | 72.896 to 74.044 | 72.819 to 73.961 |
| model_agreement | mV | no figure | no figure | no figure | no figure | no figure | no figure | no figure |
| range_ratio_weak_high |  | not run here | 3.9998 | 3.9998 | not run here | not run here | not run here | not run here |
| function_weak_high | % | not run here | 18.365 to 18.368 | 9.0017 to 9.0079 | not run here | not run here | not run here | not run here |

Cells simulated from the extraction of their layout: mysbend_core. signoff's note on the others: mysbend_amplifier, mysbend_startup, mysbend_converter: simulated from the SPICE netlist, with no layout extracted.

## Sign-off table of the run

The table below is signoff's own, over the crossings and the locked corners tt, ss and ff together.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at 27 C, nominal, every corner | at least 1.185, at most 1.215 | 1.1968 | V | ss_res_low temp=27 | 1.1968 | 1.1991 | met on the schematic |
| VREF mismatch sigma at typical, 27 C | at most 0.009 | 0.0069834 | V | tt temp=27, sigma of 50 samples | 0.0069834 | 0.0069834 | met on the schematic |
| Box-method temperature coefficient of VREF, -40 to 125 C | at most 45 | 24.692 | ppm/C | ss_res_low | 20.702 | 24.692 | met on the schematic |
| Box-method temperature coefficient of VREF at typical | at most 12 | 21.13 | ppm/C | tt | 21.13 | 21.13 | missed on the schematic (stretch) |
| DC PSRR of VREF over 2.7 to 3.6 V | at least 50 | 76.478 | dB | ff_res_high | 76.478 | 90.458 | met on the schematic |
| PSRR of VREF at 1 MHz | at least 25 | 62.843 | dB | tt | 62.843 | 62.843 | met on the schematic (stretch) |
| IREF in the high range over IREF in the low range | at least 3.88, at most 4.12 | 3.9998 |  | ss temp=125 | 3.9998 | 3.9999 | met on the schematic |
| IREF error from 10 uA and 40 uA at typical | at most 3 | 0.16255 | % | tt | 0.15859 | 0.16255 | met on the schematic |
| IREF error from 10 uA and 40 uA at every corner, with the sheet spread and temperature coefficient of the poly resistor | at most 25 | 21.205 | % | ss_res_low | 0.1573 | 21.205 | met on the schematic |
| Supply current in both ranges, less the delivered IREF | at most 80 | 45.722 | uA | tt | 45.722 | 45.722 | met on the schematic |
| Time from the start of a 10 us supply ramp until VREF stays within 1% | at most 60 | 45.002 | us | ss_hot | 23.379 | 45.002 | met on the schematic |
| Phase margin of the bandgap loop | at least 45 | 78.314 | deg | ff_2v7_hot | 78.314 | 83.026 | met on the schematic |
| Phase margin of the voltage-to-current converter loop | at least 45 | 68.793 | deg | ff_cold | 68.793 | 78.262 | met on the schematic |
| Model against the transistor-level VREF, worst temperature point | at most 2 |  | mV |  |  |  | not measured |
| Range ratio with RANGE high at VDD - 0.3 V | at least 3.88, at most 4.12 | 3.9998 |  | ff_2v7_hot range_drop=0.3 temp=125 | 3.9998 | 3.9998 | met on the schematic |
| IREF error with RANGE high at VDD - 0.3 V | at most 25 | 18.368 | % | ff_res_high range_drop=0.3 | 9.0017 | 18.368 | met on the schematic |
