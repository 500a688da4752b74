#### Wiring resistance by group

Made by `make shorting`: the conv bench on signoff's "rc" extraction of the drawn mixer (every finger a
device), with the wiring resistance of one group of nets shorted at a time: each resistor between
two pieces of one net of the group set to a milliohm ("all": every resistor under 1e12 ohm); "c"
is the capacitance-only netlist that CI signs off. The gain row's limit is 6 dB.

| Case | Resistors shorted | Gain tt | Gain ss_hot | Against rc |
|---|---|---|---|---|
| rc | 0 | 6.71 dB | 6.01 dB | +0.00 / +0.00 dB |
| supplies | 1925 | 6.69 dB | 6.03 dB | -0.02 / +0.02 dB |
| tails | 154 | 6.96 dB | 6.08 dB | +0.25 / +0.07 dB |
| if | 344 | 6.47 dB | 5.91 dB | -0.24 / -0.10 dB |
| ms_mw_gates | 18 | 6.71 dB | 6.02 dB | +0.01 / +0.01 dB |
| lo_gates | 32 | 6.72 dB | 6.03 dB | +0.01 / +0.02 dB |
| all | 2977 | 6.85 dB | 6.09 dB | +0.14 / +0.08 dB |
| c | none (no resistor) | 6.91 dB | 6.14 dB | +0.20 / +0.13 dB |

With every resistance shorted the bench gives 6.85 dB at tt, and on the capacitance-only netlist 6.91 dB.
