# EARLIER MACRO, not today's: two-register start-up detector layout. Figures of the current macro (one-AND start-up detector): xci-one-and.txt, flat-one-and.txt, slow-one-and.txt, fft.txt; docs/prbs-macro-run.md
# Experiment (not used by make prbs-macro-xci): the wiring extracted over the cells' Metal1-Metal3 (no devices), wiring_gds.py --cell-metal, kpex 2.5D CC: 407 s wall (nice, load ~10); cellwire.py --cell-metal keeps the wiring's capacitors only
# python3 bench/prbsx/netcap.py --a build/prbsx/q4/rg_prbs7_q4_macro.xpex.spice --b build/prbsx/q4/xci/cellwire_cm.spice --macro-cdl build/prbs/q4/rg_prbs7_q4_macro.cdl --names flat parts_cm
netcap: 62 nets (every macro net but VDD/VSS): flat 4074 fF, parts_cm 3982 fF on them (parts_cm / flat = 0.977); per net parts_cm / flat: median 0.975, lowest 0.888 (VB0), highest 1.295 (OUTN1); all capacitors: flat 5557 fF, parts_cm 4798 fF

| net | flat (fF) | parts_cm (fF) | parts_cm / flat |
|---|---|---|---|
| CK | 24.7 | 22.3 | 0.903 |
| CKN | 23.9 | 21.6 | 0.901 |
| OUT0 | 72.9 | 87.8 | 1.204 |
| OUT1 | 70.4 | 85.3 | 1.211 |
| OUTN0 | 52.6 | 68.2 | 1.295 |
| OUTN1 | 52.6 | 68.2 | 1.295 |
| VB0 | 561.4 | 498.7 | 0.888 |
| VB1 | 297.9 | 280.0 | 0.940 |
| ck0_0 | 50.5 | 48.7 | 0.964 |
| ck0_0n | 47.5 | 45.3 | 0.955 |
| ck1_0 | 43.1 | 41.3 | 0.957 |
| ck1_0n | 50.5 | 48.1 | 0.953 |
| ck1_1 | 61.8 | 59.9 | 0.970 |
| ck1_1n | 63.1 | 60.8 | 0.963 |
| ck1_2 | 41.2 | 39.5 | 0.958 |
| ck1_2n | 52.1 | 49.8 | 0.956 |
| m0 | 39.8 | 38.9 | 0.976 |
| m1 | 39.1 | 38.1 | 0.974 |
| mn0 | 33.6 | 32.5 | 0.968 |
| mn1 | 33.0 | 31.9 | 0.965 |
| s0 | 109.5 | 107.3 | 0.980 |
| s1 | 88.5 | 87.2 | 0.986 |
| s2 | 123.8 | 122.3 | 0.988 |
| s3 | 112.5 | 110.6 | 0.984 |
| s4 | 64.7 | 63.8 | 0.985 |
| s5 | 79.9 | 78.7 | 0.985 |
| s6 | 85.2 | 83.7 | 0.982 |
| sn0 | 108.7 | 106.7 | 0.981 |
| sn1 | 76.7 | 75.6 | 0.985 |
| sn2 | 120.8 | 119.1 | 0.986 |
| sn3 | 120.3 | 118.7 | 0.986 |
| sn4 | 71.0 | 70.2 | 0.988 |
| sn5 | 66.8 | 65.5 | 0.980 |
| sn6 | 90.2 | 88.6 | 0.983 |
| x0 | 39.5 | 38.4 | 0.973 |
| x1 | 15.0 | 13.9 | 0.927 |
| x2 | 35.8 | 34.8 | 0.974 |
| x3 | 14.9 | 13.9 | 0.932 |
| xi | 35.8 | 34.9 | 0.973 |
| xin | 30.3 | 29.6 | 0.977 |
| xn0 | 28.3 | 27.6 | 0.975 |
| xn1 | 14.7 | 13.9 | 0.950 |
| xn2 | 28.3 | 27.5 | 0.975 |
| xn3 | 14.6 | 13.9 | 0.949 |
| za0 | 76.2 | 74.9 | 0.984 |
| za0n | 58.5 | 57.6 | 0.984 |
| za1 | 22.6 | 21.5 | 0.954 |
| za1n | 21.8 | 21.0 | 0.965 |
| za2 | 35.4 | 34.1 | 0.965 |
| za2n | 31.3 | 30.4 | 0.970 |
| za3 | 81.0 | 79.9 | 0.985 |
| za3n | 73.5 | 72.6 | 0.988 |
| za4 | 52.3 | 51.5 | 0.984 |
| za4n | 51.9 | 51.8 | 0.998 |
| za5 | 37.7 | 36.6 | 0.971 |
| za5n | 32.4 | 31.7 | 0.978 |
| zf | 24.0 | 22.8 | 0.952 |
| zfn | 31.8 | 30.7 | 0.965 |
| zp0 | 52.2 | 51.0 | 0.976 |
| zp0n | 59.3 | 57.9 | 0.975 |
| zp1 | 20.4 | 19.4 | 0.950 |
| zp1n | 24.2 | 23.3 | 0.961 |
