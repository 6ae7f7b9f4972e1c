# Model records

These records come from the Verilog-A model on revision 1c073f2f61ba with uncommitted changes in signoff/, made by `make model-records` at the tt corner. At each temperature and supply the block decks of benches/model/ ran first, on the extracted core and the schematic blocks, and the model took its parameters from them. 0 of 14 cases failed.

## Trim codes over temperature and supply

The largest step is the largest frequency change between neighbouring codes.

| Temperature | Supply | Code 0 | Code 22 | Code 32 | Code 63 | Largest step | Code nearest 100 kHz |
|---|---|---|---|---|---|---|---|
| -40 C | 3.0 V | 124.48 kHz | 93.71 kHz | 85.53 kHz | 69.55 kHz | 1.67% | 16 (99.75 kHz) |
| -40 C | 3.3 V | 124.60 kHz | 93.73 kHz | 85.56 kHz | 69.55 kHz | 1.68% | 16 (99.80 kHz) |
| -40 C | 3.6 V | 124.66 kHz | 93.73 kHz | 85.57 kHz | 69.54 kHz | 1.69% | 16 (99.81 kHz) |
| 27 C | 3.0 V | 123.39 kHz | 92.91 kHz | 84.80 kHz | 68.99 kHz | 1.67% | 15 (100.17 kHz) |
| 27 C | 3.3 V | 123.49 kHz | 92.93 kHz | 84.83 kHz | 68.98 kHz | 1.67% | 15 (100.18 kHz) |
| 27 C | 3.6 V | 123.54 kHz | 92.93 kHz | 84.84 kHz | 68.98 kHz | 1.68% | 15 (100.18 kHz) |
| 125 C | 3.0 V | 120.73 kHz | 90.97 kHz | 83.03 kHz | 67.58 kHz | 1.67% | 13 (100.35 kHz) |
| 125 C | 3.3 V | 120.80 kHz | 90.97 kHz | 83.04 kHz | 67.57 kHz | 1.67% | 13 (100.36 kHz) |
| 125 C | 3.6 V | 120.85 kHz | 90.97 kHz | 83.04 kHz | 67.56 kHz | 1.67% | 13 (100.36 kHz) |

## Frequency and amplitude over temperature at 3.3 V

| Temperature | Frequency at code 22 | Amplitude | gm control |
|---|---|---|---|
| -40 C | 93.76 kHz | 405.2 mV | 1.264 V |
| -15 C | 93.52 kHz | 404.5 mV | 1.237 V |
| 10 C | 93.21 kHz | 403.5 mV | 1.210 V |
| 27 C | 92.97 kHz | 402.9 mV | 1.191 V |
| 50 C | 92.59 kHz | 402.0 mV | 1.166 V |
| 75 C | 92.12 kHz | 400.7 mV | 1.137 V |
| 100 C | 91.59 kHz | 399.4 mV | 1.108 V |
| 125 C | 91.01 kHz | 397.9 mV | 1.079 V |

## Every code at 3.3 V

| Code | -40 C | 27 C | 125 C |
|---|---|---|---|
| 0 | 124.60 kHz | 123.49 kHz | 120.80 kHz |
| 1 | 122.54 kHz | 121.46 kHz | 118.84 kHz |
| 2 | 120.52 kHz | 119.46 kHz | 116.88 kHz |
| 3 | 118.66 kHz | 117.62 kHz | 115.10 kHz |
| 4 | 116.76 kHz | 115.73 kHz | 113.24 kHz |
| 5 | 115.06 kHz | 114.06 kHz | 111.62 kHz |
| 6 | 113.39 kHz | 112.40 kHz | 110.00 kHz |
| 7 | 111.82 kHz | 110.86 kHz | 108.50 kHz |
| 8 | 110.19 kHz | 109.22 kHz | 106.88 kHz |
| 9 | 108.76 kHz | 107.81 kHz | 105.51 kHz |
| 10 | 107.33 kHz | 106.40 kHz | 104.14 kHz |
| 11 | 106.01 kHz | 105.09 kHz | 102.87 kHz |
| 12 | 104.65 kHz | 103.74 kHz | 101.53 kHz |
| 13 | 103.42 kHz | 102.53 kHz | 100.36 kHz |
| 14 | 102.19 kHz | 101.31 kHz | 99.17 kHz |
| 15 | 101.04 kHz | 100.18 kHz | 98.07 kHz |
| 16 | 99.80 kHz | 98.93 kHz | 96.82 kHz |
| 17 | 98.73 kHz | 97.87 kHz | 95.80 kHz |
| 18 | 97.66 kHz | 96.81 kHz | 94.76 kHz |
| 19 | 96.65 kHz | 95.82 kHz | 93.80 kHz |
| 20 | 95.62 kHz | 94.79 kHz | 92.79 kHz |
| 21 | 94.67 kHz | 93.86 kHz | 91.89 kHz |
| 22 | 93.73 kHz | 92.93 kHz | 90.97 kHz |
| 23 | 92.84 kHz | 92.05 kHz | 90.12 kHz |
| 24 | 91.89 kHz | 91.10 kHz | 89.18 kHz |
| 25 | 91.05 kHz | 90.28 kHz | 88.38 kHz |
| 26 | 90.21 kHz | 89.44 kHz | 87.56 kHz |
| 27 | 89.42 kHz | 88.66 kHz | 86.81 kHz |
| 28 | 88.60 kHz | 87.84 kHz | 86.00 kHz |
| 29 | 87.84 kHz | 87.10 kHz | 85.28 kHz |
| 30 | 87.08 kHz | 86.35 kHz | 84.54 kHz |
| 31 | 86.37 kHz | 85.64 kHz | 83.86 kHz |
| 32 | 85.56 kHz | 84.83 kHz | 83.04 kHz |
| 33 | 84.88 kHz | 84.16 kHz | 82.39 kHz |
| 34 | 84.20 kHz | 83.48 kHz | 81.73 kHz |
| 35 | 83.55 kHz | 82.84 kHz | 81.11 kHz |
| 36 | 82.87 kHz | 82.17 kHz | 80.45 kHz |
| 37 | 82.25 kHz | 81.56 kHz | 79.86 kHz |
| 38 | 81.63 kHz | 80.94 kHz | 79.25 kHz |
| 39 | 81.04 kHz | 80.36 kHz | 78.69 kHz |
| 40 | 80.41 kHz | 79.73 kHz | 78.06 kHz |
| 41 | 79.84 kHz | 79.17 kHz | 77.52 kHz |
| 42 | 79.27 kHz | 78.60 kHz | 76.97 kHz |
| 43 | 78.72 kHz | 78.07 kHz | 76.45 kHz |
| 44 | 78.16 kHz | 77.50 kHz | 75.89 kHz |
| 45 | 77.64 kHz | 76.99 kHz | 75.40 kHz |
| 46 | 77.11 kHz | 76.47 kHz | 74.89 kHz |
| 47 | 76.61 kHz | 75.98 kHz | 74.41 kHz |
| 48 | 76.06 kHz | 75.42 kHz | 73.85 kHz |
| 49 | 75.58 kHz | 74.95 kHz | 73.40 kHz |
| 50 | 75.09 kHz | 74.47 kHz | 72.92 kHz |
| 51 | 74.63 kHz | 74.01 kHz | 72.48 kHz |
| 52 | 74.15 kHz | 73.53 kHz | 72.01 kHz |
| 53 | 73.70 kHz | 73.09 kHz | 71.58 kHz |
| 54 | 73.25 kHz | 72.65 kHz | 71.15 kHz |
| 55 | 72.82 kHz | 72.22 kHz | 70.74 kHz |
| 56 | 72.36 kHz | 71.76 kHz | 70.28 kHz |
| 57 | 71.94 kHz | 71.35 kHz | 69.88 kHz |
| 58 | 71.52 kHz | 70.93 kHz | 69.47 kHz |
| 59 | 71.12 kHz | 70.54 kHz | 69.09 kHz |
| 60 | 70.70 kHz | 70.12 kHz | 68.68 kHz |
| 61 | 70.32 kHz | 69.74 kHz | 68.31 kHz |
| 62 | 69.92 kHz | 69.35 kHz | 67.93 kHz |
| 63 | 69.55 kHz | 68.98 kHz | 67.57 kHz |
