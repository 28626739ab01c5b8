# Crossings

This file is written by `crossings/record.py` from the records of one run of `make crossings`, which runs `signoff run crossings/mysbend_crossings.toml`. That run ended with the verdict PASS.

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
| vref_27c | V | 1.1958 | 1.1978 | 1.198 | 1.1958 | 1.1978 | 1.1967 | 1.1965 |
| vref_sigma | V | typical only | typical only | typical only | typical only | typical only | typical only | typical only |
| tc_box | ppm/C | 15.697 | 14.586 | 11.059 | 12.657 | 10.59 | 10.61 | 10.672 |
| tc_typical | ppm/C | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| psrr_dc | dB | 70.653 | 80.703 | 81.355 | 80.395 | 70.653 | 73.284 | 73.284 |
| psrr_1mhz | dB | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| range_ratio |  | 3.9998 | 3.9998 to 3.9999 | 3.9998 | 3.9998 | 3.9998 to 3.9999 | 3.9998 | 3.9998 to 3.9999 |
| function_typical | % | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| function | % | 21.286 to 21.291 | 18.367 to 18.37 | 9.0447 to 9.051 | 16.611 to 16.616 | 18.957 to 18.96 | 0.24227 to 0.2469 | 0.2614 to 0.26454 |
| supply_current | uA | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| startup | us | 32.511 | 37.184 | 37.788 | 47.813 | 22.502 | 39.039 | 28.501 |
| core_loop | deg | 85.553 to 86.71 | 83.502 to 83.82 | 82.582 to 83.268 | 83.264 to 83.566 | 85.617 to 86.767 | 85.32 to 86.145 | 85.385 to 86.229 |
| converter_loop | deg | 70.371 to 71.583 | 77.522 to 78.396 | 77.201 to 78.242 | 77.769 to 78.619 | 69.914 to 71.165 | 73.685 to 74.695 | 73.6 to 74.643 |
| model_agreement | mV | 0.2268 | 0.1634 | 0.2413 | 0.1725 | 0.2422 | 0.1965 | 0.1973 |
| range_ratio_weak_high |  | not run here | 3.9998 | 3.9998 | not run here | not run here | not run here | not run here |
| function_weak_high | % | not run here | 18.367 to 18.37 | 9.0447 to 9.051 | not run here | not run here | not run here | not run here |

Cells simulated from the extraction of their layout: mysbend_core. signoff's note on the others: mysbend_amplifier, mysbend_startup, mysbend_converter: simulated from the SPICE netlist, with no layout extracted.

## Sign-off table of the run

The table below is signoff's own, over the crossings and the locked corners tt, ss and ff together.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at 27 C, nominal, every corner | at least 1.185, at most 1.215 | 1.1958 | V | ss temp=27 | 1.1958 | 1.198 | met on the schematic |
| VREF mismatch sigma at typical, 27 C | at most 0.009 | 0.006946 | V | tt temp=27, sigma of 50 samples | 0.006946 | 0.006946 | met on the schematic |
| Box-method temperature coefficient of VREF, -40 to 125 C | at most 45 | 15.697 | ppm/C | ss_res_low | 10.443 | 15.697 | met on the schematic |
| Box-method temperature coefficient of VREF at typical | at most 12 | 10.443 | ppm/C | tt | 10.443 | 10.443 | met on the schematic (stretch) |
| DC PSRR of VREF over 2.7 to 3.6 V | at least 50 | 69.897 | dB | ss | 69.897 | 81.355 | met on the schematic |
| PSRR of VREF at 1 MHz | at least 25 | 60.788 | dB | tt | 60.788 | 60.788 | met on the schematic (stretch) |
| IREF in the high range over IREF in the low range | at least 3.88, at most 4.12 | 3.9998 |  | ss temp=125 | 3.9998 | 3.9999 | met on the schematic |
| IREF error from 10 uA and 40 uA at typical | at most 3 | 0.25321 | % | tt | 0.24925 | 0.25321 | met on the schematic |
| IREF error from 10 uA and 40 uA at every corner, with the sheet spread and temperature coefficient of the poly resistor | at most 25 | 21.291 | % | ss_res_low | 0.24227 | 21.291 | met on the schematic |
| Supply current in both ranges, less the delivered IREF | at most 80 | 58.755 | uA | tt | 58.755 | 58.755 | met on the schematic |
| Time from the start of a 10 us supply ramp until VREF stays within 1% | at most 60 | 47.813 | us | ss_hot | 22.502 | 47.813 | met on the schematic |
| Phase margin of the bandgap loop | at least 45 | 82.582 | deg | ff_2v7_hot | 82.582 | 87.56 | met on the schematic |
| Phase margin of the voltage-to-current converter loop | at least 45 | 69.914 | deg | ff_cold | 69.914 | 78.619 | met on the schematic |
| Model against the transistor-level VREF, worst temperature point | at most 2 | 0.2422 | mV | ff | 0.1634 | 0.2422 | met on the schematic |
| Range ratio with RANGE high at VDD - 0.3 V | at least 3.88, at most 4.12 | 3.9998 |  | ff_2v7_hot range_drop=0.3 temp=125 | 3.9998 | 3.9998 | met on the schematic |
| IREF error with RANGE high at VDD - 0.3 V | at most 25 | 18.37 | % | ff_res_high range_drop=0.3 | 9.0357 | 18.37 | met on the schematic |
