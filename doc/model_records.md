# Model records

These records come from the Verilog-A model on revision e5d4c9441f72, made by `make model-records` at the tt corner. At each temperature and supply the block decks of benches/model/ ran first, on the extracted core and the schematic blocks, and the model took its parameters from them. 0 of 14 cases failed.

## Trim codes over temperature and supply

The largest step is the largest frequency change between neighbouring codes.

| Temperature | Supply | Code 0 | Code 22 | Code 32 | Code 63 | Largest step | Code nearest 100 kHz |
|---|---|---|---|---|---|---|---|
| -40 C | 3.0 V | 123.64 kHz | 92.45 kHz | 84.88 kHz | 68.88 kHz | 1.82% | 15 (99.54 kHz) |
| -40 C | 3.3 V | 123.76 kHz | 92.47 kHz | 84.91 kHz | 68.88 kHz | 1.85% | 15 (99.55 kHz) |
| -40 C | 3.6 V | 123.82 kHz | 92.49 kHz | 84.93 kHz | 68.89 kHz | 1.86% | 15 (99.57 kHz) |
| 27 C | 3.0 V | 122.51 kHz | 91.65 kHz | 84.14 kHz | 68.32 kHz | 1.81% | 14 (99.83 kHz) |
| 27 C | 3.3 V | 122.62 kHz | 91.67 kHz | 84.17 kHz | 68.31 kHz | 1.83% | 14 (99.85 kHz) |
| 27 C | 3.6 V | 122.68 kHz | 91.68 kHz | 84.18 kHz | 68.31 kHz | 1.84% | 14 (99.87 kHz) |
| 125 C | 3.0 V | 119.74 kHz | 89.64 kHz | 82.29 kHz | 66.85 kHz | 1.80% | 12 (100.04 kHz) |
| 125 C | 3.3 V | 119.82 kHz | 89.64 kHz | 82.30 kHz | 66.84 kHz | 1.81% | 12 (100.06 kHz) |
| 125 C | 3.6 V | 119.87 kHz | 89.65 kHz | 82.31 kHz | 66.84 kHz | 1.82% | 12 (100.08 kHz) |

## Frequency and amplitude over temperature at 3.3 V

| Temperature | Frequency at code 14 | Amplitude | gm control |
|---|---|---|---|
| -40 C | 100.78 kHz | 405.6 mV | 1.251 V |
| -15 C | 100.52 kHz | 404.8 mV | 1.224 V |
| 10 C | 100.18 kHz | 404.0 mV | 1.197 V |
| 27 C | 99.90 kHz | 403.2 mV | 1.178 V |
| 50 C | 99.48 kHz | 402.3 mV | 1.151 V |
| 75 C | 98.95 kHz | 401.0 mV | 1.122 V |
| 100 C | 98.35 kHz | 399.7 mV | 1.092 V |
| 125 C | 97.69 kHz | 398.3 mV | 1.062 V |

The plot shows the same frequencies. Code 14 is the code that the trim bench keeps at tt.

![Model frequency at code 14 against temperature](model_temperature.png)

## Every code at 3.3 V

| Code | -40 C | 27 C | 125 C |
|---|---|---|---|
| 0 | 123.76 kHz | 122.62 kHz | 119.82 kHz |
| 1 | 121.52 kHz | 120.41 kHz | 117.68 kHz |
| 2 | 119.40 kHz | 118.32 kHz | 115.64 kHz |
| 3 | 117.40 kHz | 116.35 kHz | 113.74 kHz |
| 4 | 115.54 kHz | 114.50 kHz | 111.91 kHz |
| 5 | 113.73 kHz | 112.71 kHz | 110.18 kHz |
| 6 | 112.00 kHz | 111.01 kHz | 108.52 kHz |
| 7 | 110.37 kHz | 109.40 kHz | 106.96 kHz |
| 8 | 108.93 kHz | 107.95 kHz | 105.53 kHz |
| 9 | 107.41 kHz | 106.45 kHz | 104.07 kHz |
| 10 | 105.95 kHz | 105.01 kHz | 102.67 kHz |
| 11 | 104.56 kHz | 103.64 kHz | 101.34 kHz |
| 12 | 103.25 kHz | 102.34 kHz | 100.06 kHz |
| 13 | 101.97 kHz | 101.07 kHz | 98.83 kHz |
| 14 | 100.73 kHz | 99.85 kHz | 97.64 kHz |
| 15 | 99.55 kHz | 98.69 kHz | 96.51 kHz |
| 16 | 98.70 kHz | 97.82 kHz | 95.64 kHz |
| 17 | 97.56 kHz | 96.70 kHz | 94.55 kHz |
| 18 | 96.46 kHz | 95.61 kHz | 93.49 kHz |
| 19 | 95.41 kHz | 94.58 kHz | 92.49 kHz |
| 20 | 94.41 kHz | 93.58 kHz | 91.51 kHz |
| 21 | 93.42 kHz | 92.61 kHz | 90.57 kHz |
| 22 | 92.47 kHz | 91.67 kHz | 89.64 kHz |
| 23 | 91.55 kHz | 90.76 kHz | 88.77 kHz |
| 24 | 90.74 kHz | 89.95 kHz | 87.95 kHz |
| 25 | 89.86 kHz | 89.08 kHz | 87.12 kHz |
| 26 | 89.01 kHz | 88.24 kHz | 86.30 kHz |
| 27 | 88.19 kHz | 87.43 kHz | 85.52 kHz |
| 28 | 87.41 kHz | 86.66 kHz | 84.75 kHz |
| 29 | 86.63 kHz | 85.89 kHz | 84.01 kHz |
| 30 | 85.88 kHz | 85.15 kHz | 83.28 kHz |
| 31 | 85.15 kHz | 84.43 kHz | 82.59 kHz |
| 32 | 84.91 kHz | 84.17 kHz | 82.30 kHz |
| 33 | 84.18 kHz | 83.45 kHz | 81.60 kHz |
| 34 | 83.47 kHz | 82.75 kHz | 80.92 kHz |
| 35 | 82.78 kHz | 82.07 kHz | 80.26 kHz |
| 36 | 82.12 kHz | 81.42 kHz | 79.62 kHz |
| 37 | 81.47 kHz | 80.77 kHz | 79.00 kHz |
| 38 | 80.83 kHz | 80.14 kHz | 78.38 kHz |
| 39 | 80.22 kHz | 79.53 kHz | 77.79 kHz |
| 40 | 79.66 kHz | 78.98 kHz | 77.24 kHz |
| 41 | 79.07 kHz | 78.39 kHz | 76.67 kHz |
| 42 | 78.48 kHz | 77.82 kHz | 76.11 kHz |
| 43 | 77.92 kHz | 77.26 kHz | 75.57 kHz |
| 44 | 77.38 kHz | 76.72 kHz | 75.04 kHz |
| 45 | 76.83 kHz | 76.19 kHz | 74.52 kHz |
| 46 | 76.31 kHz | 75.66 kHz | 74.01 kHz |
| 47 | 75.79 kHz | 75.16 kHz | 73.52 kHz |
| 48 | 75.42 kHz | 74.78 kHz | 73.14 kHz |
| 49 | 74.91 kHz | 74.28 kHz | 72.66 kHz |
| 50 | 74.42 kHz | 73.79 kHz | 72.18 kHz |
| 51 | 73.93 kHz | 73.31 kHz | 71.72 kHz |
| 52 | 73.47 kHz | 72.85 kHz | 71.26 kHz |
| 53 | 73.00 kHz | 72.39 kHz | 70.82 kHz |
| 54 | 72.55 kHz | 71.94 kHz | 70.38 kHz |
| 55 | 72.11 kHz | 71.51 kHz | 69.96 kHz |
| 56 | 71.71 kHz | 71.11 kHz | 69.56 kHz |
| 57 | 71.28 kHz | 70.69 kHz | 69.15 kHz |
| 58 | 70.86 kHz | 70.27 kHz | 68.74 kHz |
| 59 | 70.44 kHz | 69.86 kHz | 68.35 kHz |
| 60 | 70.05 kHz | 69.47 kHz | 67.96 kHz |
| 61 | 69.65 kHz | 69.07 kHz | 67.58 kHz |
| 62 | 69.26 kHz | 68.69 kHz | 67.20 kHz |
| 63 | 68.88 kHz | 68.31 kHz | 66.84 kHz |
