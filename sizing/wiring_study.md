### Wiring capacitance at the mixer's nets

Made by `make wiring`: the conv bench on the mixer's schematic with a capacitor from each named net to
VSS, standing for the wiring of a layout. The first floorplan's values are each net's capacitance in
signoff's "c" extraction of mixer_fp, and the rf_core and mixer_sym cases' in its "rc" extractions of rf_core and of
the mixer drawn whole (mixer_sym). The gain row's limit is 6 dB.

| Case | Wiring, fF a net | Gain tt | Gain ss_hot | Loss at each corner | Least margin to the limit |
|---|---|---|---|---|---|
| schematic | none | 8.32 dB | 7.46 dB | +0.00 / +0.00 dB | +1.46 dB |
| ms_gates | GSP 54.8, GSN 199 | 5.98 dB | 5.27 dB | -2.34 / -2.20 dB | -0.73 dB |
| mw_gates | GWP 184.7, GWN 174.1 | 7.76 dB | 6.96 dB | -0.56 / -0.50 dB | +0.96 dB |
| tails | TP 221.8, TN 211.6 | 6.75 dB | 5.73 dB | -1.57 / -1.73 dB | -0.27 dB |
| lo_gates | GLP 145.9, GLN 135.8 | 8.24 dB | 6.98 dB | -0.08 / -0.48 dB | +0.98 dB |
| first_floorplan | GSP 54.8, GSN 199, GWP 184.7, GWN 174.1, TP 221.8, TN 211.6, GLP 145.9, GLN 135.8, IFP 263.4, IFN 260, VGINJ 493.4, VLOCM 264.6, RFP 85.7, RFN 114.1 | 3.50 dB | 2.48 dB | -4.82 / -4.99 dB | -3.52 dB |
| budget | GSP 15, GSN 15, GWP 30, GWN 30, TP 30, TN 30, GLP 50, GLN 50, IFP 100, IFN 100 | 7.53 dB | 6.59 dB | -0.79 / -0.87 dB | +0.59 dB |
| half_budget | GSP 7.5, GSN 7.5, GWP 15, GWN 15, TP 15, TN 15, GLP 25, GLN 25, IFP 50, IFN 50 | 7.91 dB | 7.02 dB | -0.40 / -0.44 dB | +1.02 dB |
| rf_core | GSP 9.83, GSN 9.98, GWP 6.03, GWN 6.15, TP 33.52, TN 31.12, GLP 12.07, GLN 12.08, IFP 24.69, IFN 24.89, RFP 4.6, RFN 4.6 | 7.78 dB | 6.94 dB | -0.53 / -0.52 dB | +0.94 dB |
| mixer_sym | GSP 19.72, GSN 24.4, GWP 20.65, GWN 22.47, TP 72.54, TN 62.58, GLP 56.64, GLN 42.55, IFP 324.94, IFN 251.84, VGINJ 514.88, VLOCM 140.56, RFP 4.6, RFN 4.63, LOP 5.2, LON 4.79 | 7.11 dB | 6.19 dB | -1.21 / -1.28 dB | +0.19 dB |

At the MS gates the coupling divider alone, 0.935 by the crosscheck's probe at tt with
300 fF of coupling, gives -2.67 dB for the ms_gates case, where the conv bench
gives -2.34 dB.
