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
make        # makes the Python environment .venv once, sizes the mixer and draws every cell into build/
make test   # unit tests, then kusp check on each configuration, then prints signoff/pending
```

On a fresh clone these two commands do all the set-up. The first `make` creates .venv and
installs kusp into it in editable form with its test extras (klayout, numpy, psutil, pytest
from PyPI), then runs `kusp size mixer`, `kusp build` for every configuration and `kusp
extract mixer`, which writes the drawn mixer's extracted netlist that signoff runs the benches
on (The mixer, below). Each step is done once: make reruns the sizing only when the sizing
code or the limits change, and redraws a configuration and extracts the mixer again only when
kusp's sources or the committed sizing change. The times of each are given at the end of this
file.

To type `kusp` yourself, put the environment's bin on PATH:

```
export PATH=$PWD/.venv/bin:$PATH
kusp sim gm_ds --bench gm_twotone --corners mos_tt
```

`kusp` works from any folder of the project, and refuses to run outside one. `make views`
refreshes the committed views in views/ (SPICE, LEF and xschem symbols) after a generator
changes. `make test` fails when the unit tests fail, when an own check fails, or when a
signoff run ends in SIGNOFF FAIL.

A primitive drawn on its own has no body tie, so `write()` refuses it and names
`guard_ring`. Draw it inside a ring, or place it in a block whose ring holds it.

`write()` writes NAME.spice and an xschem symbol NAME.sym with a pin for every port in the
SPICE order, and for a drawn cell NAME.gds and a LEF abstract NAME.lef (outline, a pin on each
port's metal, an obstruction over each metal layer's extent).

The passives come from the kit's PCells too. `kusp.prims.resistor(w, l, segments,
connection, dummies)` draws rppd segments side by side, in series or in parallel, with
shorted dummy segments at both ends, ports PLUS, MINUS and the bulk B, to be drawn in a ptap
ring (w 0.5u to 10u, a segment's l 0.5u to 100u, 1 to 16 segments, 0 to 2 dummies a side).
`kusp.prims.capacitor(w, l, units, columns)` draws cmim units of w by l (2.5u to 75u) in
parallel in a grid, PLUS the top plate on TopMetal1 and MINUS the bottom plate on Metal5, and
needs no ring (1 to 16 units). Sizes lie on the kit's 5 nm grid, and a size past a range is
refused by name. signoff/prims.toml signs off both at the ends of their ranges.

The MOS primitives (device, diff_pair, mirror, common_centroid and interdigitated) hold l to
the same 5 nm grid, from the kit minimum of 0.13u to 10u, but their fingers to a coarser one.
A finger's width, w/nf, must be a multiple of 10 nm from the kit minimum of 0.15u to 10u,
because the kit's PCell drops the contacts of a finger off the 10 nm grid. A mirror whose
ratio has more than one odd count, such as 1:1 or 1:3, draws every unit as two devices of
nf/2 fingers so that its row stays mirror-symmetric, and so it needs an even nf.

## The mixer

`kusp.blocks.gilbert_ds()` returns the whole mixer as a schematic of kit devices
(sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim), and `write()` gives mixer.spice; the layout
follows. Every argument defaults from sizing/mixer.toml, and a dict updates one section:

```python
mix = kusp.blocks.gilbert_ds(gm_strong={"w": "14u"}, bleed={"code": 5})
mix.write("build/mine")   # build/mine/mixer.spice
```

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply and ground |
| VDDL | supply | 1.2 V supply of the IF loads and the injection |
| RFP, RFN | input | RF, AC-coupled |
| LOP, LON | input | LO, AC-coupled through the on-chip divider |
| IFP, IFN | output | IF, DC-coupled, common mode held by a loop |
| IREF | input | 20 uA sunk from the pin by the bench |
| TRIM_BIAS3 to TRIM_BIAS0 | input | MW bias code, 1.2 V logic; code 0 turns MW off |
| TRIM_BLEED2 to TRIM_BLEED0 | input | bleed current code, 1.2 V logic |

`kusp.blocks.floorplan.draw(mix, rf_core(...), name="mixer")` draws the mixer whole, from the
same device list as its schematic, in a floorplan symmetric about a vertical axis, and
`kusp build mixer` writes it as the cell mixer (mixer.spice, mixer.gds, mixer.lef and
mixer.sym; the cell was named mixer_sym while the rows were held on the schematic). The RF
path (rf_core, below) stands on the axis under a routing
channel; on each side of it, from the axis outwards, stand the MS and MW gate bias resistors,
the bleed source with its DAC sources and, behind them, its DAC switches, the LO series and
shunt capacitors, and the CM sense and LO bias resistors, the N side's cells the P side's
reflected. Over the channel the IF injection devices of both sides form one common-centroid
array of 24 units of 8 fingers (ABBA rows with a dummy at each end) in one ntap ring, beside
the two largest capacitors and the reference bank, and behind them the shared rings of small
bias, replica and amplifier devices. The other cells are packed behind either row where they
add least depth, none behind the RF path. Resistors of one width share a ring between two
shorted dummy segments.

Each net leaves a cell on a Metal4 line to a trunk in the channel, on Metal5 or Metal3 (two
trunks to a track's height); a line from a cell behind another may jog on Metal3 in the gap in
front of its cell, and no line crosses the RF path. The trunks of the gate, tail and LO nets
have no trunk beside them, their lines keep two pitches from others where the pin leaves room,
and the P and N trunks of each differential net share one track and layer. The supply trunks
(VSS, VDD and VDDL) and the IF trunks are 0.9 um wide with the tracks beside them kept free, and
their lines and jumpers land through two cuts, as do their pins where the pin is tall enough
(ring bars). Each side's IF load stands behind that side's resistors, so that the IF lines in
row A are mirror images and IFP's and IFN's row A trunks share a track. On
the supply and tail nets every landing holds two cuts (the cuts check): each device finger on
them reaches a source or drain track drawn 0.7 um wide through two Via1 cuts (the primitives'
two_cuts), a resistor's end pads reach out to the same height, a jog along a pin is as tall,
and a capacitor's bottom plate takes its second Via4 cut on a Metal5 stub. A via array of at
most three rows or columns stands at the kit's small array space (V1.b, Vn.b). Each
supply's pin is its trunk in the row that draws most of its current: row A's for VSS and VDD
(the RF path and the bleed), row B's for VDDL (the injection). The injection's sources leave
the first row's source track on six lines and each bleed's sources on three, and rf_core's VSS
strap is carried on Metal4 at its full width up to the VSS trunk, landed through a via array.
Every port is a labelled pin in the top cell (on its trunk, RF on TopMetal1). signoff holds the mixer cell in
DRC, LVS, LEF and extraction, judges the area row on it, and runs every bench on its extracted
netlist (below); the own checks run on it (signoff/mixer.own.toml waives centroid and dummies
within the shared, bleed and DAC rings, which hold unmatched devices of different sizes).

It is 225.5 by 131.7 um, 29,704 um2 (signoff's LVS figure for this layout at 61b9e25, signoff
run --only drc,lvs; 28,945 um2 before the supply trunks were widened, 29,353 um2 before the
two-cut tracks and 29,723 um2 before the IF trunks were widened, the rings of one column moved
to the column gap and the rest packed in the shallowest of three orders). Before the supply
trunks were widened the wiring that signoff's "rc" extraction
found at the nets that carry gain, P / N, was 19.7 / 24.4 fF at the MS gates, 20.7 / 22.5 at the
MW gates, 72.5 / 62.6 at the tails and 56.6 / 42.5 at the LO gates; its cost in gain is in the
sizing report (wiring capacitance at the mixer's nets). The wiring's resistance, what it did to
the mixer's bias and the mend are in the sizing report too (wiring resistance of the drawn
mixer): on the "rc" extraction of this layout every binding row that the supply, conv,
twotone and cm_loop benches print holds at the three corners (outside CI), but the signed-off
figures are still those of the capacitance-only extraction (signoff/pending, kusp:extract:rc).

The benches run on the netlist that `kusp extract mixer` writes to build/pex/mixer.spice, which
make does after drawing: signoff's own "c" extraction of the drawn mixer (`signoff extract`,
Magic, with its match against the schematic), with each transistor's parallel fingers
combined into one instance of the kit's model with m equal to their number, shorted dummies
and capacitors under 0.1 fF dropped (kusp.extract; 1 % of the capacitance, and every resistor
segment that carries current kept). signoff/mixer.toml gives it as the mixer cell's
extracted netlist; signoff checks that it matches the schematic and holds at least half of
Magic's capacitance, and runs every bench on it. Magic gives every finger a device (459 MOS
fingers against the schematic's 77 transistors), which put the extracted benches at about four
times the CI hour (Times). The combined netlist gives the conv bench at tt the same figures as
the finger-by-finger one, gain 7.0076 against 7.0098 dB and LO to IF 79.67 against 79.68 dB,
at 144 CPU s against 673 (`signoff sim` of each, 2026-12-25), and the twotone bench the same
IIP3 to 0.01 dB at the three corners (Times); dropping the dummies and the small capacitors
then moved the gain up by 0.04 dB and IIP3 down by 0.05 dB at most, for about a tenth of a
twotone run's CPU. A three-finger case in the tests holds the
combined instance's drain current and drain capacitance to the fingers' within 0.1 % in
ngspice. The fingers are not made one device of ng fingers: the kit's model card divides a
finger's outer fringe capacitance by ng, which gives that case 19 % less drain capacitance and
the mixer 0.4 dB more gain than its fingers. Over mismatch the kit's threshold and mobility
terms scale with 1/sqrt(m w l) as the fingers' mean does; its absolute width and length terms
are drawn once for the instance. The own extraction with klayout-pex is the next issue's
(signoff/pending, kusp:extract).

`kusp extract mixer` reduces an extraction with wiring resistance too, when the configuration
gives the mixer cell parasitics "rc" (`--config` names another configuration, `--to` another
output): each net's inner nodes are eliminated exactly and its mesh resistors dropped while every
kept node's resistance to the net's pin stays within 1 %, a device's fingers lying within 4 ohm
of one another (60 ohm on the gate) become one instance, and each net's capacitors are lumped on
its pin or its most central node. On the layout at 61b9e25 it gives 91 devices and 650 resistors
for 447 fingers and 2,923 resistors, reads the gain 0.03 dB high and the IIP3 up to 0.03 dB low
at the three corners against the full "rc" netlist, and costs 1.33 times the capacitance-only
netlist in a conv run; the offset's 3 sigma reads 30 to 39 % high, as the combined fingers'
mismatch does on the capacitance-only netlist. The offset bench runs 1.5 to 2.9 times slower on
it, which put a 2-core CI run with the mixer cell on it past the hour, so CI still signs off on
the capacitance-only extraction (engineering notes, extraction).

`kusp.blocks.placed.draw` is the first floorplan (every device in a
ring of its own, two rows about one channel, 54,683 um2), whose router the mixer's floorplan extends; it
is no longer built.

`kusp.blocks.rf_core(gm_ds(), quad())` draws the RF path of the symmetric floorplan, the centre
column's lower part: the transconductor under the quad, joined rings, and the four coupling
capacitors beside the transconductor (the P side's left, the N side's right). The tails rise to
the quad on a 2 um strap on Metal4 and Metal5, both to the same height, with via arrays at both
ends; each gate track meets its capacitor's bottom plate on Metal5, and the top plates of a side
join on TopMetal1 as RFP or RFN. The MS and MW currents leave on a 3.1 um Metal4 strap between
the tails, from the transconductor ring's bar under the MS sources to the quad ring's top bar,
with via arrays down to the MS and MW source tracks where it crosses them.

| Port | Layer | Net of the mixer |
|---|---|---|
| RFP, RFN | TopMetal1 | RF inputs |
| GLP, GLN | Metal3 | LO gates of the quad |
| IFP, IFN | Metal3 | IF outputs |
| GSP, GSN, GWP, GWN | Metal2 | MS and MW gates, for their bias resistors |
| TP, TN | Metal4 | tails, for the bleed |
| VSS | Metal1 | rings |

`kusp build mixer` writes it as rf_core, 2,355 um2, which signoff holds in DRC, LVS, LEF and
extraction and the own checks run on. Its quad is drawn at the schematic's 48 um a switch
(the circuit's redrawn width; it was drawn at the sizing model's 24 um until the drawn mixer's LVS
found it), and the transconductor's top ring meets the quad's on Metal1. The wiring that
signoff's extraction finds in it (about 10 fF at each MS gate, 32 fF at each tail) costs 0.53
dB of gain at tt and 0.52 dB at ss_hot when lumped onto the schematic, which leaves 0.94 dB
above the gain row's limit at ss_hot for the rest of the layout with the 1100 ohm load (0.37
dB with the 999 ohm load before it; sizing report, wiring capacitance at the mixer's nets,
made by `make wiring`). The first floorplan's wiring costs 4.8 to 4.9 dB the same way, most of
it at the MS gates and the tails.

## Sizing

`kusp size mixer` sweeps sg13_lv_nmos in ngspice at the corners of the specification, fits g1
to g3 against VGS, and searches for the mixer sizing with the largest least margin. It writes
build/sizing/mixer.toml, which the generators read once it is committed as sizing/mixer.toml,
and the margin table doc/sizing.md. It fails and names the constraint when no point meets
every one. The model gives the device sizes. The [circuit] sections (coupling, LO divider,
bleed, load, injection and common-mode loop) start at the study point B1 of the architecture,
because the model does not describe the injection and the loop.

## Benches and the trim register

`kusp sim CELL --bench NAME --corners mos_tt,mos_ss,mos_ff` assembles benches/NAME.sp with
the kit's corner sections, runs one ngspice thread per corner in parallel under build/sim/,
and prints every figure per corner. A bench written as a script (benches/NAME.py) gets the
environment that signoff gives it. A corner can also be SECTION:TEMP:VDD, such as
mos_ss:-40:1.14, and `--param trim_bias=0` sets a bench parameter. It judges nothing against
limits. benches/spectrum.py takes the coherent spectrum of a waveform.

| Bench | What it prints |
|---|---|
| supply | supply current and quad share with the LO running, IF common mode, tail error, least VDS above VDSAT of MS, quad and injection |
| conv | conversion gain at 2.41 GHz and its change at 1.41 and 3.61 GHz, LO-to-IF isolation |
| cm_loop | phase margin, DC loop gain and unity frequency of the IF common-mode loop, by a loop probe |
| noise | double-sideband noise figure at 10 MHz IF in three passes: a noiseless run for the gain and each noisy element's voltages over the LO period, a .noise run of each element alone at those voltages that sizes its noise source, and eight noisy transients side by side, each recording 0.5 us after the trim and bias settle, their white sequences drawn with fixed seeds and read by an XSPICE filesource; the IF density over 5 to 15 MHz (40 bins, about 0.8 dB of one sigma) against the source's two sidebands at the gain. `--param records=N` and `record_steps=N` run fewer or shorter records |
| offset | IF differential DC over 48 LO periods with the LO running and no RF, signed and its magnitude (the supply bench's circuit) |
| trim_dac | MW and bleed currents of one side at every bias and bleed code, each loaded serially after the default codes, and MW's current at code 0 five gate-bias time constants after LOAD |
| twotone (`--bench iip3`) | IIP3 at the two levels of the sizing file, IM3 and fundamental slopes, least VDS above VDSAT of MS, quad and injection over the window at the upper level, least quad current; at tt also the MW-off run's DS gain with the IF common mode and rooms of both runs |

`kusp mc CELL --runs 40 --seed 7` runs a bench (offset unless `--bench` names another) over
device mismatch: each run takes the kit's mismatch sections and `.option seed=N`, seeds 7 to
46, one ngspice thread and one folder under build/mc/ each, in parallel. It prints a line per
finished run, then each run's figure and the mean, sigma (n - 1) and three sigma per corner,
and the corner with the largest three sigma. A failed run is left out, counted and named, and
the command then exits 1. `--corners`, `--param` and `--figure` work as in kusp sim. It judges
nothing against the limits; signoff does, with its own samples.

Two crosschecks hold bench figures against a second way of getting them, each with its tests:
`python3 -m kusp.crosscheck GAIN_DB` puts the conv bench's gain at tt beside (2/pi) gm RL with
the AC dividers and the tail share from the operating point, the quad held in one state
(within 1.5 dB), and `python3 -m kusp.iip3check` puts the transconductor's two-tone IIP3
(gm_twotone, MW on and off) beside a polynomial fitted to its DC transfer (within 2 dB).

The trim register (rtl/trim_reg.v) resets to the codes of the sizing, and `make trim` runs
its Icarus bench. The supply and trim_dac benches load their code serially into the register
through d_cosim, with a Verilator model that make builds under build/rtl/model, and so do the
offset, twotone and noise benches at any other code than the register's reset code. At the
reset code (the sizing's default, which the register puts on the DAC pins from the start and
which a LOAD of it leaves there) the conv, offset, twotone and noise benches hold the pins with
DC sources (supply.held_trim): the register's bridges and co-simulation cost about a fifth of
a run's CPU (the conv bench at tt on the combined extraction, 117 against 151 CPU s, gain
within 0.001 dB; Times), and the supply bench still checks the serial load in every signoff
run. `make codes`
runs the supply and cm_loop benches at the DAC codes' ends at three corners and two crossings
(about 4 minutes on 8 cores), outside CI, and its table enters the sizing report. `make split`
runs the IM3 split study (the two-tone deck on the whole circuit, with an ideal quad and with
an ideal tail, at three corners; about 25 minutes on 8 cores), outside CI, for the same report.
`make shorting` extracts the drawn mixer with wiring resistance (signoff's own "rc" extraction,
every finger a device) and runs the conv bench at tt and ss_hot with the resistance of one group
of nets shorted at a time (supplies, tails, IF, MS and MW gates, LO gates, all), beside the
capacitance-only netlist that CI signs off, which the all-shorted case is held to within
0.2 dB at tt; outside CI (about an hour on 6 cores), for the same report.
Rooms are read with each device's VDSAT saved over time and over every device of a kind.

## Own checks

`kusp check NAME` runs the checks that signoff does not make on the built GDS of every cell
of signoff/NAME.toml. They read devices and nets from the drawing itself, through a
klayout.db extraction, and never from the generator.

| Check | Rule |
|---|---|
| centroid | every device class of every array, dummies included, has its centroid at the array centre within one grid step |
| dummies | every row of every array ends in a dummy at both ends |
| ring | every guard ring is one closed loop around all the devices of its cell |
| lu_b | every part of an N+ area outside NWell lies within 20 um of a substrate tie |
| wide_metal | the spacing beside wide Metal1 to Metal5 and TopMetal2 lines, as the kit states it |
| cuts | every landing of a net listed under [cuts] in signoff/NAME.own.toml (the mixer's supplies VSS, VDD, VDDL and tails TP, TN) holds two cuts or more; a landing is one merged overlap of the net's metal on two adjacent levels from Metal1 to TopMetal2, and the nets are traced from each cell's labels. A listed net labelled in no cell fails; a configuration that lists none says so, and the check is not run there (prims) |

Rows of devices that share a class form one array, and a lone device is none. A cell that
fails a check by its design is waived in signoff/NAME.own.toml, with the reason, and every
waiver is printed when it is used. A waiver names a top cell and may name, under `within`,
the cells inside it whose findings alone it waives; one that waives nothing fails. When an own check fails or cannot run, `kusp check`
exits 1 without starting signoff. Otherwise it runs `signoff run signoff/NAME.toml` once,
and its last line and exit code are signoff's own.

## Sign-off

Sign-off is the machine's `signoff` command, configured by signoff/prims.toml (the
primitive cells) and signoff/mixer.toml (the mixer's cells, against the locked
specification in signoff/mixer.limits.toml). `kusp check NAME` runs the own checks and, when
they pass, `signoff run signoff/NAME.toml` once, and passes its verdict line and exit code
through. The mixer's benches run on the netlist that `kusp extract mixer` writes from
`signoff extract` (The mixer, above). Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending, the list of what
is not met or not built yet, and no release is cut while it holds a row.

## Tools

The project needs these on PATH, all of them installed on the machine rather than by the
project: `signoff`, ngspice, KLayout, Magic, netgen, Icarus Verilog, Verilator and xschem (a test reads the symbols back in it), with the IHP SG13G2 kit under
$PDK_ROOT. PDK must be ihp-sg13g2 (the Makefile sets it), because the machine default of
sky130A breaks the kit's .spiceinit. The Python package needs klayout, numpy and psutil
from PyPI, and the Makefile installs them in .venv.

## Times

The limit is the specification's: CI ends within 60 minutes on a 2-core machine. Every figure
below names its run. CPU seconds are user and system time: for ngspice, from a logging
ngspice first on PATH, one line a process; for pytest, from the tests' own summary (CPU of the
test and of the processes it waited for). `make cputime` writes the logging ngspice
(kusp.cputime) into build/cputime, and

    PATH=$PWD/build/cputime:$PATH NGSPICE_CPU_LOG=/tmp/cpu.log bash .ci/run
    .venv/bin/python -m kusp.cputime table /tmp/cpu.log $PWD

logs a run and sums its log by bench and corner. The 2-core run below used a wrapper of the
same form written before kusp.cputime, which sums its log to the same figures.

### Wall time

| Run | Cores | Wall | CPU s |
|---|---|---|---|
| `make test` at b0fe908, clean clone, other work on the machine (the measurement before the budget work) | 8 | 41 min 41 s | 11,466 |
| `.ci/run` at 45b0b80, clean clone, empty HOME, `taskset -c 0,1` | 2 | 46 min 45 s | 5,126 |
| `.ci/run` at 5918702, clean clone, empty HOME, all cores, nothing else running (its lock check failed on a pending row that is not on the locked list, since removed) | 8 | 17 min 21 s | 4,904 |
| `.ci/run` at c9c006e, clean clone, empty HOME, all cores (rows held on the schematic) | 8 | 21 min 28 s | 5,801 |
| `.ci/run` at c9c006e, clean clone, empty HOME, `taskset -c 0,1` (rows held on the schematic; pytest 8 min 0 s, the mixer's spec group 2,011 s, its faults 294 s) | 2 | 47 min 59 s | 5,225 |
| `.ci/run` at 76e23fd, clean clone, empty HOME, `taskset -c 0,1`, the logging ngspice, nothing else running (every row on the combined extraction; pytest 7 min 33 s, the mixer's spec group 1,901 s, its faults 352 s; prims and mixer SIGNOFF PASS) | 2 | 46 min 58 s | 5,076 |

In the 2-core run pytest took 6 min 35 s, the mixer's spec group 1,990 s (33 min) and its
faults 324 s; prims ended in SIGNOFF PASS and the mixer in SIGNOFF OPEN, on the rows of
signoff/pending.

### CPU of every signoff bench run, fault and long test

Before: the figure at b0fe908 where it was measured there (the twotone bench, seven runs by
`kusp sim` with the step free), otherwise the CI run at d29e8e5, whose decks were those of
b0fe908 but for the twotone bench. After: the 2-core run at 45b0b80.

| Item | Runs | tt | ss_hot | ff_cold | After | Before |
|---|---|---|---|---|---|---|
| supply bench | 2 a corner | 41 | 39 | 42 | 122 | 143 |
| conv bench | 1 a corner | 97 | 98 | 100 | 296 | 324 |
| twotone bench | 3, 2, 2 | 572 | 393 | 379 | 1,344 | 4,344 |
| offset bench, 40 mismatch samples a corner | 40 a corner | 494 | 438 | 494 | 1,426 | 2,733 |
| offset bench, nominal | 1 a corner | 13 | 10 | 12 | 35 | about 70 |
| noise bench (pass 1, .noise, 8 records) | 10 | 683 | | | 683 | 700 |
| cm_loop bench | 1 a corner | 0.6 | 0.5 | 0.5 | 2 | not logged |
| fault load_r_halved (three conv runs) | 3 | | | | 287 | 292 |
| fault bleed_doubled (three supply runs) | 3 | | | | 56 | 57 |
| faults ring_gap, dummy_removed_centroid, dummy_removed_dummies, lo_short (DRC, LVS, own checks) | | | | | in the rest | in the rest |
| test_trim_dac::test_dac_transfer_at_tt (23 trim_dac runs) | 23 | | | | 468 | 792 |
| test_iip3check::test_fit_against_the_bench_at_tt (gm_twotone) | 3 | | | | 68 | 94 |
| test_floor::test_floor_lies_20_db_under_the_smallest_im3 | 1 | | | | 37 | 38 |
| noise figure against the hand estimate (ran the noise bench; now reads signoff's run) | | | | | 0 | 662 |
| offset sigma against the hand estimate (ran 20 samples by kusp mc; now reads signoff's 40 at tt) | | | | | 0 | 460 |
| the other tests (523 now, 516 at d29e8e5) | | | | | 59 | 44 |
| set-up, sizing, drawing, DRC, LVS, extraction, the other faults and the rest | | | | | 243 | about 710 (the sum less the rows above) |
| sum (the whole `.ci/run`) | | | | | 5,126 | 11,466 |

The twotone bench's step was held at 10 ps from 8b174a8 (xtrtol beside trtol), which took a
run from 603 to 639 s to 184 to 197 s; reltol went from 1e-6 to 2e-8 in 0e42674 at no more
CPU; the step is held at 20 ps since the mixer's rows moved onto the extraction (Benches on
the combined extraction, below). The offset and trim_dac benches keep ngspice's default trtol (xtrtol=7) with a 20 ps
step at most since 45b0b80. The two hand-estimate tests read the figures of the mixer's
signoff run in the same `make test` (tests/signoff_run.py) instead of running the benches a
second time.

### Step studies behind the offset and trim_dac benches

Against trtol 1 and a 10 ps step (ngspice's cut for XSPICE models, where the register is):
- offset bench: vos_mv of six mismatch samples and three nominal runs at tt, ss_hot and
  ff_cold moved by 0.011 mV at most, at 12.2 to 14.3 CPU s a run for 21 to 23.9 s (0.57);
- trim_dac bench: the DAC currents at codes (8, 4), (0, 4) and (8, 7) moved by 0.02 % at
  most, at 18 to 19 s a run for 29 to 34 s (0.6).
A 15 or 20 ps step alone, without the default trtol, saved nothing; KLU saved nothing on the
schematic (22.3 against 22.5 s for one offset run, 99.9 against 101.4 s for the conv bench at
tt).

### Extracted runs of the first floorplan

One extracted run of each kind, on signoff's extractions of the drawn cells (Magic, in
build/signoff/mixer/netlists of `signoff run signoff/mixer.toml --only pex`), against the same
run on the schematic, at tt, one core each:

| Run | Netlist | CPU s | Ratio | Figures |
|---|---|---|---|---|
| gm_twotone, gm_ds alone | schematic | 33 | 1 | IIP3 +14.04 dBm, tail 0.997 mA |
| | extracted, parasitics "c" (17 capacitors) | 69 | 2.1 | IIP3 +13.96 dBm, tail 0.997 mA |
| | extracted, parasitics "rc" (59 C, 256 R) | 107 | 3.3 | IIP3 +11.33 dBm, tail 0.939 mA |
| conv, first floorplan mixer_fp | schematic (110 instances) | 101 | 1 | gain 7.715 dB, LO to IF 158 dB |
| | extracted "c" (541 instances, 2,053 C), default solver | 1,296 | 12.8 | gain 3.36 dB, LO to IF 52.6 dB |
| | extracted "c", KLU | 552 | 5.5 | the same figures |
| | extracted "rc" (5,365 C, 2,901 R) | stopped after 690 | over 6.8 | no operating point after gmin and source stepping |
| twotone, mixer_fp, ss_hot, two levels | schematic | 393 | 1 | IIP3 -0.43 / -0.20 dBm |
| | extracted "c", KLU, rshunt 1e12 | 2,145 | 5.5 | IIP3 +1.65 / +1.72 dBm, IM3 slope 3.013 |

Extraction gives each finger a device of its own: mixer_fp's 110 instances become 541, and
the IF injection devices alone (96 fingers of 10 um a side) give 192 of them. With KLU an
extracted run costs about what its device count predicts (5.5 against 4.9 times). The
extracted mixer_fp loses 4.4 dB of gain and most of its LO isolation, which is the first
floorplan's (see architecture, Area after the first floorplan), not a forecast of the mixer's.
Two findings for the benches: the headroom measures named the schematic's instances (xmsp
and the rest), which an extraction numbers X0 onwards, so the run above had them removed; and
metal left floating in the extraction makes the operating point singular at the twotone bench's
tolerances until rshunt is set. The twotone bench now finds its devices by the nets on their
terminals, and so does the supply bench, which is a command bench for that reason (signoff
renumbers the devices of a plain deck's extracted netlist). The trim_dac bench and the
crosscheck and split studies still name the schematic's instances.

### Benches on the drawn mixer's extraction, outside CI

The supply, conv and twotone benches on signoff's "c" extraction of mixer_sym as laid out at
09db674 (517 devices, every finger one, against the schematic's 110 instances), each by
`signoff sim` of a configuration that gives the mixer cell that layout, with `[spice] options
= "klu rshunt=1e12"`, one run folder a corner, eight cores shared by nine runs
(2026-12-25). The schematic's figures are those of the CI run at a605c20, and its CPU that
of the 2-core run above. The supply bench ran at each corner's own supply (1.14 V at ss_hot,
1.26 V at ff_cold), not at the 1.2 V of the supply current row.

| Bench, corner | Schematic | Extracted | CPU s extracted | Ratio to the schematic's CPU |
|---|---|---|---|---|
| conv, tt | gain 7.72 dB, LO to IF 158.4 dB | gain 6.43 dB, LO to IF 79.7 dB | 620 | 6.4 |
| conv, ss_hot | gain 6.89 dB | gain 5.70 dB, 0.30 dB under the row's 6 dB | 611 | 6.2 |
| conv, ff_cold | gain 8.50 dB | gain 7.08 dB | 618 | 6.2 |
| supply, tt | 2.50 mA, quad share 48.4 % | 2.50 mA, 48.2 % | 146 | 3.6 |
| supply, ss_hot | quad share 50.8 % | 2.41 mA at 1.14 V, 50.4 % | 149 | 3.8 |
| supply, ff_cold | quad share 46.0 % | 2.55 mA at 1.26 V, 45.9 % | 155 | 3.7 |
| twotone, tt (3 runs) | IIP3 +1.01 / +1.16 dBm, IM3 slope 3.027, DS gain -0.21 dB | +1.25 / +1.32 dBm, 3.013, -0.05 dB | 4,034 | 7.1 |
| twotone, ss_hot | -0.43 / -0.20 dBm, 3.043 | +0.04 / +0.20 dBm, 3.028 | 2,682 | 6.8 |
| twotone, ff_cold | -1.53 / -1.46 dBm, 3.011 | -0.03 / -0.03 dBm, 2.997 | 2,680 | 7.1 |

The band rows hold on the extraction (within 1 dB of the 2.41 GHz gain at every corner), and
the rooms at ss_hot in the twotone run are 0.156 / 0.051 / 0.062 V (MS / quad / injection).
Extraction costs 1.2 to 1.4 dB of gain and gives 0.2 to 1.5 dB of IIP3; at 09db674 the gain
row misses at ss_hot. The same wiring lumped onto the schematic (`make wiring`, mixer_sym
case) gives 6.52 / 5.63 dB at tt / ss_hot, within 0.1 dB of the extracted runs.

The landed design raises the IF load from 999 to 1100 ohm (attempt 5 of the re-sizing on the
extracted figures, in the sizing report). The same runs on its mixer_sym give gain 7.01 /
6.26 / 7.69 dB (0.26 dB above the row at ss_hot), IIP3 +0.75 / -0.59 / -0.32 dBm at the upper level
(1.41 dB above the row at ss_hot), IM3 slope 3.018 / 3.036 / 3.000, supply 2.50 / 2.41 / 2.55
mA and quad share 48.2 / 50.4 / 45.9 %, at 700 to 705 CPU s a conv run and 4,227 for the
three twotone runs at tt (more cores were shared than above). The load is now 1125 ohm
(attempt 7 of the resistance study in the sizing report), which met the gain row at ss_hot on
the extraction with resistance once the IF trunks were widened.

### Forecast that kept the rows on the schematic

At the ratios above (supply 3.7, conv 6.3, twotone 7.0, and 6.3 for the offset, noise and fault
runs), the mixer's spec group and faults of the 2-core run at 45b0b80 (4,251 CPU s) came to
about 27,000 CPU s on Magic's finger-by-finger extraction, against about 6,500 that the hour on
2 cores allows, so the mixer cell kept no layout until the combined extraction below.

### Benches on the combined extraction

Since the commit that gave the mixer cell its layout, signoff runs every bench on the combined
extraction (The mixer, above): 81 transistor instances with m, 52 rppd segments, 10 cmim units
and 1,603 capacitors. The conv bench at tt, one ngspice on an otherwise idle core each
(2026-12-25): schematic 125 CPU s, combined extraction 153, the same with the 15 floating dummy
resistor segments and 4 shorted dummy transistor groups taken out 145, with no capacitor at all
151, without KLU 188; so the combined extraction costs about a fifth more than the schematic,
from its resistor segments and dummies rather than its capacitors, and KLU stays.

`signoff run signoff/mixer.toml` on the working tree that gave the mixer its layout, eight cores,
the logging ngspice (2026-12-25), before the offset bench's change below: 23 min 32 s wall,
spec group 912 s, faults 499 s; the mixer SIGNOFF FAIL there only on the pending rows it met
and on the two spec faults' item names, both mended before the commit. ngspice CPU s:

| Bench | Runs | Combined extraction, 8 cores | Schematic, 2-core CI at 45b0b80 |
|---|---|---|---|
| supply | 6 | 194 | 122 |
| conv | 3 | 491 | 296 |
| twotone | 7 | 2,167 | 1,344 |
| offset (3 nominal, 120 mismatch) | 123 | 2,576 | 1,461 |
| noise | 10 | 1,166 | 683 |
| cm_loop | 3 | 3 | 2 |
| fault load_r_halved (3 conv) | 3 | 463 | 287 |
| fault bleed_doubled (3 supply) | 3 | 87 | 56 |
| sum | 158 | 7,146 | 4,251 |

Eight runs side by side cost each more CPU than one alone (the conv run at tt took 153 s alone
and 164 s among eight), so the ratio of the two columns, 1.68, is larger than the netlist's own
1.2. The offset bench then got an earlier window at the register's reset code with the DAC pins
held by DC sources (its header, and below), which took an offset run on the combined extraction
from 19.6 to 21 CPU s to 13.1 to 14.7 s among eight; against the serial load and the window of
160 to 180 ns, four mismatch samples at each of tt, ss_hot and ff_cold moved by 0.025 mV at
most, at offsets of 1 to 12.7 mV (signoff sim of both benches, 2026-12-25).

Figures of that run, worst over tt, ss_hot and ff_cold (the table signoff writes):

| Row | Limit | Worst | Where |
|---|---|---|---|
| supply current | at most 4 mA | 2.53 mA | ff_cold at 1.2 V |
| quad share | at least 20 % | 45.9 % | ff_cold |
| gain | at least 6 dB | 6.25 dB | ss_hot (7.01 at tt, 7.69 at ff_cold) |
| band at 1.41 GHz | within 3 dB | +0.81 dB | tt |
| band at 3.61 GHz | within 3 dB | -0.88 dB | tt |
| IIP3, both levels | at least -2 dBm | -0.59 dBm | ss_hot, upper level |
| IM3 slope | 2.7 to 3.3 | 3.036 | ss_hot |
| fundamental slope | 0.9 to 1.1 | 0.997 | ss_hot |
| IF offset, 3 sigma of 40 samples | at most 40 mV | 16.1 mV | tt (16.8 at ss_hot, own row) |
| area | at most 30,000 um2 | 28,945 um2 | the cell |
| CM loop phase margin | at least 50 deg | 71.8 deg | ff_cold |
| noise figure (stretch) | at most 12 dB | 11.78 dB | tt |
| DS IIP3 gain (stretch) | at least 3 dB | -0.17 dB, missed | tt |
| LO to IF (stretch) | at least 40 dB | 76.9 dB | ff_cold |
| systematic offset (stretch) | at most 10 mV | 0.73 mV | tt |

### The trim held at the reset code

The register's bridges and co-simulation cost about a fifth of a run: the conv bench at tt on
the combined extraction took 151 CPU s with the serial load and 117 s with the DAC pins held by
DC sources at the same code, alone on a core each, gain 7.0077 against 7.0072 dB. So the conv,
offset, twotone (but its MW-off run at code 0) and noise benches hold the pins at the register's
reset code, and the supply bench still loads it serially. The same benches both ways on the
combined extraction (signoff sim, 2026-12-25), serial load against held:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gain, dB | 7.0076 / 7.0072 | 6.2515 / 6.2589 | 7.6899 / 7.6945 |
| band at 1.41 GHz, dB | 0.8093 / 0.8085 | 0.6198 / 0.6151 | |
| IIP3 upper level, dBm | 0.7507 / 0.7502 | -0.5919 / -0.5933 | -0.3208 / -0.3208 |
| IIP3 lower level, dBm | 0.8493 / 0.8440 | -0.3979 / -0.4134 | -0.3091 / -0.3095 |
| IM3 slope | 3.0178 / 3.0168 | 3.0362 / 3.0333 | 2.9999 / 2.9999 |
| DS gain (MW-off run serial in both), dB | -0.169 / -0.174 | | |
| noise figure, dB | 11.783 / 11.808 | | |
| offset, 4 mismatch samples (window 160 to 180 ns / 120 to 140 ns) | 0.015 mV at most | 0.025 mV at most | 0.003 mV at most |

The gain, IIP3 and supply figures equal those of Magic's finger-by-finger extraction above to
0.01 dB and 0.01 mA.

### Cuts for the 2-core hour

A 2-core CI run of the commit that gave the mixer its layout (579a600, `taskset -c 0,1`, the
logging ngspice, with other runs on the other cores) was stopped 35 minutes in, after its
spec group had spent 2,222 CPU s on the seven twotone runs (317 s each) and 14.2 s on each
offset run: at that pace the run would have ended past 60 minutes. Four cuts followed, each
measured on the combined extraction with signoff sim (2026-12-25):

| Cut | CPU | Figures moved |
|---|---|---|
| shorted dummies dropped (4 transistor groups, 14 rppd segments) | twotone run at tt 291 to 272 s | with the next: gain +0.04 dB at most, IIP3 -0.05 dB at most, LO to IF +0.1 dB |
| capacitors under 0.1 fF dropped (825 of 1,603, 1 % of the capacitance) | 291 to 270 s | see above |
| twotone step 20 ps instead of 10 ps | 260 to 130 s a run | IIP3 0.07 dB at most (ff_cold, up), IM3 slope 0.0003, DS gain 0.003 dB; the floor bench's IM3 at -40 dBm -117.1 dBc, 34.8 dB under the smallest IM3 |
| offset window 100 to 120 ns with the pins held | a seventh of an offset run | 0.0021 mV at most in twelve samples |

With the two netlist cuts the extracted figures at tt / ss_hot / ff_cold were gain 7.044 /
6.291 / 7.735 dB and IIP3 at the upper level +0.72 / -0.62 / -0.37 dBm (10 ps step); with the
20 ps step IIP3 +0.69 / -0.61 / -0.30 dBm.

The 2-core CI run at 76e23fd (Wall time, above) spent these ngspice CPU s: supply 151 (6
runs), conv 332 (3), twotone 1,029 (7), offset 1,254 (123), noise 884 (10), cm_loop 2 (3), the
faults load_r_halved 309 and bleed_doubled 69; 4,717 in all. Its figures, worst over the three
corners: supply 2.53 mA, quad share 45.9 %, gain 6.29 dB (ss_hot), bands +0.81 / -0.88 dB,
IIP3 -0.61 dBm (ss_hot), IM3 slope 3.034, fundamental slope 0.997, offset three sigma of 40
samples 20.6 mV at tt and 21.6 mV at ss_hot (own row), area 28,945 um2, CM loop margin 72.0
degrees; stretch: noise figure 11.75 dB, DS IIP3 gain -0.17 dB (missed), LO to IF 76.9 dB,
systematic offset 0.96 mV. The offset's three sigma read 16.1 and 16.8 mV in the run before
the cuts and the systematic offset 0.73 mV. The held pins and the earlier window moved single
samples by 0.025 mV at most, so the change is the netlist's: the dropped dummies change the
order in which the fixed seeds draw each device's mismatch, which likely makes these 40
samples other ones (not checked sample by sample), and the dropped capacitors change the
systematic offset with the LO running. Both stay under their limits of 40 and 10 mV. The faults fail as they must on the extraction: a halved IF load takes the
gain to 2.06 to 3.11 dB, and a doubled bleed the quad share to 19.36 % at ff_cold.
