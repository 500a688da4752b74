### IM3 split

Made by `python3 -m kusp.split sizing/im3_split.md`: the twotone deck at -30 dBm a tone, at the default trim codes, on the
whole circuit, with an ideal quad (tail nodes held at their average with the LO running, their currents
steered by the LO's sign) and with an ideal tail (MS and MW linear about the operating point
that the ideal-quad run averaged). IIP3 at this one level; the ideal elements live in the
study's decks only.

| corner | tail held at V | whole dBm | ideal quad dBm | ideal tail dBm | fundamental, ideal quad over whole dB | fundamental, ideal tail over whole dB | larger IM3 source | the parts' IM3 |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 0.525 | -0.33 | +0.87 | -2.33 | +3.29 | +0.68 | quad and output | opposed |
| mos_ss | 0.501 | +0.22 | -1.98 | +2.56 | +3.99 | +0.67 | tail | opposed |
| mos_ff | 0.549 | -1.82 | +3.05 | -3.62 | +2.49 | +0.70 | quad and output | opposed |
