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
| vref_27c | V | 1.1958 | 1.1978 | 1.198 | 1.1958 | 1.1979 | 1.1968 | 1.1966 |
| vref_sigma | V | typical only | typical only | typical only | typical only | typical only | typical only | typical only |
| tc_box | ppm/C | 15.681 | 14.576 | 11.049 | 12.641 | 10.579 | 10.609 | 10.662 |
| tc_typical | ppm/C | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| psrr_dc | dB | 70.686 | 80.703 | 81.355 | 80.395 | 70.653 | 73.284 | 73.284 |
| psrr_1mhz | dB | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| range_ratio |  | 3.9998 | 3.9998 to 3.9999 | 3.9998 | 3.9998 | 3.9998 to 3.9999 | 3.9998 | 3.9998 to 3.9999 |
| function_typical | % | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| function | % | 21.289 to 21.295 | 18.364 to 18.368 | 9.0481 to 9.0543 | 16.609 to 16.614 | 18.96 to 18.964 | 0.23922 to 0.244 | 0.25836 to 0.26164 |
| supply_current | uA | not run here | not run here | not run here | not run here | not run here | not run here | not run here |
| startup | us | 33.828 | 37.957 | 38.779 | 48.992 | 22.64 | 40.035 | 29.531 |
| core_loop | deg | 85.832 to 87.044 | 83.518 to 83.868 | 82.673 to 83.372 | 83.284 to 83.615 | 85.89 to 87.104 | 85.482 to 86.331 | 85.547 to 86.412 |
| converter_loop | deg | 67.644 to 68.871 | 75.644 to 76.56 | 75.347 to 76.435 | 75.957 to 76.871 | 66.947 to 68.224 | 71.293 to 72.369 | 71.166 to 72.237 |
| model_agreement | mV | 0.2255 | 0.1628 | 0.2398 | 0.1711 | 0.2407 | 0.195 | 0.1959 |
| range_ratio_weak_high |  | not run here | 3.9998 | 3.9998 | not run here | not run here | not run here | not run here |
| function_weak_high | % | not run here | 18.364 to 18.368 | 9.0481 to 9.0543 | not run here | not run here | not run here | not run here |

Cells simulated from the extraction of their layout: mysbend_core, mysbend_amplifier, mysbend_startup, mysbend_converter. signoff's note on the others: none.

## Sign-off table of the run

The table below is signoff's own, over the crossings and the locked corners tt, ss and ff together.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at 27 C, nominal, every corner | at least 1.185, at most 1.215 | 1.1958 | V | ss temp=27 | 1.1958 | 1.198 | met |
| VREF mismatch sigma at typical, 27 C | at most 0.009 | 0.0067814 | V | tt temp=27, sigma of 50 samples | 0.0067814 | 0.0067814 | met |
| Box-method temperature coefficient of VREF, -40 to 125 C | at most 45 | 15.681 | ppm/C | ss_res_low | 10.443 | 15.681 | met |
| Box-method temperature coefficient of VREF at typical | at most 12 | 10.443 | ppm/C | tt | 10.443 | 10.443 | met (stretch) |
| DC PSRR of VREF over 2.7 to 3.6 V | at least 50 | 69.927 | dB | ss | 69.927 | 81.355 | met |
| PSRR of VREF at 1 MHz | at least 25 | 55.612 | dB | tt | 55.612 | 55.612 | met (stretch) |
| IREF in the high range over IREF in the low range | at least 3.88, at most 4.12 | 3.9998 |  | ff_2v7_hot temp=125 | 3.9998 | 3.9999 | met |
| IREF error from 10 uA and 40 uA at typical | at most 3 | 0.2503 | % | tt | 0.24621 | 0.2503 | met |
| IREF error from 10 uA and 40 uA at every corner, with the sheet spread and temperature coefficient of the poly resistor | at most 25 | 21.295 | % | ss_res_low | 0.23922 | 21.295 | met |
| Supply current in both ranges, less the delivered IREF | at most 80 | 58.688 | uA | tt | 58.688 | 58.688 | met |
| Time from the start of a 10 us supply ramp until VREF stays within 1% | at most 60 | 48.992 | us | ss_hot | 22.64 | 48.992 | met |
| Phase margin of the bandgap loop | at least 45 | 82.673 | deg | ff_2v7_hot | 82.673 | 87.732 | met |
| Phase margin of the voltage-to-current converter loop | at least 45 | 66.947 | deg | ff_cold | 66.947 | 76.871 | met |
| Model against the transistor-level VREF, worst temperature point | at most 2 | 0.2407 | mV | ff | 0.1628 | 0.2407 | met |
| Range ratio with RANGE high at VDD - 0.3 V | at least 3.88, at most 4.12 | 3.9998 |  | ff_2v7_hot range_drop=0.3 temp=125 | 3.9998 | 3.9998 | met |
| IREF error with RANGE high at VDD - 0.3 V | at most 25 | 18.368 | % | ff_res_high range_drop=0.3 | 9.039 | 18.368 | met |
