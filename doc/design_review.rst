Design review
=============

Before design work started, the plan for the mixer was reviewed by reviewers who had no part in writing it.
Concrete failing cases were worked through the plan at the worst corners, with real loads, and its budgets were recomputed.
The plan was then fixed, and every case is kept below with its severity, the fix and the test or run that covers it.
Rows 14 to 24 come from two later reviews: one of gain and linearity after the first sizing, and one of the study point B1 at the trim codes' ends and the corners outside CI.
Rows 25 to 29 come from a review of the plan for wiring resistance, made after the drawn mixer was found to miss the gain row on an extraction with resistance.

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
     - ``tests/test_sizing.py::test_extreme_corners`` holds the sizing model's MS and quad headroom to 0.1 V at ss_hot and ff_cold, and the sizing report prints the margins per corner. The twotone bench prints the least VDS minus VDSAT of MS, the quad and the injection at the upper level on the mixer, read over time (``iip3/schematic`` and the attempts in the sizing report).
   * - 2
     - The g3 zero was located at VDS = 0.4 V, while the circuit holds the MS drain at 0.25 V, where the zero moves from 38.6 to 25.7 uA/um. Over the CI corners the zero spreads from 26.8 to 49.7 uA/um while its VGS moves by no more than 12 mV, so a current-density bias leaves MS below its zero at ff_cold, where no MW code can cancel it. The starting table was also inconsistent, because 0.8 V on 24 um draws 2.1 mA per side and breaks the supply row.
     - high
     - The sizing is a solver run at the MS drain voltage that the circuit sets, over all five process corners. It picks the bias law and the MW DAC range and prints the margin of every constraint. Measured kit points replace the old starting table.
     - ``tests/test_sizing.py::test_extreme_corners`` bounds the residual g3 at ss_hot and ff_cold, the sf and fs corners enter the solver's ds_residual margin, and ``tests/test_g3.py`` checks the sweeps and fits. The sizing report prints every margin.
   * - 3
     - At the upper two-tone level of -20 dBm and a gain of 8 to 10 dB, the peak RF current per side is 1.0 to 1.4 times the quad DC current. At the envelope peaks the quad switches off completely, which breaks the IIP3 row and the IM3 slope row.
     - high
     - The sizing holds m at 0.5 or less at the upper level, by a lower level or less bleed. The twotone bench prints the least quad current, taken from the VDDL current.
     - The sizing model's modulation margin (``tests/test_sizing.py::test_extreme_corners``, at most 0.5 at ss_hot and ff_cold, 0.38 to 0.46 in the sizing report). The twotone bench prints the least quad current and the rooms at the upper level, and judges the IM3 slope on the schematic (``im3_slope/schematic``).
   * - 4
     - At the lower level the IM3 products are 70 to 90 dB below the tones, a few microvolts. The default reltol admits about 0.85 mV of error on the IF nodes, and linear resampling of a 10 ps transient adds about 20 uV at the sum product, so the slope row could not be trusted.
     - high
     - The benches run with reltol near 1e-6, vntol near 1e-9 and a fixed maximum step, and resample without linear interpolation. A floor bench replaces MS and MW by a linear VCCS, and its IM3 must lie 20 dB under the smallest IM3 measured. Row 12 extends this bench.
     - The floor test of the transconductor bench (gm_ds with its drains held), which showed that a maximum step is not enough: a step that follows the signal leaves IM3 near -105 dBc on a linear circuit, so the step is held fixed at 10 ps and the floor falls to about -162 dBc. The mixer's own floor bench is row 12's.
   * - 5
     - Single-tone benches used the full 1 us window and the two-tone bench took 12 runs. Every spec fault re-extracted, and ``kusp check`` re-simulated all benches on its own extraction before make test ran signoff a second time. The estimate came to 64 to 98 minutes on 2 cores.
     - high
     - Each bench has its own coherent window (0.1 us for single tones). The MW-off run is made at one level at tt only, and so is the stretch noise run. Signoff runs once, from ``kusp check``, and the own re-simulation in CI is the conv bench at tt. The budget is fixed only after the first extracted two-tone run has been timed.
     - The CI wall time is read at each landing and given in the closing notes. The twotone bench runs on the mixer's extraction in every signoff run.
   * - 6
     - At code 0 the DAC turned off the replica current and nothing more. The MW gate was left to discharge through the subthreshold current of MW itself, which kept cancelling about half of the a3 of MS over the measurement window.
     - medium
     - At code 0 the MW bias node is tied to VSS. Every bench lets five bias time constants pass after LOAD before it measures.
     - ``tests/test_trim_dac.py::test_dac_transfer_at_tt`` (the trim_dac bench) loads the default codes and then code 0 serially and bounds MW's current at 0.1 uA five gate-bias time constants after LOAD (0.0001 uA at tt). The register itself is checked by the Icarus bench and ``tests/test_trim.py``.
   * - 7
     - The independent checks would fail a correct design. The (2/pi) gm RL estimate left out the coupling divider (-0.4 dB) and the RF current lost in the MS output conductance and the tail capacitance (-1.3 to -2.4 dB), against a 1.5 dB window. The IIP3 fit at VDS = 0.4 V with MW off gave a3 near zero (+16 dBm), while the mixer's IIP3 is set by the quad. The device gm cannot be read on the renumbered netlist that signoff simulates.
     - medium
     - The gain estimate carries both factors, taken from the operating point of the schematic. The IIP3 check compares the transconductor alone, at a fixed drain voltage, with the fit at the same VDS, at the default code and at code 0.
     - Crosscheck tests, each with a planted factor-of-2 case: the gain crosscheck (``tests/test_crosscheck.py``, and ``tests/test_mixer_benches.py::test_gain_crosscheck_at_tt`` against the conv bench). The IIP3 crosscheck: ``tests/test_iip3check.py``.
   * - 8
     - On the extracted netlist there was no way to obtain the quad share, since the devices are renumbered there and the load resistance changes from corner to corner.
     - medium
     - The loads are fed from a separate supply pin, VDDL, and the share is taken as the VDDL current divided by the total supply current. The locked row already used this definition before any part was built.
     - The supply bench on the mixer's schematic at three corners (``quad_share/schematic``).
   * - 9
     - The offset row names no corners, so it binds at every corner, but the plan ran the 40 mismatch samples at tt only and ran ss_hot and ff_cold without mismatch. A mixer with a three-sigma offset of 36 mV at tt and 45 mV at ff_cold would pass, because the nominal ff_cold run is symmetric and shows almost no offset. The CI budget also counted 40 runs where 120 are needed.
     - high
     - Signoff samples the mismatch of a row at the typical corner unless the row names its corners, as a run of the example pair offset in the primitives configuration showed (tt only without corners, ss_hot and ff_cold when named). The mixer configuration therefore adds the row ``if_offset_corners``, with the same 40 mV limit on three sigma of 40 samples at ss_hot and ff_cold, and the budget holds 120 runs.
     - The ``if_offset_corners`` row, run by the offset bench with 40 samples at each corner on the schematic (``if_offset_corners/schematic``).
   * - 10
     - ``kusp check mixer`` ran the own checks, then signoff, and ended on the signoff verdict line and exit code. A real guard-ring gap or an LU.b distance over 20 um would be reported by the own check, yet signoff would pass, the command would exit 0 and CI would stay green. A planted fault proves only that the check trips on a patched copy, not that a fault in the real layout stops CI.
     - high
     - ``kusp check`` exits non-zero before calling signoff when any own check fails or cannot run. Otherwise it runs signoff once and passes its verdict line and exit code through unchanged.
     - ``tests/test_check_command.py::test_failed_own_check_stops_before_signoff`` and ``test_signoff_verdict_and_code_pass_through``, and every ``make test`` run, where ``kusp check`` runs the own checks before signoff.
   * - 11
     - For the corners outside CI the plan ran only the shortest bench of each block, which for the mixer is supply or offset. At ss, -40 C and 1.14 V the thresholds are highest and the supply lowest, so MS or the quad can enter triode and lose gain and IIP3. The supply bench still reads under 4 mA with a quad share over 20%, the offset bench sees a symmetric circuit, and the corner counts as closed although gain and IIP3 were never measured there.
     - high
     - At each crossing (ss at -40 C and 1.14 V, ff at 85 C and 1.14 V, tt at 85 C and 1.14 V, sf and fs, ss with res bcs, ff with res wcs) we run the supply, conv and twotone benches once outside CI and hold every binding row that they print to its limit.
     - The gain row fails at ff and tt at 85 C and 1.14 V and at ss at 85 C and 1.14 V with res and cap bcs; the rest of the crossings run is not made yet (``kusp:corners:crossings``).
   * - 12
     - The floor bench of row 4 kept the transistor quad, so it measured the distortion of the quad rather than the numerical floor. If derivative superposition works and the quad dominates at -80 dBc, the floor bench also shows about -80 dBc where -100 dBc is needed, and no tightening of the tolerances lets it pass. It would penalise the very cancellation that the design is built for.
     - medium
     - The floor bench also replaces the quad by an ideal multiplier into linear loads. Tolerances, time step, signal levels, resampling and the 20 dB margin stay as in row 4.
     - ``tests/test_mixer_floor.py``: the twotone deck itself, with its trim register, bridges, tolerances, xtrtol, step and window, around an ideal mixer (a VCCS times the LO's tanh into linear loads), whose IM3 must lie 20 dB under the smallest IM3 of the twotone bench. At reltol 1e-6 it lay at -86.6 dBc at -40 dBm, 4.3 dB under the -82.3 dBc to be cleared; with the step held by xtrtol the bench runs at reltol 2e-8 at no more CPU, and the floor lies at -113.1 dBc, 30.7 dB under (sizing report, floor of the twotone bench). The transconductor's floor bench (``tests/test_floor.py``) keeps no quad.
   * - 13
     - The reset value was a constant in the RTL, while the default code came from the sizing solver. If resizing moves the default from bias 8 and bleed 4 to bias 11 and bleed 2 and the RTL is not updated, the Icarus bench still reads back the reset value it expects and every ngspice bench loads the new code serially, so every row passes. A part that is never loaded then starts on the stale code, with its g3 balance and quad current off.
     - medium
     - The reset value in the RTL and the default code in the benches are both written from the solver output. The Icarus bench checks the register outputs after reset against that output.
     - The header of reset codes is written from the sizing file and compared with the committed one by signoff's rebuilt check, and the Icarus bench reads its expected reset value from the same header.
   * - 14
     - The sizing model predicted 9.0 / 8.8 / 8.8 dB of gain at tt / ss_hot / ff_cold, while a simplified mixer built at the same sizes gave 3.2 / 2.7 / 3.3 dB. The model took the coupling divider from the operating-point gate capacitance (0.9) where AC gives 0.75 for MS and 0.65 for MW, and it left out the Miller effect, the output conductance of MS, the soft switching of a sine LO and the output resistance of the quad. With the measured dividers the g3 balance at tt is off by 0.37.
     - high
     - The design is closed on the mixer's own benches. The model stays as a first guess, printed beside the bench figures, and the divider measured by AC enters the gain and, cubed, the g3 balance.
     - The conv bench on the mixer's schematic at three corners (``gain/schematic``), and ``tests/test_mixer_benches.py``, which holds the bench's gain against a small-signal estimate with the quad held in one state. The sizing report prints the model's gain and transconductor intercept per corner beside the benches' figures, and the gain crosscheck (``tests/test_mixer_benches.py::test_gain_crosscheck_at_tt``) holds (2/pi) gm RL, with the AC dividers and the share from the operating point, within 1.5 dB of the conv bench at tt.
   * - 15
     - When the quad sets the linearity, gain times the input intercept voltage is bounded by the DC drop across the load. With 1.5 dB of gain and 1 dB of IIP3 kept for the layout the specification needs 1.90 V differential, while the first sizing gives 1.09 to 1.15 V at ss_hot. Every lever on the transconductor side trades 0.8 to 1.2 dB of IIP3 for each dB of gain.
     - high
     - The LO reaches the quad gates at about 0.23 V per side, and PMOS devices from VDDL inject part of the quad current into the IF nodes, so that the load carries less DC and the IF common mode can rise. The mixer is built at the study point B1 (coupling 300 and 100 fF, quad about 615 uA a side, load 999 ohm, injection 960u by 1u per side).
     - The conv, supply and twotone benches on the schematic at three corners, and the three re-sizing attempts in the sizing report, which show the layout's margins out of reach together with this bias (gain at ss_hot and IIP3 at ff_cold stay short of them).
   * - 16
     - The IM3 products were traced mainly to the split of the RF current at the MS drain between the quad's input conductance and the MS output conductance plus the tail capacitance, not to the quad's own steering, so a wider quad gains as much in steering as it loses in the split.
     - high
     - The IM3 sources are split on the schematic (ideal quad, then ideal tail) before levers are chosen, and the tail capacitance is kept small in the layout.
     - The IM3 split study (``make split``) at three corners, its table in the sizing report: the quad and the output set the IM3 at tt and ff_cold, the tail at ss_hot, and the two partly cancel.
   * - 17
     - With the quad current fixed from IREF, the load resistor's spread from 817 to 1005 ohm moves the load drop, and about 0.19 V of quad headroom goes unused at ff_cold.
     - high
     - A common-mode loop holds the IF common mode at a reference, so the drop follows the headroom at every corner.
     - The supply bench prints the IF common mode and its error against the reference at every corner.
   * - 18
     - Undivided, the 0 dBm LO puts the quad 0.22 V into triode at its peak at ss_hot. With 0.115 V per side the window was only 7% each way, inside the spread of the MIM and the gate capacitance.
     - high
     - The LO is divided by a series MIM into a shunt MIM several times the quad's gate capacitance (390 fF into 300 fF), so that the gate capacitance hardly enters the ratio.
     - The supply bench prints the least VDS above VDSAT of the quad with the LO running. The twotone bench prints the rooms at the upper level at three corners. The crossings: row 11.
   * - 19
     - At the upper two-tone level the tail node dips at each LO crossing while the MS VDSAT rises, which leaves MS 0.066 to 0.072 V above VDSAT against the 0.1 V required.
     - medium
     - The two-tone levels may move down (the upper level may be anything up to -20 dBm), and the RF peak is counted in the MS headroom.
     - The twotone bench counts the RF peak in the MS room at the upper level; the levels stay at -30 and -40 dBm, where MS keeps over 0.1 V at three corners (the attempts in the sizing report).
   * - 20
     - With the injection in place, a doubled bleed device takes 750 of the 1000 uA per side and the VDDL share stays near 26%, above the 20% row, so the bleed fault would pass the row that the plan named for it.
     - medium
     - The design is not weakened to catch the fault. It is held against the row that it really breaks, and the record says which row and why.
     - The ``bleed_doubled`` fault in ``signoff/mixer.toml``, held against the quad share, which it breaks at ff_cold; the sizing report says why.
   * - 21
     - The trim codes move the quad current while a mirrored injection stays where it is, so the IF common mode moves by the difference times the load. At bleed code 0 the quad enters triode at the LO peak at ss_hot, and at bleed code 7 or MW code 15 the injection or the quad is left within 0.04 V of VDSAT.
     - high
     - The common-mode loop of row 17 drives the injection's gates, and its stability is checked by a loop probe at every corner and at the codes' ends.
     - The cm_loop bench at three corners (``cm_loop_pm``, a binding row of the mixer's configuration since the mixer cell took its layout) and the codes' ends table of the sizing report.
   * - 22
     - The bias law was judged at the CI corners only, where process and temperature move the g3 zero in opposite directions. At ss -40 C and ff 85 C the zero lies 164 mV apart, and a constant VGS puts the injection or the quad into triode there.
     - high
     - The law is chosen over ss and ff at both temperature ends and at sf and fs. The MS bias is a constant-density replica whose drain is held near the tail voltage, and the loop of row 17 follows whatever current it gives.
     - The codes' ends table includes ss -40 C 1.14 V and ff 85 C 1.14 V. The crossings: row 11.
   * - 23
     - The VLO_CM replica stack carried the MS current instead of the quad current, so its quad unit ran at 1.6 times the real density and set VLO_CM 28 to 46 mV high, which left the quad with 0.009 V at ss_hot and -0.002 V at ff 85 C 1.14 V.
     - high
     - The replica's quad unit carries an eighth of a side's quad current through MS, MW and bleed units on the same bias lines and trim codes, and load and injection replicas hold its drain at the IF common mode. An amplifier sets VLO_CM so that the replica's tail sits at its reference.
     - The supply bench prints the tail node against its reference from the operating point, and the tail with the LO running.
   * - 24
     - Switching MW off at code 0 also takes 39 uA from the quad, so the IF common mode rises and the injection falls under 0.1 V of room, where it becomes the main IM3 source and mixes output effects into the DS gain. The injection's reference also sat on VDDL, so VDDL read 7% above the quad current.
     - medium
     - The loop holds the common mode in both runs, the bench prints the common mode and the rooms of both runs, and the loop's bias comes from VDD.
     - The loop's amplifiers and references are on VDD in the schematic. The twotone bench's MW-off run at tt prints the IF common mode and the rooms of both runs (``ds_iip3_gain``, a stretch row that the design misses).
   * - 25
     - The loss on an extraction with resistance is a shift of the DC bias. At ss_hot the MS sources sat 54 mV above ground while the replica that sets their gate sat at 16 to 18 mV, so MS lost 37 mV of VGS and the quad current fell from 1.13 to 0.69 mA. Shorting one net group at a time hides it, since VSS alone restores the quad current but leaves the injection's VDDL sources 76 mV low.
     - high
     - The supply trunks are wide with two cuts at every landing, each supply's pin lies on the trunk of the row that draws most of its current, the MS and MW currents leave rf_core on a Metal4 strap carried up to the VSS trunk, and the injection and bleed sources leave on several lines each. The replica's source was not moved onto the MS strap: with the strap the MS sources and the replica sit within 2 mV of each other at ss_hot, and a sense line would carry the replicas' own current.
     - The supply bench prints each supply's static drop, the MS sources against the replica and the quad current. Its runs on the "rc" extraction before and after the mend, and on the control with every resistance shorted, are in the sizing report (resistance study); the lines of the run after the two-cut layout are kept, and tests/test_rc_record.py holds them to 3 mV between the MS sources and the replicas at each corner and 10 mV of drop at ss_hot. ``make shorting`` shorts one group of nets at a time on the "rc" extraction at tt and ss_hot.
   * - 26
     - Only gain had been measured with resistance. By the plan's own scaling the same shift would take the IIP3 at ss_hot from -0.6 to about -3.5 dBm and lower the quad share from 48 to 37.5 %. Schematic to "rc" cost 3.0 dB of gain at tt and 2.5 dB at ss_hot, against the 1.5 dB allowed for the layout.
     - high
     - The supply, conv and twotone benches run on the full "rc" extraction at three corners before and after the mend, outside CI.
     - The resistance study in the sizing report: after the two-cut layout the IIP3 row missed at ss_hot on "rc" (-2.47 dBm at the upper level); with the IF trunks widened and drawn alike and the load at 1125 ohm (attempt 7, 61b9e25) the supply, conv, twotone and cm_loop benches on "rc" meet every binding row that they print at three corners (gain 6.10 dB and IIP3 -1.88 dBm at ss_hot), and the offset bench over its 40 mismatch samples gives 16.0 / 15.3 / 15.8 mV (3 sigma, limit 40) and a systematic offset of +3.2 / +2.8 / +3.6 mV at tt / ss_hot / ff_cold. These runs are outside CI; the sign-off netlist still leaves the resistance out (``kusp:extract:rc``).
   * - 27
     - A reduction of the "rc" netlist by a resistance threshold keeps the wrong resistors, and the full netlist costs about eleven times a bench run on the combined "c" netlist, where the CI hour leaves about 1.35 times.
     - high
     - A reduction that drops mesh resistors, merges fingers and eliminates inner nodes while holding each terminal-to-pin resistance within 1 %, with its error measured against the full netlist.
     - ``kusp extract mixer`` reduces an "rc" extraction in this way (engineering notes, extraction; tests/test_extract_rc.py). Against the full "rc" netlist of 61b9e25 at three corners it reads the gain 0.03 dB high, the IIP3 up to 0.03 dB low and the quad current 0.3 % high, and costs 1.33 times the capacitance-only netlist in a conv run; the offset's 3 sigma reads 30 to 39 % high (listed). A 2-core CI run with the mixer cell on it ran the offset bench 1.5 to 2.9 times slower and was past the hour, so the mixer cell's benches still run on the capacitance-only extraction (``kusp:extract:rc``).
   * - 28
     - A second 0.19 um cut needs 0.61 um of landing, which the 0.6 um trunk pitch cannot hold, and 0.4 um more on each track costs more area than the 1,055 um2 left under the limit.
     - medium
     - The supply trunks are widened (0.9 um, keeping the tracks beside them free). Only the source and drain tracks of the supply and tail nets are drawn 0.7 um wide, so that every finger on them lands through two Via1 cuts, and the small via arrays stand at the kit's small array space (V1.b, Vn.b); the rest keep 0.4 um tracks and one cut a finger. The mixer was 29,723 um2 against 28,945 um2 before the mend; with the IF trunks as wide, paid for by the 2.5 um gap between rings of one column and a shallower packing, it is 29,704 um2.
     - The area row in CI, and the own cuts check in ``kusp check mixer``, which fails any landing with one cut on VSS, VDD, VDDL, TP or TN (tests/test_cuts.py: one cut fails, two pass, a missing layer fails).
   * - 29
     - One extraction serves every corner in the kit's nominal Magic style, while its hrhc style has 20 ohm vias and metals 17 % more resistive. The IF wiring is not symmetric, which gave about -4 mV of systematic IF offset on "rc".
     - medium
     - One run with the hrhc extraction joins the crossings outside CI, and IFP and IFN are drawn alike.
     - The hrhc run is part of the crossings run (row 11). The IF trunks are wide, the loads stand one on each side and the row A IF lines are mirror images (tests/test_symmetric.py: the IF trunks share a row A track, the IF pins are mirrored); on "rc" the IF pins are 25.9 and 26.3 ohm from the quad's drains. The injection array stands off the axis in row B, so IFN reaches it through 34.4 ohm where IFP has 25.9 ohm (sizing report, resistance study).

No fix changed a limit of the specification.
Later work that changes the architecture will be reviewed in the same way before it is built.
