# Device extraction, ci

Made by `orvts` from `config/ci.toml` in the CI run of commit c5f5a51. 23 devices at 3 corners and 3 temperatures, curves at |VDS| = 50 mV, at each grid supply and at 0.9 V, gate swept from 0 to 1.95 V in 1 mV steps.

## Checks

| check | figure | limit | result |
|---|---|---|---|
| nfet_01v8 0.65/0.15 Vth at tt, -40 C against 125 C | 0.8162 V and 0.6983 V, 117.9 mV apart | more than 50 mV | holds |
| greatest tempco of nfet_01v8 \|Vth\| | -0.467 mV/K, nfet_01v8 5/0.15 at ff | negative | holds |
| greatest tempco of nfet_01v8_lvt \|Vth\| | -0.434 mV/K, nfet_01v8_lvt 0.42/0.15 at ff | negative | holds |
| greatest tempco of pfet_01v8 \|Vth\| | -1.574 mV/K, pfet_01v8 7/8 at ss | negative | holds |
| greatest tempco of pfet_01v8_lvt \|Vth\| | -1.115 mV/K, pfet_01v8_lvt 0.42/0.35 at ff | negative | holds |
| greatest tempco of pfet_01v8_hvt \|Vth\| | -1.598 mV/K, pfet_01v8_hvt 0.42/0.15 at ss | negative | holds |
| corner ratio and dVth of every device at ss and ff, 27 C | ratio 0.436x to 0.949x at ss and 1.052x to 2.277x at ff, dVth +9.8 to +94.8 mV at ss and -100.5 to -4.0 mV at ff; ratio not defined for pfet_01v8 7/8, whose tt curve reaches only 22.5 uA at 1.95 V | ratio below 1 at ss and above 1 at ff, dVth positive at ss and negative at ff | holds |
| worst alpha-power playback error at the supply over the grid | -8.6%, pfet_01v8_lvt 0.42/0.35 at ff_1v62_125c; 621 of 621 models played back, 0 left out whose range starts above the supply | within 10% either way | holds |
| ZTC of nfet_01v8 5/0.5 at tt, \|VDS\| = 0.9 V | 0.9363 V, 24.72 uA/um | within 5 mV and 0.5 uA/um of 0.934 V and 24.7 uA/um | pass mark met |

## Parameters of the cells' devices

Vth is the 50 mV extraction at the condition, kT its temperature coefficient, m the exponent of the alpha-power K in absolute temperature, and alpha the fit at the condition's supply. The temperature model is fitted per corner over -40, 27 and 125 C.

| device | condition | Vth (V) | kT (mV/K) | m | alpha | alpha-power K (uA/V^alpha) | fit residual |
|---|---|---|---|---|---|---|---|
| nfet_01v8 0.42/0.15 | tt_1v80_27c | 0.7669 | -0.779 | 0.638 | 1.145 | 180.4 | 0.55% |
| nfet_01v8 0.42/0.15 | ss_1v62_125c | 0.7522 | -0.809 | 0.719 | 1.245 | 120.4 | 0.37% |
| nfet_01v8 0.42/0.15 | ff_1v95_n40c | 0.7823 | -0.743 | 0.595 | 0.978 | 254.4 | 0.14% |
| nfet_01v8 0.65/0.15 | tt_1v80_27c | 0.7623 | -0.710 | 0.669 | 1.161 | 286.1 | 0.47% |
| nfet_01v8 0.65/0.15 | ss_1v62_125c | 0.7195 | -0.744 | 0.710 | 1.285 | 200.7 | 0.57% |
| nfet_01v8 0.65/0.15 | ff_1v95_n40c | 0.7894 | -0.639 | 0.604 | 0.974 | 396.1 | 0.10% |
| nfet_01v8_lvt 0.42/0.15 | tt_1v80_27c | 0.6763 | -0.485 | 0.547 | 1.114 | 191.0 | 0.39% |
| nfet_01v8_lvt 0.42/0.15 | ss_1v62_125c | 0.6910 | -0.543 | 0.606 | 1.172 | 131.5 | 0.65% |
| nfet_01v8_lvt 0.42/0.15 | ff_1v95_n40c | 0.6475 | -0.434 | 0.513 | 1.099 | 249.4 | 0.69% |
| nfet_01v8_lvt 0.65/0.15 | tt_1v80_27c | 0.6756 | -0.525 | 0.573 | 1.090 | 306.7 | 0.29% |
| nfet_01v8_lvt 0.65/0.15 | ss_1v62_125c | 0.6826 | -0.540 | 0.605 | 1.156 | 221.3 | 0.61% |
| nfet_01v8_lvt 0.65/0.15 | ff_1v95_n40c | 0.6576 | -0.521 | 0.546 | 1.033 | 395.5 | 0.30% |
| pfet_01v8 0.42/0.15 | tt_1v80_27c | 0.7361 | -1.917 | 0.457 | 1.489 | 70.2 | 1.09% |
| pfet_01v8 0.42/0.15 | ss_1v62_125c | 0.6175 | -1.911 | 0.543 | 1.550 | 51.0 | 1.58% |
| pfet_01v8 0.42/0.15 | ff_1v95_n40c | 0.7974 | -1.910 | 0.423 | 1.380 | 91.5 | 1.17% |
| pfet_01v8 1/0.15 | tt_1v80_27c | 0.7642 | -2.063 | 0.456 | 1.191 | 171.8 | 2.44% |
| pfet_01v8 1/0.15 | ss_1v62_125c | 0.6100 | -2.066 | 0.486 | 1.335 | 128.6 | 2.80% |
| pfet_01v8 1/0.15 | ff_1v95_n40c | 0.8673 | -2.030 | 0.348 | 0.980 | 198.6 | 2.28% |
| pfet_01v8_lvt 0.42/0.35 (cells: L 0.15) | tt_1v80_27c | 0.5284 | -1.225 | 0.609 | 1.268 | 49.6 | 4.53% |
| pfet_01v8_lvt 0.42/0.35 (cells: L 0.15) | ss_1v62_125c | 0.4766 | -1.333 | 0.679 | 1.274 | 32.5 | 4.90% |
| pfet_01v8_lvt 0.42/0.35 (cells: L 0.15) | ff_1v95_n40c | 0.5405 | -1.115 | 0.542 | 1.230 | 69.9 | 4.14% |
| pfet_01v8_lvt 1/0.35 (cells: L 0.15) | tt_1v80_27c | 0.5064 | -1.295 | 0.579 | 1.302 | 113.3 | 3.86% |
| pfet_01v8_lvt 1/0.35 (cells: L 0.15) | ss_1v62_125c | 0.4289 | -1.416 | 0.612 | 1.308 | 80.2 | 4.39% |
| pfet_01v8_lvt 1/0.35 (cells: L 0.15) | ff_1v95_n40c | 0.5425 | -1.188 | 0.544 | 1.272 | 153.3 | 3.54% |
| pfet_01v8_hvt 0.42/0.15 | tt_1v80_27c | 0.8520 | -1.655 | 0.546 | 1.525 | 61.5 | 0.89% |
| pfet_01v8_hvt 0.42/0.15 | ss_1v62_125c | 0.7928 | -1.598 | 0.751 | 1.592 | 44.3 | 1.14% |
| pfet_01v8_hvt 0.42/0.15 | ff_1v95_n40c | 0.8662 | -1.664 | 0.492 | 1.459 | 75.1 | 1.39% |
| pfet_01v8_hvt 1/0.15 | tt_1v80_27c | 0.8838 | -1.889 | 0.474 | 1.377 | 153.7 | 0.77% |
| pfet_01v8_hvt 1/0.15 | ss_1v62_125c | 0.7674 | -1.864 | 0.579 | 1.524 | 117.3 | 1.26% |
| pfet_01v8_hvt 1/0.15 | ff_1v95_n40c | 0.9542 | -1.858 | 0.614 | 1.073 | 168.2 | 0.78% |

## ZTC and corner ratios

The ZTC is where the -40 C and 125 C curves cross at |VDS| = 0.9 V, given as gate voltage and ID/W, or the hot over cold current at 1.95 V where they do not cross. The corner ratio is the current at ss or ff, 27 C and |VDS| = 0.9 V, at the gate voltage that gives 50 uA at tt, over 50 uA; dVth is the shift of the 50 mV extraction.

| device | ZTC tt | ZTC ss | ZTC ff | tt gate for 50 uA | ss ratio (dVth) | ff ratio (dVth) |
|---|---|---|---|---|---|---|
| nfet_01v8 0.42/0.15 | 1.151 V, 116.96 uA/um | 1.169 V, 81.58 uA/um | 1.100 V, 141.20 uA/um | 1.1582 V | 0.652x (+62.3 mV) | 1.409x (-41.5 mV) |
| nfet_01v8 0.65/0.15 | 1.086 V, 93.56 uA/um | 1.129 V, 84.94 uA/um | 1.020 V, 98.23 uA/um | 1.0415 V | 0.736x (+24.8 mV) | 1.397x (-22.9 mV) |
| nfet_01v8 5/0.15 | 0.980 V, 77.75 uA/um | 1.098 V, 104.95 uA/um | 0.796 V, 33.95 uA/um | 0.7548 V | 0.537x (+18.6 mV) | 2.277x (-4.6 mV) |
| nfet_01v8 5/0.5 | 0.936 V, 24.72 uA/um | 0.954 V, 24.03 uA/um | 0.918 V, 25.42 uA/um | 0.8116 V | 0.822x (+15.7 mV) | 1.204x (-15.6 mV) |
| nfet_01v8 5/2 | 0.898 V, 7.26 uA/um | 0.914 V, 7.15 uA/um | 0.882 V, 7.37 uA/um | 0.9607 V | 0.913x (+15.3 mV) | 1.091x (-15.3 mV) |
| nfet_01v8 7/0.15 | 1.038 V, 104.49 uA/um | 1.120 V, 115.64 uA/um | 0.874 V, 62.53 uA/um | 0.7144 V | 0.558x (+14.0 mV) | 1.788x (-4.0 mV) |
| nfet_01v8 7/8 | 0.853 V, 1.59 uA/um | 0.869 V, 1.58 uA/um | 0.837 V, 1.60 uA/um | 1.2470 V | 0.949x (+14.8 mV) | 1.052x (-14.8 mV) |
| nfet_01v8_lvt 0.42/0.15 | 0.944 V, 84.90 uA/um | 1.029 V, 75.80 uA/um | 0.859 V, 86.29 uA/um | 1.0251 V | 0.631x (+63.5 mV) | 1.410x (-62.7 mV) |
| nfet_01v8_lvt 0.65/0.15 | 0.958 V, 94.81 uA/um | 1.014 V, 81.81 uA/um | 0.905 V, 110.92 uA/um | 0.9111 V | 0.611x (+55.3 mV) | 1.499x (-58.7 mV) |
| nfet_01v8_lvt 5/0.15 | 0.905 V, 91.27 uA/um | 0.952 V, 87.08 uA/um | 0.854 V, 95.41 uA/um | 0.6557 V | 0.436x (+35.0 mV) | 2.084x (-36.5 mV) |
| nfet_01v8_lvt 5/0.5 | 0.814 V, 24.63 uA/um | 0.837 V, 23.70 uA/um | 0.791 V, 25.65 uA/um | 0.6948 V | 0.758x (+23.0 mV) | 1.286x (-22.9 mV) |
| nfet_01v8_lvt 5/2 | 0.747 V, 5.52 uA/um | 0.768 V, 5.48 uA/um | 0.726 V, 5.56 uA/um | 0.8537 V | 0.892x (+19.5 mV) | 1.114x (-19.4 mV) |
| pfet_01v8 0.42/0.15 | none, 1.10x | none, 1.09x | none, 1.09x | 1.6454 V | 0.787x (+64.7 mV) | 1.265x (-72.4 mV) |
| pfet_01v8 1/0.15 | none, 1.12x | none, 1.12x | none, 1.16x | 1.2379 V | 0.764x (+42.6 mV) | 1.225x (-45.3 mV) |
| pfet_01v8 5/0.5 | none, 1.02x | none, 1.03x | none, 1.02x | 1.3494 V | 0.898x (+15.1 mV) | 1.111x (-15.2 mV) |
| pfet_01v8 7/0.15 | none, 1.05x | none, 1.07x | 1.899 V, 181.88 uA/um | 0.8693 V | 0.442x (+41.7 mV) | 2.030x (-45.5 mV) |
| pfet_01v8 7/8 | 1.930 V, 3.13 uA/um | 1.940 V, 3.10 uA/um | 1.920 V, 3.17 uA/um | not reached, 22.5 uA at 1.95 V | | |
| pfet_01v8_lvt 0.42/0.35 | 1.304 V, 70.65 uA/um | 1.402 V, 61.97 uA/um | 1.218 V, 78.74 uA/um | 1.6744 V | 0.764x (+75.8 mV) | 1.247x (-65.2 mV) |
| pfet_01v8_lvt 1/0.35 | 1.361 V, 78.57 uA/um | 1.512 V, 79.12 uA/um | 1.257 V, 80.34 uA/um | 1.1351 V | 0.756x (+57.5 mV) | 1.263x (-46.2 mV) |
| pfet_01v8_lvt 5/0.5 | 1.320 V, 49.09 uA/um | 1.448 V, 51.95 uA/um | 1.222 V, 47.71 uA/um | 0.8233 V | 0.640x (+52.3 mV) | 1.422x (-41.2 mV) |
| pfet_01v8_hvt 0.42/0.15 | none, 1.07x | none, 1.01x | none, 1.06x | 1.8587 V | 0.781x (+94.8 mV) | 1.237x (-100.5 mV) |
| pfet_01v8_hvt 1/0.15 | none, 1.16x | none, 1.14x | none, 1.03x | 1.4016 V | 0.728x (+62.8 mV) | 1.232x (-62.7 mV) |
| pfet_01v8_hvt 5/0.5 | 1.937 V, 46.62 uA/um | none, 1.02x | 1.879 V, 45.97 uA/um | 1.4286 V | 0.836x (+28.4 mV) | 1.184x (-28.4 mV) |

## Against Lab 1: Device Characterization, Table 18.2 (SKY130 column)

The document's figures are for W = 5 um at tt and 27 C, with saturation values at |VDS| = 0.9 V. The run's figures are at the same bias from this run's tt decks. They are compared and not gated, but for the ZTC pass mark above.

| quantity | device | document | this run |
|---|---|---|---|
| Vth by extrapolation | nfet_01v8 5/0.15 | 0.724 V | 0.741 V |
| Vth by extrapolation | nfet_01v8 5/0.5 | 0.638 V | 0.659 V |
| Vth by extrapolation | nfet_01v8 5/2 | 0.576 V | 0.600 V |
| \|Vth\| by extrapolation | pfet_01v8 5/0.5 | 0.979 V | 1.000 V |
| square-law fit uCox, Vth | nfet_01v8 5/0.5 | 215 uA/V^2, 0.595 V | 209 uA/V^2, 0.592 V |
| square-law fit uCox, Vth | pfet_01v8 5/0.5 | 60 uA/V^2, 0.941 V | 60 uA/V^2, 0.941 V |
| \|VGS\| for 50 uA, square law / simulated | nfet_01v8 5/0.5 | 0.810 / 0.811 V | 0.811 / 0.812 V |
| \|VGS\| for 50 uA, square law / simulated | pfet_01v8 5/0.5 | 1.347 / 1.347 V | 1.350 / 1.349 V |
| gm at 50 uA, 2 ID / VOV / DC derivative | nfet_01v8 5/0.5 | 473.2 uS (DC derivative) | 456.9 / 470.5 uS |
| subthreshold slope, NMOS / PMOS | 5/0.5 | 86 / 79 mV/decade | 86.0 / 79.3 mV/decade |
| ZTC point | nfet_01v8 5/0.5 | 0.934 V, 24.7 uA/um | 0.936 V, 24.72 uA/um |
| change of the 50 uA bias at fixed VGS, 125 C / -40 C | nfet_01v8 5/0.5 | +20% / -22% | +19.4% / -22.2% |
| NMOS current ss / ff relative to tt (dVth) | nfet_01v8 5/0.5 | 0.74x / 1.32x (+21 / -22 mV) | 0.82x / 1.20x (+16 / -16 mV) |

The worked example for the 5/0.5 PMOS at 50 uA, with this run's uCox = 59.8 uA/V^2 and \|Vth\| = 0.9407 V: VOV = sqrt(2 ID / (uCox W/L)) = 0.4090 V, \|VGS\| = \|Vth\| + VOV = 1.3497 V against 1.3494 V simulated, and gm = 2 ID / VOV = 244.5 uS against 243.6 uS from the curve.

The extrapolated thresholds of this run lie +17 to +24 mV from the document's. The construction here ends where the tangent meets zero current and carries no VDS/2 term, which would be 25 mV at this bias.

Not run, so not compared: the body effect, gds, Cgg, fT and the sf corner.

## Against SkyWater SKY130 MOSFET Device Reference, Key Electrical Parameters

The document's tables are at 25 C and, for Vth, at |VDS| = 0.05 V. The run's figures are at 27 C. Where the document gives a range without a geometry, the run gives the range over its devices of that flavour. Subthreshold slopes and off currents are taken on the 1.80 V curve at tt.

| quantity | device | document | this run |
|---|---|---|---|
| \|Vth\| ss / tt / ff | nfet_01v8 7/8 | 0.557 / 0.541 / 0.520 V | 0.585 / 0.570 / 0.556 V |
| \|Vth\| ss / tt / ff | nfet_01v8 7/0.15 | 0.739 / 0.700 / 0.661 V | 0.744 / 0.730 / 0.726 V |
| \|Vth\| ss / tt / ff | pfet_01v8 7/0.15 | 0.858 / 0.781 / 0.705 V | 0.862 / 0.820 / 0.775 V |
| \|Vth\| tt | pfet_01v8 7/8 | 1.050 V | 1.078 V |
| \|Vth\| tt, over the run's geometries | nfet_01v8_lvt | 0.43 to 0.55 V (L 0.15 to 3 um) | 0.493 to 0.676 V |
| \|Vth\| tt, over the run's geometries | pfet_01v8_lvt | 0.17 to 0.33 V | 0.506 to 0.596 V |
| \|Vth\| tt, over the run's geometries | pfet_01v8_hvt | 0.98 to 1.05 V | 0.852 to 1.069 V |
| subthreshold slope, over the run's geometries | nfet_01v8 | 80 to 90 mV/decade | 77.4 to 98.2 mV/decade |
| subthreshold slope, over the run's geometries | nfet_01v8_lvt | 75 to 85 mV/decade | 75.5 to 94.4 mV/decade |
| subthreshold slope, over the run's geometries | pfet_01v8 | 80 to 95 mV/decade | 80.2 to 131.3 mV/decade |
| off current at VDS = 1.8 V | nfet_01v8 | below 1 pA/um | 0.291 to 4.39 pA/um |
| off current over the standard device's | nfet_01v8_lvt against nfet_01v8 at 0.42/0.15, 0.65/0.15, 5/0.15, 5/0.5, 5/2 | 2 to 5x | 1.49x to 4.28x |
| \|Vth\| less the standard device's | pfet_01v8_lvt against pfet_01v8 at 5/0.5 | -80 to -200 mV | -404 mV to -404 mV |
| \|Vth\| less the standard device's | pfet_01v8_hvt against pfet_01v8 at 0.42/0.15, 1/0.15, 5/0.5 | +130 to +150 mV | +69 mV to +120 mV |
| standard device's off current over this one's | pfet_01v8_hvt against pfet_01v8 at 0.42/0.15, 1/0.15, 5/0.5 | 10 to 50x | 0.964x to 96.5x |
| saturation current at \|VGS\| = \|VDS\| = 1.8 V below the standard device's | pfet_01v8_hvt against pfet_01v8 at 0.42/0.15, 1/0.15, 5/0.5 | 10 to 15% | 17.1% to 27.0% |

The kit has no pfet_01v8_lvt model bin at L 0.15 um, so the cells' width 0.42 um runs at L 0.35 um, the least length of its bins.

The kit has no pfet_01v8_lvt model bin at L 0.15 um, so the cells' width 1 um runs at L 0.35 um, the least length of its bins.

## Model playback

Each model, through its temperature model at the condition, is played back in ngspice as a B source at ten gate voltages from Vth + 0.1 V to the supply, beside its transistor at the same bias. Each entry is the worst current error over the flavour's geometries, model over transistor less one; `playback.csv` names the geometry and gate voltage.

| condition | nfet_01v8 alpha | nfet_01v8 square | nfet_01v8_lvt alpha | nfet_01v8_lvt square | pfet_01v8 alpha | pfet_01v8 square | pfet_01v8_lvt alpha | pfet_01v8_lvt square | pfet_01v8_hvt alpha | pfet_01v8_hvt square |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v62_n40c | -19.8% | +175.0% | -20.8% | +354.9% | -28.5% | -15.8% | -43.0% | -39.8% | -19.3% | +13.1% |
| tt_1v62_27c | -23.3% | +48.8% | -25.2% | +137.8% | -34.2% | -30.1% | -46.5% | -51.1% | -25.6% | -24.4% |
| tt_1v62_125c | -18.4% | +54.0% | -23.9% | +57.2% | -41.0% | -47.9% | -50.4% | -57.9% | -33.7% | -39.7% |
| tt_1v80_n40c | -20.3% | +211.6% | -20.5% | +417.8% | -31.1% | +22.3% | -44.2% | -38.5% | -18.4% | +26.4% |
| tt_1v80_27c | -23.8% | +67.9% | -25.4% | +160.0% | -36.6% | -30.6% | -48.1% | -50.5% | -25.0% | -24.3% |
| tt_1v80_125c | -19.1% | +75.4% | -24.8% | +74.8% | -43.0% | -48.8% | -52.7% | -57.5% | -33.7% | -40.1% |
| tt_1v95_n40c | -20.4% | +245.8% | -20.1% | +479.3% | -32.5% | +31.3% | -44.2% | -37.3% | -16.6% | +40.0% |
| tt_1v95_27c | -24.0% | +86.0% | -25.4% | +181.0% | -37.9% | -30.9% | -48.6% | -49.9% | -23.6% | +33.5% |
| tt_1v95_125c | -19.5% | +94.4% | -25.5% | +89.6% | -44.3% | -49.6% | -53.9% | -57.1% | -34.0% | -40.4% |
| ss_1v62_n40c | -19.5% | +88.3% | -20.9% | +282.3% | -27.1% | -13.8% | -39.0% | -35.3% | -15.9% | +8.6% |
| ss_1v62_27c | -23.1% | +43.8% | -25.5% | +108.5% | -32.7% | -28.1% | -43.3% | -46.4% | -23.5% | -23.7% |
| ss_1v62_125c | -18.2% | +52.4% | -24.6% | +52.3% | -39.8% | -44.9% | -48.4% | -53.1% | -32.8% | -37.8% |
| ss_1v80_n40c | -20.1% | +105.6% | -20.7% | +324.7% | -29.6% | +20.4% | -39.7% | -34.8% | -16.2% | +20.2% |
| ss_1v80_27c | -23.6% | +62.4% | -25.8% | +123.5% | -34.9% | -28.6% | -44.6% | -46.2% | -22.9% | -24.0% |
| ss_1v80_125c | -18.8% | +72.7% | -25.7% | +68.7% | -41.5% | -45.6% | -50.5% | -53.0% | -32.8% | -38.2% |
| ss_1v95_n40c | -20.2% | +121.7% | -20.4% | +365.6% | -30.8% | +29.7% | -39.2% | +36.5% | -16.3% | +32.5% |
| ss_1v95_27c | -23.8% | +78.6% | -25.9% | +137.5% | -36.0% | -29.0% | -44.7% | -46.0% | -22.4% | +27.8% |
| ss_1v95_125c | -19.2% | +90.4% | -26.5% | +82.7% | -42.5% | -46.2% | -51.5% | -52.9% | -33.5% | -38.6% |
| ff_1v62_n40c | -20.1% | +1847.8% | -20.6% | +487.5% | -28.9% | -17.6% | -46.0% | -44.8% | -24.0% | +20.4% |
| ff_1v62_27c | -23.5% | +319.9% | -24.9% | +186.0% | -34.7% | -32.4% | -48.7% | -56.1% | -29.6% | -26.2% |
| ff_1v62_125c | -18.7% | +64.2% | -23.2% | +64.4% | -41.4% | -51.0% | -51.6% | -62.9% | -35.7% | -38.4% |
| ff_1v80_n40c | -20.5% | +2408.1% | -20.2% | +594.0% | -31.5% | +22.1% | -47.6% | -43.0% | -23.7% | +34.1% |
| ff_1v80_27c | -24.1% | +377.0% | -24.9% | +222.0% | -37.1% | -32.9% | -50.7% | -55.1% | -29.4% | +29.3% |
| ff_1v80_125c | -19.3% | +90.3% | -23.9% | +83.1% | -43.6% | -52.3% | -54.2% | -62.3% | -36.0% | -38.7% |
| ff_1v95_n40c | -20.6% | +2913.5% | -19.8% | +700.9% | -33.1% | +30.2% | -48.1% | -41.3% | -22.6% | +48.4% |
| ff_1v95_27c | -24.2% | +422.5% | -24.8% | +256.6% | -38.7% | -33.3% | -51.5% | -54.3% | -28.6% | +41.0% |
| ff_1v95_125c | -19.7% | +114.4% | -24.4% | +99.1% | -45.1% | -53.4% | -55.7% | -61.7% | -35.6% | +49.4% |

The largest error is +2913.5% for the square model of nfet_01v8 5/0.15 at ff_1v95_n40c, at 0.526 V. 0 models start their range above the supply and were not played back.
584 of the 621 alpha playbacks have their worst error at Vth + 0.1 V, the start of the range, below the fit window that starts at Vth + 0.2 V. At the supply itself its worst error is -8.6%, for pfet_01v8_lvt 0.42/0.35 at ff_1v62_125c.
351 of the 621 square playbacks have their worst error at Vth + 0.1 V, the start of the range. At the supply itself its worst error is +114.4%, for nfet_01v8 5/0.15 at ff_1v95_125c.

## Missing fits

The alpha-power fit is not made where its window, from Vth + 0.2 V to the supply, holds fewer than 5 points. The alpha-power temperature model of a device, corner and supply is missing where the fit at any of the grid temperatures is, and a prediction that needs it lies outside the model's range.

none
