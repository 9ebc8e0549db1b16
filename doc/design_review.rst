Design review
=============

The architecture was reviewed against the specification before any circuit was designed, and the
first cut of the blocks was reviewed again on probe simulations at typical. A second reading of
the plan added three cases. Every finding is kept below with the run or test that now covers it.
Severities are those of the review. Figures without another source are from the clean-clone CI
run of commit 99a9702, with the pass array and the feedforward amplifier extracted.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 20 mA the Ix sink was gated by EAO, so the loop signal reached G a second time through
       the replica and the injection pair, doubling the loop gain (crossover near 1.5 MHz,
       phase margin about 36 degrees).
     - blocking
     - The Ix sink and the first-stage bias of the feedforward amplifier take EAOL, EAO through
       a 16 MOhm rhigh resistor and 20 pF (corner about 500 Hz). That is ten times below the
       crossover at the high range's lightest load (10.6 kHz at 0.1 mA, loop bench, typical) but
       only about two times below the low range's (about 1 kHz at 10 uA), where the Ix floor
       carries most of Ix.
     - loop bench (phase_margin_high, phase_margin_low) at every corner, and the planted fault
       ix_sink_on_eao, which fails phase_margin_derated. With the error amplifier's pole near
       2 MHz the loop keeps 58 degrees at 1 uF under the fault, so phase_margin_high no longer
       catches it.
   * - R2
     - Compensation across MR put the right-half-plane zero gm_MR/Cc below the feedforward
       amplifier's unity-gain frequency, and at 10 uA the bias floor made the loop unstable.
     - blocking
     - Folded first stage with its capacitor returned into the fold node (indirect
       compensation), first stage biased from EAOL with a floor.
     - ffamp_loop bench at the least and most load of each range (ffamp_phase_margin).
   * - R3
     - The rejection budget at 1 MHz counted only the gate-drain capacitance of MP and missed
       the correction lagging through the gate pole and the feedthrough of the feedforward
       compensation.
     - serious
     - Budget carries all three terms. The feedforward share is measured by running VINF from
       a quiet copy of VIN.
     - psrr_high at every corner, printing 100 kHz, 1 MHz and 10 MHz and ff_share_100k_db,
       ff_share_1m_db.
   * - R4
     - The CI time estimate counted one schematic pass only.
     - serious
     - Bench times are recorded from the first run, and .ci/run prints its own duration.
     - .ci/run duration line; bench times in the README.
   * - R5
     - With a 35 dB error amplifier the gate pole sat only two times above crossover.
     - serious
     - Error amplifier gain held to 25 to 29 dB, so the loop ratio stays at or below 1/3.
     - loop bench, crossover and margins printed at every load.
   * - R6
     - A mirror-loaded first stage left its output device out of saturation with VX 0.5 to
       0.7 V below inputs at 1.2 V.
     - minor
     - Folded first stage with VX on an NMOS cascode mirror.
     - ffamp_loop at every corner; operating regions in the feedforward amplifier's block
       testbench.
   * - R7
     - MD carries 1.1 to 1.45 times ILOAD/400 because it sits at its own gate voltage while MP
       has only the dropout across it, so the quiescent budget was optimistic.
     - minor
     - Budget redone with the 1.45 factor. The injection devices and the replica are unit
       fingers of MP, so their currents follow MD's density.
     - iq bench (quiescent_high, quiescent_low).
   * - R8
     - MI's drain sat on the mirror input, so its own conductance ate part of the 1/Aint signal.
     - minor
     - MI is cascoded by a PMOS whose gate follows VIN.
     - psrr_high with VINF quiet against VINF on VIN.

First-cut review
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The top level's operating point did not converge. The pseudo-resistor midpoints and
       their wells were held only by leakage, and ngspice fell back to a transient operating
       point that broke Kirchhoff's laws.
     - blocking
     - No pseudo-resistors. EAOL and VXL are rhigh resistors with MIM capacitors. Every bench
       turns the transient fall-back off (optran with zero time), so an operating point that
       does not converge by iteration, gmin or source stepping voids the run, and checks VOUT
       before it measures. Every run carries a 100 GOhm shunt on each node (rshunt), without
       which some cold-corner operating points did not converge. The bench fixture clamps its
       ideal load sinks near -0.7 V with a diode, without which the 20 mA sink drove VOUT to
       -23 V during the search and 6 to 16 of the 40 mismatch samples at slow_cold found no
       operating point.
     - every bench at every corner, and the 40-sample rows at slow_cold.
   * - R10
     - The error amplifier and its bias moved EAO by about 0.09 of the supply ripple in closed
       loop, which capped rejection at 43 to 45 dB.
     - blocking
     - The gain resistor returns to a replica of MN1 rather than to the output mirror's gate,
       so a common-mode change of the fold and tail currents stays off EAO. The amplifier's
       sinks and sources are cascoded and fed from a low-passed copy of IBIAS, and its input
       devices and fold cascodes are cascoded or sit in their own wells. With the real bias
       cell, ea_vin_rejection_db (worst of both ranges, 10 Hz to 1 MHz) was -84.0 dB at
       typical, -74.1 at slow_cold, -73.9 at slow_hot, -82.4 at fast_cold and -79.0 at fast_hot
       (error amplifier testbench with corner copies, cells of commit 69977f4). The soft start
       added later puts VREF through a low-pass whose clamp couples VIN into the filtered node,
       and the figure fell to -69.2 dB at typical, -65.1 at slow_cold and -66.8 at fast_hot
       (cells of commit 52e4097). A least-size clamp on an 18 pF node brings it to -75.9 dB at
       typical, -67.6 at slow_cold and slow_hot, -74.7 at fast_cold and -71.3 at fast_hot, so
       the budget is still missed at the slow corners. The top-level rows hold
       (rejection_high_band 51.5 dB least, slow_hot). Listed in signoff/pending.
     - error amplifier testbench (ea_vin_rejection_db); psrr_high at every corner.
   * - R11
     - EAOL's corner was 1.4 Hz and set by leakage, so the feedforward gain took about half a
       second to follow a load step or power-up.
     - serious
     - EAOL's corner is set by a resistor and a capacitor (about 500 Hz, time constant 0.32 ms),
       with no leakage path, so its spread over corners is that of rhigh and the MIM
       capacitor. A bias-current gm-C follower was tried first and kept the operating point
       from converging, so the time constant is not set by a copy of IBIAS as the review asked.
       The design states a settling time of 1 ms.
     - settling bench, own row settling_rejection_1m: 1 MHz rejection 1 ms after power-up and
       1 ms after a 2 to 20 mA step, at slow_cold.
   * - R12
     - The injection delivered only about 73% of the gate correction, because MI was a half
       finger against MD's fingers and MR ran at 85% of MP's density.
     - serious
     - MD, MI, MJ and MR are unit fingers of MP (4, 1, 5 and 2 units), every ratio a finger
       count.
     - psrr_high and its quiet-VINF variant (ff_share_100k_db, ff_share_1m_db).
   * - R13
     - RH and RHB drove nothing in the driver and the feedforward amplifier, and at 10 uA the
       Ix floor runs MR far denser than MP.
     - serious
     - RANGE switches the error amplifier's bias. In the driver, m = 3 and m = 4 gave the same
       least rejection at 1 mA (60.3 dB, driver testbench) and m = 4 keeps MJ's excess at 25%,
       so the mirror ratio is not switched. The replica ratio N is not switched either, because
       Ix follows MN1 in both ranges and the 10 uA case regulates (own row below).
     - regulation at 10 uA, startup at 10 uA, psrr_low, and the own row
       regulation_mismatch_10u (light_load bench, 40 samples at slow_cold).
   * - R14
     - After a 20 to 0.1 mA release a reversed MJ excess would hold the pass device on.
     - serious
     - MJ is five units against four of m x MI, a 25% excess that MN1 sinks.
     - release bench, own row release_peak: 20 to 0.1 mA in 1 us at 1.65 V, 40 samples at
       slow_cold, highest VOUT at most 2% above 1.2 V. Pending (second plan review, case 1).
   * - R15
     - Block benches set corners with their own library lines and failed under signoff.
     - minor
     - Every bench takes {vdd}, {vref} and {ibias}. The product benches have no corner lines;
       the block testbenches keep theirs in one CORNER block at the top.
     - every bench under signoff at five corners.
   * - R16
     - With the filters' bias following Ix, power-up at slow_cold took seconds to restore the
       cancellation.
     - serious
     - Both filters are passive RC with time constants of 0.16 ms (VXL) and 0.32 ms (EAOL),
       set neither by Ix nor by leakage. There is no precharge: a probe run with VXL tied to VX
       for the first 100 us of start-up at 10 uA moved VOUT by less than 0.1 mV, and the
       settling bench shows the cancellation back within 1 ms. VXL's lag while Ix rises after
       power-up is covered by the pull-up on G (second plan review, cases 1 and 2).
     - settling bench (settling_rejection_1m).
   * - R17
     - With MD two units and MI one, the next MJ was a 50% excess that raised the crossover and
       cost phase margin.
     - serious
     - MD four units, MI one (m = 4), MJ five.
     - loop bench, both ranges, every corner; iq.
   * - R18
     - At slow_hot the error amplifier's residue could add in phase with the pass path's, and
       a sink sized at typical ran MR too dense at 1.45 V.
     - serious
     - Error amplifier budget of -70 dB input-referred. The Ix sink is sized at 1.45 V, and
       psrr_high prints ix_density_ratio (Ix times N over the pass current).
     - psrr_high at every corner at 1.45 V.

Second plan review
------------------

The plan was read once more against the specification. Each case was run on the shortest bench
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - 1
     - After a 20 to 0.1 mA release at 1.65 V, Ix keeps its 20 mA value while EAOL settles. If
       m x I(MI) exceeded I(MJ), the excess would sink from G where MN1 cannot oppose it, and
       VOUT would climb towards VIN.
     - Held, and fixed. With MJ five units against four alone (R14, R17), 3 of 40 samples at
       slow_cold climbed to VIN 1 to 2 ms after the release (CI run of commit 99a9702). In
       sample 18 the error amplifier had turned MN1 off, VX fell ahead of VXL, and m x MI then
       sank more from G than MJ sourced. A standing 0.25 uA pull-up on G keeps MN1 conducting,
       and with it no sample climbs to VIN in the CI run of commit 4f30268. Sample 7 still
       rises 13.2% at the end of the run, because the feedforward amplifier loses XD at 0.1 mA
       in that sample, and the other 39 stay within 0.49% of 1.2 V (release bench with its
       power-up fallback, on the work tree of commit f762722). Five attempts are recorded and
       the row stays listed in signoff/pending.
     - release bench, own row release_peak.
   * - 2
     - At 10 uA in the low range the 0.1 uA Ix floor runs MR ten times denser than MP, so a
       small mismatch of MI against MJ could stop regulation, and start-up at that load was
       not run.
     - The regulation part did not hold: MJ's 25% excess is kept at the floor, and all 40
       samples at slow_cold stay within -0.27% and +0.68% of 1.2 V at 10 uA (light_load bench
       with its power-up fallback, on the work tree of commit f762722). The start-up part held:
       VOUT stayed 20 to 30 mV high for
       milliseconds at four corners, from an inrush overshoot and from the mirror outrunning MJ
       while Ix rose. A soft start on the reference and the pull-up on G of case 1 bring the
       settling time to 153 us or less at every corner.
     - light_load bench (regulation_mismatch_10u), startup bench (startup_settling).
   * - 3
     - Pseudo-resistors sized for a minimum time constant could make EAOL's time constant
       0.16 s or more at slow_cold, so the cancellation would be off for a long time after
       power-up or a load step, which benches that start settled hide.
     - Held for the plan, fixed by R11 and R16: both low-passes are passive RC. 1 ms after
       power-up at slow_cold the 1 MHz rejection is 50.7 dB, and 52.0 dB 1 ms after the step,
       against 53.1 dB settled in AC (settling and psrr_high benches).
     - settling bench, own row settling_rejection_1m.

Review of the landed design
---------------------------

The landed design (every locked row met at five corners with the pass array and the
feedforward amplifier extracted, the Verilog-A model, the sweeps and the datasheet) was reviewed
by reading its netlists, layout scripts, benches and model, and by simulating outside the
project. The changed plan was then read once more (V1 to V5).

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - model_agreement holds by construction, because each block's remainder is made exact at
       1 MHz, the frequency that the row compares. Away from that point the model reads 8 to
       12 dB low.
     - serious
     - Open. The model is refitted over every characterised frequency in both ranges by later
       work, and its documents are corrected then.
     - Not yet covered. The own rows at 100 kHz and 10 MHz at 20 mA, 1 MHz at 2 mA and 1 mA in
       the low range are not built yet.
   * - R20
     - The wire estimates on XD, VX and G went when the two blocks were drawn, but those nets
       run between blocks. 100 fF on XD took the feedforward loop to 43.1 degrees at fast_hot.
     - serious
     - bodvane_core carries a wire estimate on every net between blocks (XD and VX 100 fF, G
       and EAO 120 fF, FB 30 fF, the range lines 150 fF, the bias lines 45 to 90 fF), at
       0.3 fF per um of Metal3 over the floorplan's routes. The feedforward amplifier's
       compensation was set again with them.
     - ffamp_loop at every corner (ffamp_phase_margin), its second pass with the XD estimate
       doubled (own row ffamp_margin_double_xd, fast_hot), psrr_high at every corner.
   * - R21
     - The loop bench's low-frequency gain margin took the sample nearest -180 degrees below
       crossover, where the phase never came near it, and so reported the last sample before
       crossover.
     - minor
     - The loop bench reports gm_lf_db only where the phase truly crosses -180 degrees below
       crossover, and otherwise the least distance of the phase from -180 degrees
       (lf_phase_distance_deg), with the count of loads that cross.
     - loop bench, every corner.
   * - R22
     - RANGE switched only the error amplifier, while the specification asks it to scale the
       feedforward gain too.
     - serious
     - RANGE switches the Ix sink's ratio: four half-finger units of MN1 in the high range, set
       at slow_hot where the high range rejects least, and three in the low range. At 1 mA the
       low range rejected within 0.1 dB of its best from three to four units (60.4 and 60.5 dB at
       typical, probe sweep of psrr_low on the schematic) and fell off beyond, so the fewer units
       are kept, which leave the replica less dense at the light end where the 0.1 uA floor adds
       to Ix. The switch therefore gains little at 1 mA, which psrr_low prints. The injection
       ratio stays m = 4 (V1). The README's block diagram says which blocks take RH and RHB.
     - psrr_low and its crossed regulator, whose feedforward amplifier keeps the high range's
       setting (range_gain_band_db, range_gain_1m_db), every corner.
   * - R23
     - doc/crossings.rst holds runs of an older design.
     - minor
     - Open. The crossings are rerun once the circuits of this round are final.
     - doc/crossings.rst, run outside CI.
   * - R24
     - In mismatch sample 7 the release figure was a still-rising VOUT at the end of a 2 ms
       run. The feedforward amplifier's NMOS mirror lost its ratio at the Ix floor, VX
       collapsed and the injection mirror sank 249 uA from G against a 0.25 uA pull-up.
     - blocking
     - The mirror's bottom devices are 2 by 8 um fingers for current matching at the Ix floor.
       MJ and the injection mirror meet at a node of their own, and only their difference
       reaches G, through a common-gate rectifier that carries at most about 0.1 uA back from G,
       and a follower holds VXL within a threshold of the pass gate. With VX forced low after a
       release VOUT stays within 0.6% of 1.2 V. The release bench runs 6 ms, fails when VOUT
       moves by more than 0.5 mV over its last millisecond, and prints Ix at its end.
     - release_peak (40 samples, slow_cold, 1.65 V) and the own row release_peak_corners
       (every corner, 1.65 V).
   * - R25
     - Output noise is 72 uV rms from 10 Hz to 10 MHz at typical and 20 mA.
     - serious
     - A second divider string of 48 kOhm in parallel in the high range, switched out of the low
       range; an error amplifier input pair of 120/1 um with three times the high range's
       current; a 36 pF soft start. 34.3 uV rms and 30.6 nV/rtHz at 100 kHz (doc/failures.rst).
     - noise bench, own rows noise_rms and noise_density_100k at typical.
   * - R26
     - A 2 ms VIN ramp ends the soft start while the pass device is in dropout, and VOUT
       overshoots by 4.3%.
     - serious
     - The case does not hold on the current design: a 2 ms ramp overshoots 1.2 V by 0.45% at
       most (fast_hot), so no clamp was added. The startup bench measures against 1.2 V.
     - startup bench with its 2 ms ramp at 1 mA and each range's lightest load
       (startup_overshoot) at every corner.
   * - R27
     - With 0.5 uF the loop has 36.5 degrees, and a 1 uF ceramic part can keep about 0.7 uF.
     - serious
     - The error amplifier's output pole moved from 844 kHz to 1.92 MHz at slow_cold (three times
       the pair current, a third of the gain resistor). 47.4 degrees least at 0.7 uF.
     - loop bench's second pass at 0.7 uF over both ranges' loads, own row phase_margin_derated
       at every corner; the capacitor and ESR sweep of make transistor-sweeps at typical.
   * - R28
     - MR has one dummy each side and sits 4.6 um off MP's centroid, the array has no guard
       rings and no GND port, and its pins are text labels only.
     - serious
     - Redrawn in five rows of 320 fingers. MR's two fingers share one drain in the middle row's
       slot between two dummies on each side, so MR's centroid is MP's. An n-tap ring on VIN and a
       p-tap ring on GND close the array, GND is a port, and every pin is a shape on metal. A
       first redraw with one MR finger in each of two middle rows needed dummies tied to XD, and
       two regulator benches found no operating point at fast_cold with it.
     - ldo_pass DRC, LVS and pass_dropout (SIGNOFF PASS); the macro's LVS and LEF check.
   * - R29
     - scripts/merge_fingers.py has no test, its Makefile rule does not depend on
       cells/ldo_pass.sp, and the README gave wrong speed and size figures.
     - minor
     - tests/test_merge_fingers.py checks the per-net sums, kept capacitors and a refused
       parameter; the rule depends on the schematic; the README figures are corrected. The
       error amplifier, bias distributor and driver are merged by the same rule, and
       scripts/wire_caps.py, which takes each net's wiring from the macro's extraction, has
       tests/test_wire_caps.py.
     - make test (unit).
   * - R30
     - The feedforward amplifier's fold pair is drawn ABAB and no matched group has end
       dummies. The planted layout fault has no electrical effect in the product.
     - minor
     - The fold pair is ABBABAABBA with end dummies on every matched group. The second layout
       fault joins the replica's drain (XD) to the macro's VOUT strap, and the core schematic
       carries the same join so that the macro's extraction is still written. No coupling fault
       that keeps every connection moved a row (doc/failures.rst).
     - ldo_ffamp LVS and row; xd_on_vout_strap in the macro's configuration, caught by
       macro_rejection_low_band at every corner.
   * - R31
     - The block testbenches set corners by their own library lines, the driver's stands in
       ideal sources for its neighbours, and the startup figure was taken against the final
       VOUT.
     - minor
     - Each drawn block has a bench of its own under signoff, fed by its real neighbours
       (ea_alone, driver_alone, bias_alone, divider_alone, ffamp_alone). The startup figure is
       taken against 1.2 V. The old stand-alone testbenches are removed.
     - the drawn blocks' configurations at five corners.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Switching the injection ratio m with RANGE breaks m x gm_MI = gm_MD and MJ's margin, and
       at 10 uA most of MN1's current is the standing pull-up, which Ix copied.
     - serious
     - m stays 4 in both ranges. RANGE switches the Ix sink's ratio, and a replica of the
       pull-up, scaled with that ratio, is taken out of Ix.
     - psrr_low and its crossed regulator; light_load (regulation_mismatch_10u).
   * - V2
     - A feedforward capacitor across the divider makes beta 1 above its pole and costs phase
       margin at 0.7 uF.
     - serious
     - No feedforward capacitor across the divider. Its noise is cut by resistance instead.
     - loop bench at 0.7 uF (phase_margin_derated).
   * - V3
     - A fixed branch limit on the injection mirror never acts at release, because it must pass
       about 90 uA at full load while the error amplifier opposes only the 0.25 uA pull-up.
     - serious
     - The bound on the injection is a rectifier into G with a floor on VXL, not a fixed limit
       (see R24). The tracking limit had no headroom at slow_cold and 1.45 V.
     - release_peak, release_peak_corners, loop at 10 uA.
   * - V4
     - With a range-set replica density the low range's quiescent current rises, and a lower
       divider resistance for noise would push it past 60 uA.
     - serious
     - The replica's density is set by the Ix sink's ratio without changing N, so the low range's
       replica current stays near 1/4 of MN1's. The low-resistance divider string is switched out
       of the low range. The README gives both quiescent figures.
     - iq (quiescent_low).
   * - V5
     - Ix reaches its floor about four EAOL time constants after a release, so a runaway can
       start after VOUT has looked quiet for a millisecond.
     - serious
     - The release bench runs 6 ms, more than ten EAOL time constants, and fails on a slope
       over its last millisecond.
     - release bench.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Documents gave the ground-annotated regulator's figures as the macro's and tabulated an
       earlier design.
     - minor
     - Sources stated; table regenerated with every configuration; late IBIAS and the failing
       crossing written.
     - datasheet table's tests.
