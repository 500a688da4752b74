# kusp

kusp is a Python library of layout primitives for the IHP SG13G2 low-voltage devices
(sg13_lv_nmos and sg13_lv_pmos at 1.2 V) and of the analog blocks built from them. Each
component is one KLayout cell with named ports and its own SPICE subcircuit, so the
schematic and the layout come from one description. The first block is a down-conversion
Gilbert mixer with a derivative-superposition transconductor and a current-bleeding source.

```python
import kusp

pair = kusp.prims.diff_pair(w="4u", l="0.13u", nf=4, pattern="ABBA", dummies=1)
ring = kusp.prims.guard_ring(pair, kind="ptap")
ring.write("build/pair")   # NAME.spice and NAME.gds
```

## Commands

```
make        # draws every cell into build/ (kusp build mixer, kusp build prims)
make test   # unit tests, then signoff run on each configuration, then prints signoff/pending
```

`make views` refreshes the committed SPICE views in views/ after a generator changes.
`make test` fails when the unit tests fail or when a signoff run ends in SIGNOFF FAIL.

## Sign-off

Sign-off is the machine's `signoff` command, configured by signoff/prims.toml (the
primitive cells) and signoff/mixer.toml (the mixer's cells, against the locked
specification in signoff/mixer.limits.toml). Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending, the list of what
is not met or not built yet, and no release is cut while it holds a row.

## Tools

The project needs these on PATH, all of them installed on the machine rather than by the
project: `signoff`, ngspice, KLayout, Magic and netgen, with the IHP SG13G2 kit under
$PDK_ROOT. PDK must be ihp-sg13g2 (the Makefile sets it), because the machine default of
sky130A breaks the kit's .spiceinit. The Python package needs klayout, numpy and psutil
from PyPI, and .ci/run installs them in a venv.
