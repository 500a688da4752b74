Design review
=============

Before design work started, the plan for the mixer was reviewed by reviewers who had no part in writing it.
Concrete failing cases were worked through the plan at the worst corners, with real loads, and its budgets were recomputed.
The plan was then fixed, and every case is kept below with its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The plan assumed a quad VGS of 0.55 V, but with body effect an 8 um unit at 0.25 mA needs 0.65 to 0.70 V over the CI corners. With VLO_CM at 0.9 V the MS drains then sit at 0.20 to 0.25 V, at the edge of triode, where MS loses current and its g3 grows several times. Moving VLO_CM up to 1.07 V leaves only 0.10 V across the quad at the IF trough, and a 0 dBm LO (0.45 V peak per side at the high-impedance gates) lifts them to about 1.5 V.
     - high
     - VLO_CM is set by a replica stack of a quad unit on an MS unit. The quad is made wider and the load drop smaller, and an on-chip LO divider is available as an option. The sizing must keep MS and the quad 0.1 V above VDSAT over the whole LO period at every corner.
     - ``tests/test_sizing.py::test_extreme_corners`` holds the sizing model's MS and quad headroom to 0.1 V at ss_hot and ff_cold, and the sizing report prints the margins per corner. The twotone bench that prints the least VDS minus VDSAT of MS and of the quad on the mixer is not built yet (``mixer:spec:iip3*``).
   * - 2
     - The g3 zero was located at VDS = 0.4 V, while the circuit holds the MS drain at 0.25 V, where the zero moves from 38.6 to 25.7 uA/um. Over the CI corners the zero spreads from 26.8 to 49.7 uA/um while its VGS moves by no more than 12 mV, so a current-density bias leaves MS below its zero at ff_cold, where no MW code can cancel it. The starting table was also inconsistent, because 0.8 V on 24 um draws 2.1 mA per side and breaks the supply row.
     - high
     - The sizing is a solver run at the MS drain voltage that the circuit sets, over all five process corners. It picks the bias law and the MW DAC range and prints the margin of every constraint. Measured kit points replace the old starting table.
     - ``tests/test_sizing.py::test_extreme_corners`` bounds the residual g3 at ss_hot and ff_cold, the sf and fs corners enter the solver's ds_residual margin, and ``tests/test_g3.py`` checks the sweeps and fits. The sizing report prints every margin.
   * - 3
     - At the upper two-tone level of -20 dBm and a gain of 8 to 10 dB, the peak RF current per side is 1.0 to 1.4 times the quad DC current. At the envelope peaks the quad switches off completely, which breaks the IIP3 row and the IM3 slope row.
     - high
     - The sizing holds m at 0.5 or less at the upper level, by a lower level or less bleed. The twotone bench prints the least quad current, taken from the VDDL current.
     - The sizing model's modulation margin (``tests/test_sizing.py::test_extreme_corners``, at most 0.5 at ss_hot and ff_cold, 0.38 to 0.46 in the sizing report). The twotone headroom figures and the IM3 slope row on the mixer are not built yet (``mixer:spec:im3_slope*``).
   * - 4
     - At the lower level the IM3 products are 70 to 90 dB below the tones, a few microvolts. The default reltol admits about 0.85 mV of error on the IF nodes, and linear resampling of a 10 ps transient adds about 20 uV at the sum product, so the slope row could not be trusted.
     - high
     - The benches run with reltol near 1e-6, vntol near 1e-9 and a fixed maximum step, and resample without linear interpolation. A floor bench replaces MS and MW by a linear VCCS, and its IM3 must lie 20 dB under the smallest IM3 measured. Row 12 extends this bench.
     - The floor test of the transconductor bench (gm_ds with its drains held), which showed that a maximum step is not enough: a step that follows the signal leaves IM3 near -105 dBc on a linear circuit, so the step is held fixed at 10 ps and the floor falls to about -162 dBc. The mixer's own floor bench is not built yet (``mixer:spec:im3_slope*``).
   * - 5
     - Single-tone benches used the full 1 us window and the two-tone bench took 12 runs. Every spec fault re-extracted, and ``kusp check`` re-simulated all benches on its own extraction before make test ran signoff a second time. The estimate came to 64 to 98 minutes on 2 cores.
     - high
     - Each bench has its own coherent window (0.1 us for single tones). The MW-off run is made at one level at tt only, and so is the stretch noise run. Signoff runs once, from ``kusp check``, and the own re-simulation in CI is the conv bench at tt. The budget is fixed only after the first extracted two-tone run has been timed.
     - The CI wall time is read at each landing and given in the closing notes. The first extracted two-tone run is not made yet (``mixer:spec:iip3*``).
   * - 6
     - At code 0 the DAC turned off the replica current and nothing more. The MW gate was left to discharge through the subthreshold current of MW itself, which kept cancelling about half of the a3 of MS over the measurement window.
     - medium
     - At code 0 the MW bias node is tied to VSS. Every bench lets five bias time constants pass after LOAD before it measures.
     - The trim bench that bounds the MW current at code 0 after the wait is not built yet (``kusp:trim:dac``). The register itself is checked by the Icarus bench and ``tests/test_trim.py``.
   * - 7
     - The independent checks would fail a correct design. The (2/pi) gm RL estimate left out the coupling divider (-0.4 dB) and the RF current lost in the MS output conductance and the tail capacitance (-1.3 to -2.4 dB), against a 1.5 dB window. The IIP3 fit at VDS = 0.4 V with MW off gave a3 near zero (+16 dBm), while the mixer's IIP3 is set by the quad. The device gm cannot be read on the renumbered netlist that signoff simulates.
     - medium
     - The gain estimate carries both factors, taken from the operating point of the schematic. The IIP3 check compares the transconductor alone, at a fixed drain voltage, with the fit at the same VDS, at the default code and at code 0.
     - Crosscheck tests, each with a planted factor-of-2 case. Not built yet (``kusp:crosscheck:gain``, ``kusp:crosscheck:iip3``).
   * - 8
     - On the extracted netlist there was no way to obtain the quad share, since the devices are renumbered there and the load resistance changes from corner to corner.
     - medium
     - The loads are fed from a separate supply pin, VDDL, and the share is taken as the VDDL current divided by the total supply current. The locked row already used this definition before any part was built.
     - The supply bench on the mixer is not built yet (``mixer:spec:quad_share*``).
   * - 9
     - The offset row names no corners, so it binds at every corner, but the plan ran the 40 mismatch samples at tt only and ran ss_hot and ff_cold without mismatch. A mixer with a three-sigma offset of 36 mV at tt and 45 mV at ff_cold would pass, because the nominal ff_cold run is symmetric and shows almost no offset. The CI budget also counted 40 runs where 120 are needed.
     - high
     - Signoff samples the mismatch of a row at the typical corner unless the row names its corners, as a run of the example pair offset in the primitives configuration showed (tt only without corners, ss_hot and ff_cold when named). The mixer configuration therefore adds the row ``if_offset_corners``, with the same 40 mV limit on three sigma of 40 samples at ss_hot and ff_cold, and the budget holds 120 runs.
     - The ``if_offset_corners`` row. Its bench is not built yet (``mixer:spec:if_offset*``).
   * - 10
     - ``kusp check mixer`` ran the own checks, then signoff, and ended on the signoff verdict line and exit code. A real guard-ring gap or an LU.b distance over 20 um would be reported by the own check, yet signoff would pass, the command would exit 0 and CI would stay green. A planted fault proves only that the check trips on a patched copy, not that a fault in the real layout stops CI.
     - high
     - ``kusp check`` exits non-zero before calling signoff when any own check fails or cannot run. Otherwise it runs signoff once and passes its verdict line and exit code through unchanged.
     - ``tests/test_check_command.py::test_failed_own_check_stops_before_signoff`` and ``test_signoff_verdict_and_code_pass_through``, and every ``make test`` run, where ``kusp check`` runs the own checks before signoff.
   * - 11
     - For the corners outside CI the plan ran only the shortest bench of each block, which for the mixer is supply or offset. At ss, -40 C and 1.14 V the thresholds are highest and the supply lowest, so MS or the quad can enter triode and lose gain and IIP3. The supply bench still reads under 4 mA with a quad share over 20%, the offset bench sees a symmetric circuit, and the corner counts as closed although gain and IIP3 were never measured there.
     - high
     - At each crossing (ss at -40 C and 1.14 V, ff at 85 C and 1.14 V, sf and fs, ss with res bcs, ff with res wcs) we run the supply, conv and twotone benches once outside CI and hold every binding row that they print to its limit.
     - The crossings run is not made yet (``kusp:corners:crossings``).
   * - 12
     - The floor bench of row 4 kept the transistor quad, so it measured the distortion of the quad rather than the numerical floor. If derivative superposition works and the quad dominates at -80 dBc, the floor bench also shows about -80 dBc where -100 dBc is needed, and no tightening of the tolerances lets it pass. It would penalise the very cancellation that the design is built for.
     - medium
     - The floor bench also replaces the quad by an ideal multiplier into linear loads. Tolerances, time step, signal levels, resampling and the 20 dB margin stay as in row 4.
     - The mixer's floor bench is not built yet (``mixer:spec:im3_slope*``). The transconductor's floor bench (``tests/test_floor.py``) keeps no quad.
   * - 13
     - The reset value was a constant in the RTL, while the default code came from the sizing solver. If resizing moves the default from bias 8 and bleed 4 to bias 11 and bleed 2 and the RTL is not updated, the Icarus bench still reads back the reset value it expects and every ngspice bench loads the new code serially, so every row passes. A part that is never loaded then starts on the stale code, with its g3 balance and quad current off.
     - medium
     - The reset value in the RTL and the default code in the benches are both written from the solver output. The Icarus bench checks the register outputs after reset against that output.
     - The header of reset codes is written from the sizing file and compared with the committed one by signoff's rebuilt check, and the Icarus bench reads its expected reset value from the same header.

No fix changed a limit of the specification.
Later work that changes the architecture will be reviewed in the same way before it is built.
