.. ===========================================================================
.. design_review.rst    findings of the design review and their cover
.. ===========================================================================

=================================
railmeter design review findings
=================================

1. Findings
===========

The plan was read against the specification before design work, and the
faults below were shown by worked cases. Each row gives the failing case, its
severity, the fix taken into the design, and the test or run that covers it.
A finding whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - After a calibration the stopped flags stay set while the rings are
       clamped, so the next conversion reads the old counts (about 120 mV
       off). Enable dropped mid-window froze a half window, and a ring that
       never started left done low.
     - blocks
     - Ring-domain registers are cleared while ring_en is low, the clk domain
       waits for started and then stopped flags, counts are copied before
       window_done rises, and a 4095-cycle time-out returns code 0.
     - RTL bench steps ``dr1_back_to_back``, ``dr1_abort_window``,
       ``dr1_dead_ref``, ``dr1_dead_r1``, ``dr1_dead_r2`` and
       ``dr1_after_timeout``; conversions 2 to 4 of the convert bench.
   * - DR2
     - Start-up was timed from ring_en while enable passed a clk
       synchroniser first, so full swing came 50 to 80 ns after enable.
     - blocks
     - ring_en is enable AND NOT window_done in a kit cell inside
       railmeter_analog.
     - startup bench, which drives the enable pin through that cell.
   * - DR3
     - The calibration result exists only after the first done, so a deck
       with fixed sources could not feed it back.
     - blocks
     - A store in the d_cosim wrapper, outside railmeter_ctrl, takes
       {p, offset} when done rises with cal = 1 and drives it back.
     - convert bench, which prints the stored p and offset.
   * - DR4
     - With random start phases the model and the transistors disagree by
       up to 24 mV from quantisation alone.
     - blocks
     - The model takes ring periods and window edge times from the
       whole-circuit run.
     - convert bench figure ``agree_max_mv`` (model row model_agreement),
       from ring-alone runs at the same rail steps and the logged gate and
       first-edge times; model tests ``test_logged_counts_match_a_window_of_the_whole_circuit``
       and ``test_edge_count_of_known_edges``.
   * - DR5
     - Calibration and conversion chose temperature bins by different rules,
       so a conversion right after the trim could be a bin step off.
     - margin
     - Calibration finds p by the joint search, then runs the conversion's
       own bin choice for the offset.
     - RTL bench steps ``dr5_calibrate_N`` and ``dr5_convert_N`` (N = 0
       to 4), count pairs that include choices near a bin edge.
   * - DR6
     - The error budget left out the trim's own quantisation.
     - margin
     - Trim and conversion quantisation are budgeted apart, and R1 and R2
       run at least 1.5 times the reference.
     - model bench, which trims in the fine window and prints
       ``ideal_err_max_mv``, the error of a quantisation-free run, beside
       the fine and fast errors.
   * - DR7
     - The CPU budget missed fault reruns and the drawn core.
     - margin
     - Every run is counted, and static inputs enter d_cosim as sources.
     - Each bench prints its CPU seconds; CI's wall time is in the README.
   * - DR8
     - The average-power stretch left out the controller.
     - minor
     - The controller's energy is estimated from Liberty energies and the
       model's edge counts, and clk passes the kit's clock-gate cell, closed
       while idle.
     - model bench figures ``p_channels_uw``, ``p_controller_uw`` and
       ``p_avg_uw``; RTL bench figures ``gated_clk_cycles_fast`` and
       ``gated_clk_cycles_fine`` and its check that no gated edge comes
       while idle.
   * - DR9
     - range changed mid-conversion overran the counters, and proc_code 5
       to 7 indexed past the tables.
     - minor
     - Inputs are registered at the start, and proc_code is limited to
       the codes in use (all eight with the present tables, see CP1).
     - RTL bench steps ``dr9_fine_to_fast``, ``dr9_fast_to_fine`` and
       ``dr9_proc_4`` to ``dr9_proc_7``.

2. Second reading
=================

A second reading of the plan gave four more cases. They are listed below
with their state in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - A second calibration with the first offset still applied returns an
       offset of zero, so the trim is lost.
     - blocks
     - The registered offset is taken as 0 while cal = 1.
     - RTL bench step ``calibrate_again``.
   * - SR2
     - Process bins 1 and 3 are only interpolated, and no run places a part
       between the kit's corners.
     - margin
     - Codes 1 and 3 are anchored by runs with every device parameter
       midway between tt and the slow or fast corner, and fitted over
       their member draws (see RV1).
     - Own population rows, which hold both midway points.
   * - SR3
     - A low pulse on enable shorter than a clk period restarts the rings
       but not the controller, so the old code stays with done high.
     - blocks
     - enable low clears the enable synchroniser, done and the controller's
       state asynchronously.
     - RTL bench steps ``pulse_after_done`` and ``pulse_in_window``.
   * - SR4
     - Nothing checks that the divided ring clocks stay within the 2.5 ns
       clock period that the counters are timed for.
     - margin
     - The rings bench holds the shortest divided period against 2.5 ns
       over supply and temperature at every corner, and the model bench's
       ring runs hold it with mismatch at 1.20 V. The model bench also
       holds it over its grid, with mismatch, and fails below the ring
       clock period of the controller's constraints.
     - Own rows ``divided_period_range``, ``divided_period_mismatch`` and
       ``divided_period_model``.

3. Review of the first landing
==============================

The first landing was read as netlists and waveforms at tt, run once through
CI on a clean clone, and its ring channels were run at process points that
no bench of the project simulated, through the committed tables and the
bit-exact arithmetic. The four findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The calibration identified a part only along the ss-tt-ff line. Six
       one-sigma global-process draws read 20 to 58 mV in the fine window
       after trim, the code moved with the trim temperature, and tt MOS with
       res_wcs or res_bcs read 59 and 70 mV.
     - blocks
     - Tables are fitted over a training population of global draws with
       the corners, the midway points and the passive crossings as anchors
       of codes 0 to 6 (code 7 a free cluster). The search measures the
       distance across the code curves, 16 temperature bins reach -30 to
       115 C with interpolation, and each bin carries a parabola of V
       against M. Since RV8 and CR2 the code is a coordinate with fraction
       bits (section 6; calibration description, sections 2 to 6).
     - Own rows ``population_fine_error``, ``population_fast_error`` and
       ``population_fast_trim_error`` (benches/population.py) over stored
       test draws, both passive crossings and both midway points;
       ``make held-apart``, recorded in the calibration description.
   * - RV2
     - The divider output floated while the ring clock was low and was
       kicked to about 1.27 V on a 1.195 V rail (76 mV at tt).
     - margin
     - The TSPC flip-flop drives an inner node, and a static inverter with
       a weak keeper drives the output.
     - Own row ``divider_levels`` (benches/divider.sp, 30 mV) at every
       corner, and the crossing runs.
   * - RV3
     - The tables came from 10 ps sweeps of the schematic while the
       whole-circuit deck runs at reltol 1e-3 with a 200 ps step cap, and
       the drawn rings move R1 and R2 by several percent.
     - margin
     - The tables are generated from sweeps of the extracted rings
       (``make population RING_NETLISTS=build/extracted``, then
       ``make tables``).
     - ``make convert-bound``: the convert bench at tt with the sweeps'
       solver settings beside its own, recorded in the README.
   * - RV4
     - CI took 88 CPU-minutes before the drawn core, the model and the
       flow, which a 2-core machine would stretch past 44 minutes.
     - margin
     - The calibration's nearest-point search needs no multiplier (one
       cycle a table point), the whole-circuit slots follow the
       controller's cycle counts, new benches are short, and the
       whole-circuit decks take the controller's clock from a digital
       oscillator, which puts no time point between the windows.
     - .ci/run prints the CPU seconds of the run beside its wall time
       (4988 CPU s and 1066 s on 8 cores, clean clone of 25b3e9c).

4. Changed calibration plan
===========================

The change that RV1 made to the plan was read once more, by hand, before it
was built. The five findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CP1
     - A five-bin search returns 4 for a part whose nearest point is code
       6, and a conversion that still saturates at 4 breaks DR5.
     - blocks
     - The calibration searches every code in use, and a conversion limits
       the registered code to the codes in use, in the RTL and the
       bit-exact model together.
     - RTL bench steps ``code_0`` to ``code_28`` (a conversion at every
       node and every fraction of the process coordinate, section 6) and
       ``dr9_position_27`` to ``dr9_position_31``.
   * - CP2
     - Eight bins widened to -35 to 131 C are 20.8 C wide, so the bin term
       grows to about 11 mV and the fine sum to 33 mV.
     - blocks
     - Sixteen bins of 9.06 C over -30 to 115 C, with the voltage
       interpolated between the two bins where the R1 residual changes
       sign. Bins past 0 and 85 C continue each member's end segments.
     - Population rows, and the model test of a part between two bins
       (``test_part_between_two_bins_stays_within_the_bin_term``).
   * - CP3
     - Codes interleaved on the corner line are 0.04 ratio units apart,
       so about one fast count decides the code.
     - margin
     - The code stands for the process coordinate that a 1.20 V
       calibration observes: the search measures the distance across the
       code curves (R2 less a tilt times R1) and along them. The cross term
       was first weighed eight times; under mismatch that sent fast-corner
       samples trimmed hot to code 3 (43 mV), so both terms now weigh
       alike (design note on the fine error under mismatch).
     - Locked row process_code at 0 and 85 C, the population rows and the
       model rows with mismatch.
   * - CP4
     - No locked row judges process spread, and the corner header already
       loads mos_tt, so a bench that adds mos_tt_stat loads it twice.
     - blocks
     - Own rows on a command bench with no corners that writes its own
       model sections, with every test draw stored as a parameter vector
       in tests/cases.
     - ``population_fine_error``, ``population_fast_error`` and
       ``population_fast_trim_error``.
   * - CP5
     - A model run of 20 points at 5 to 40 s each, three corners with 8
       samples, and a population fit of 2 to 15 CPU-hours do not fit CI.
     - blocks
     - Ring runs of a few seconds a point, several points in one ngspice
       session, the training and held-apart sweeps as make targets, and a
       search without a multiplier.
     - .ci/run prints CPU and wall time; the population bench prints its
       CPU seconds.

5. Reading of the calibration scheme
====================================

The calibration description was read by one fresh reader with only the
specification and that page, before the controller was changed. The reader
worked cases by hand and with small numerical models of its own, and ran no
circuit. Its ten findings and their outcome are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SC1
     - The aimed fine budget summed to exactly 30 mV and left out mismatch,
       the interpolation in temperature and the shift from schematic to
       extracted rings.
     - blocks
     - The page gives measured terms in place of an aimed sum, the tables
       come from the extracted rings, and the interpolation is a measured
       term. Mismatch and jitter are not measured in these rows.
     - Population rows, and the model bench rows fine_error and fast_error,
       which add mismatch samples and jitter.
   * - SC2
     - The whole-circuit rows trim in the fast window, but the rows and the
       budget trimmed only in the fine window, so a fast trim could reach
       54 mV with the model's 10 mV allowance.
     - blocks
     - The population bench also trims in the fast window and converts in
       the fast window, and the page states how fast and fine counts are
       scaled against the tables.
     - Own row ``population_fast_trim_error`` (50 mV).
   * - SC3
     - Four of the six test parts (the crossings and the midway points) are
       training anchors, so only two draws judge parts outside the fit.
     - margin
     - The page names the anchors as such. The crossings and midway points
       stay in the CI rows, since the specification asks for them by name.
     - The two stored test draws in CI, and ``make held-apart`` (eight
       further draws, trims at 0, 42.5 and 85 C), recorded in the
       calibration description.
   * - SC4
     - A nearest-point search picks another code for a part on its own
       curve half-way between two table points, and a guard at the
       training temperatures does not see it.
     - margin
     - The distance is taken across the code curves (R2 less a tilt times
       R1), and the generator prints every one-degree step from 0 to 85 C
       at which an anchor calibrates to another code. The midway point
       between tt and ff still calibrates to a neighbouring code at about
       half of those steps.
     - Locked row process_code at 0 and 85 C; the generator's guard
       refuses tables in which ss, tt or ff leave codes 0, 2 and 4 there.
   * - SC5
     - The resistor crossings move R1 as a temperature shift does, so
       codes 5 and 6 could alias with code 2.
     - margin
     - Measured rather than merged: with the tilted search tt with
       res_wcs calibrated to its own code at every one-degree step and tt
       with res_bcs at 81 of 86 (schematic, training sweep).
     - Population rows over both crossings.
   * - SC6
     - Tables from the schematic rings meet binding rows on the extracted
       rings.
     - margin
     - The tables are generated from the extracted rings.
     - Every corner row of signoff/railmeter.toml, on the extracted rings.
   * - SC7
     - The rows convert only at grid temperatures and supplies, where the
       interpolation is exact.
     - margin
     - Trims at every 3 C were evaluated with periods interpolated between
       grid points, on the tables of process codes that preceded the
       coordinate of section 6; that evaluation was not repeated on the
       present tables. The CI rows keep 0 and 85 C to stay near their CPU
       budget, and the own row ``process_code_42c`` calibrates at 42 C.
     - ``make held-apart`` at 0, 42.5 and 85 C.
   * - SC8
     - Equal search distances always go to the lower code, and the
       placement vote can tie.
     - minor
     - No change to the search: the first point wins, bit for bit in the
       RTL and the model. The placement vote's tie goes to the code nearest
       2, as the page states.
     - Model test ``test_process_search_picks_nearest_in_both_orders``.
   * - SC9
     - A stored code 7, as from an erased store, was converted as code 6
       with no offset computed for it.
     - minor
     - Code 7 was a code in use with its own tables; since the process
       coordinate (section 6) a stored position past node 7, as 31 from an
       erased store, is held to node 7. An erased store is for the system
       to flag, since the IP cannot know that a code was never written.
     - RTL bench steps ``code_28`` and ``dr9_position_29`` to
       ``dr9_position_31``.
   * - SC10
     - The cycle counts left out the division, and the arithmetic may
       outlast the fast window.
     - minor
     - The controller description gives every phase. The rings are powered
       down at window_done, before the arithmetic.
     - RTL bench wrapper log: 338 cycles for a fast conversion and 466 for
       a fast calibration from enable to done.

6. Review of the drawn core, the model and the flow
===================================================

The landing of the drawn core, the model, the flow and the datasheet was
read and run once through CI on a clean clone; its extracted netlists,
waveforms at the corners, a synthesis of the controller with its hierarchy
kept, and ring channels at process points that no bench simulated were
examined. Each finding is listed below with its cover. Findings whose
cover is not built yet say so; they stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV5
     - The capacitance-only extraction of rm_ring_r1 puts each rppd body on
       a net of its own, tied off by 1e15 ohm, so the couplings between
       neighbouring leg bodies load nothing. In the former leg order each
       inverter's input leg lay beside its own output leg; with the body
       couplings restored R1's divided period moved by +13.9% at tt.
     - blocks
     - R1 is six legs of 12.5 um a resistor, the legs of one resistor side
       by side, groups of other phase and the dummy legs 3.0 um apart, and
       no grounded metal beside a leg (design note on R1's leg order).
       The extraction's behaviour stays open in signoff/pending as a row
       whose reason starts with 'tool:'.
     - Own row ``r1_split_leg_shift`` (benches/split_leg.py, at most 1%)
       at every corner: +0.56, +0.62 and +0.54% at tt, ss_cold and ff_hot (``signoff sim signoff/railmeter.toml split_leg --corner C``, extracted R1). Planted fault
       ``r1_leg_order``. Ring-ratio rows at 1.20 and 1.08 V with mismatch.
   * - RV6
     - With the headers off the headed rails floated at 0.11 to 0.32 V,
       the reference divider's q sat at 0.034 V, some standby samples
       solved only from uic, the divided clocks showed a partial pulse of
       254 to 344 mV at enable, and the divider clamp fought its output
       PMOS for about 0.5 ns at window end.
     - margin
     - An NMOS on each header's gate pulls its rail to vss while off;
       rails_low holds the ring taps and the dividers' q until the rails
       are up; the divider's output stage is a NOR that cuts its pull-up
       as its clamp pulls down; the buffer gates the ring edge (design
       note on the power-down state).
     - Own rows ``startup_offtime`` (5%) and ``startup_rail_off``
       (50 mV) on the startup bench, and ``standby_current_mismatch``
       (8 samples at ff_hot, operating point without uic): first divided edge within 1.30% of a divided period (ss_cold, 1.32 V), headed rails at most 0.021 mV before a restart (ff_hot), standby 103.9 to 110.8 nA over the 8 samples, each solved without uic (``signoff sim signoff/railmeter.toml startup`` and ``standby``, schematic peripherals and extracted rings).
       Planted fault ``no_rail_pulldown``, caught by
       ``startup_rail_off``; the off-time row alone is blind to it (0.35%
       on a patched copy), since rails_low holds every ring and divider
       until the rails are up.
   * - RV7
     - The controller's energy was counted from a hand count of
       flip-flops, four times below the routed design's power report.
     - margin
     - Not built yet.
     - Not built yet; listed in signoff/pending.
   * - RV8
     - Fine error 30.95 mV at ff_hot (three of eight samples above 30 mV)
       and 29.68 mV at ss_cold, judged on eight samples.
     - blocks
     - The process code became a coordinate with two fraction bits along
       the cross distance that a 1.20 V calibration observes, with eight
       nodes in coordinate order, ss, tt and ff pinned at coordinates 0, 2
       and 4, and interpolation between the two neighbouring nodes; the
       tables were refitted from the extracted rings over the training
       sweep with mismatch samples 9 to 24 of each corner as members, so
       that samples 1 to 8, which the rows judge, stay out of the fit (design
       note on the fine error under mismatch, attempt 3).
     - Row ``fine_error`` (model bench, 8 samples a corner): 8.19, 14.28 and 14.29 mV at tt, ss_cold and ff_hot, samples 1 to 8 outside the fit (clean-clone CI run of commit ceadeac).
       Own row ``model_fine_error_3sigma`` (1000 model-level draws a
       corner with the spreads of model/ring_spread.csv): 35.31, 27.69 and 43.03 mV, missed at tt and ff_hot and open in
       signoff/pending with its cause, one calibration point that cannot
       tell process from ring mismatch. The population rows regressed at
       the passive crossing tt_res_bcs (44.01 mV fine), now a member
       rather than a code, and are open as well.
   * - RV9
     - The controller is about fifty times the analog core in area.
     - margin
     - Narrow formats with 18-bit operands, table words stored above a
       per-field base and read one field at a time, a binary search of
       the temperature bin, one shared adder for every sum and division
       step and one radix-8 Booth multiplier: 6113 cells and 69704 um2
       after the flow, against 18102 and 221286 um2. The rows of 4000
       cells and 55000 um2 are missed after three recorded attempts
       (design note on the controller's area).
     - Own rows ``controller_cells`` and ``controller_area`` from the
       flow bench, listed in signoff/pending with their best figures.
   * - RV10
     - Two rings run near a 2:1 frequency ratio and no bench can show
       injection pulling.
     - margin
     - Partly built: a short bench runs the channels on the macro's
       expected supply and ground impedance at the points nearest 2:1
       (L5). The temperature sweep through the crossing on the drawn
       macro is not built yet.
     - Own rows ``pulling_r1`` and ``pulling_r2``; the sweep is listed in
       signoff/pending.
   * - RV11
     - A held-out process extreme needed an offset of -212 to -249 mV and
       was saturated silently at -125 mV, reading up to 125 mV off with
       done high.
     - blocks
     - A 10-bit offset in steps of 16 LSB (-500.000 to +499.023 mV) and a
       3-bit status output: bit 0 an offset or coordinate held at
       calibration, bit 1 a code held at 1 or 32767, bit 2 a time-out.
     - RTL bench steps ``sat_calibrate_offset_high``,
       ``sat_calibrate_offset_low``, ``sat_calibrate_below_node_0``,
       ``sat_calibrate_past_node_7``, ``sat_code_low`` and
       ``sat_code_high``; model vectors with their status column
       (tests/cases/model_vectors.csv, test
       ``test_committed_file_holds_every_end_with_its_status``).
   * - RV12
     - The kit's ss deck calibrated at 42 C took code 7 in place of 0 and
       read 24.3 mV fine; the generator looked only at 0 and 85 C.
     - margin
     - The generator refuses tables in which ss, tt or ff calibrate off
       their node, rounded, at any one-degree step from 0 to 85 C in both
       windows with counts rounded either way, and tables whose node order
       changes with temperature.
     - Tests ``test_anchor_off_its_node_is_refused``,
       ``test_anchor_check_reads_both_windows_and_both_roundings`` and
       ``test_order_check_finds_a_swap_at_one_temperature_only``; own row
       ``process_code_42c`` (calibrate deck at 42 C): rounded coordinate 0, 2 and 4 at ss_cold, tt and ff_hot (``signoff sim signoff/railmeter.toml calibrate --at temp=42``, extracted rings).

7. Review of the changed plan
=============================

The changes that RV5 to RV12 made to the plan were read by hand once more
before they were built. The findings that the present design answers are
listed below; CR1, CR3 and CR4 concern the controller and are not built
yet (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - Tracking mode could not make a second conversion.
     - blocks
     - Not built yet.
     - Not built yet; listed in signoff/pending.
   * - CR2
     - The process code numbers were not in coordinate order (code 7, a
       free cluster, bordered code 0), so a fraction towards the next code
       would blend tables that are not neighbours, and parts slower than
       ss clamped at 0.
     - blocks
     - Nodes ordered along the observed cross distance, ss, tt and ff
       pinned at coordinates 0, 2 and 4, two nodes below ss and one past
       ff, the integer part offset-binary; the crossings, midway points,
       draws and mismatch samples are members, not codes.
     - Test ``test_order_check_finds_a_swap_at_one_temperature_only``;
       test ``test_anchors_pin_their_nodes_and_members_lie_between``; own
       row ``process_code_42c``; model vectors at both ends of the
       coordinate.
   * - CR3
     - Per-unit clock gates would stop the time-out.
     - blocks
     - Not built yet.
     - Not built yet; listed in signoff/pending.
   * - CR4
     - The average-power budget did not close, and the idle clock was
       unseen.
     - margin
     - Not built yet.
     - Not built yet; listed in signoff/pending.
   * - CR5
     - A grounded shield between R1's legs couples to the same floating
       body net as a neighbouring leg, so its load is dropped as well.
     - blocks
     - No shields: legs of one resistor side by side, groups of other
       phase and the dummy legs spaced apart; the dummies are rppd legs,
       whose bodies the split-leg bench ties to ground.
     - Own row ``r1_split_leg_shift`` at every corner, and the ring-ratio
       rows with mismatch at 1.20 and 1.08 V (``ring_ratio_mismatch`` and
       ``ring_ratio_mismatch_low``): at least 1.701 at 1.20 V and 1.554 at 1.08 V, both at ss_cold (``signoff sim signoff/railmeter.toml rings --samples 8`` at each corner, extracted rings with the extraction's couplings as used; R2, which sets both minima, has no rppd).

8. Review of the fourth turn
============================

The clean-clone CI run of the process coordinate and the power-down state
was measured against a machine of two cores, the main job was run as a new
user would, and the changed plan was read by hand calculation on the landed
netlists, RTL and benches. The rows below cover the findings on CI time, the
controller, the main job and the ring resize. FR4 belongs to the tracking
mode and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A clean-clone run took 16449 CPU s and 2898 s on 8 cores, close to
       three hours on two cores against a limit of two.
     - blocks
     - Ring runs halt once the last edge their rows read has come, the
       whole-circuit decks read and stop after the controller's worst-case
       cycle count, the own calibration row at 42 C runs on the rings alone
       through the bit-exact arithmetic, the mismatch rows at 1.20 and
       1.08 V read the model bench's ring runs of the same points, the lean
       controller shortens the flow, and signoff runs as many simulations as the CPU affinity
       allows. Each cut is recorded with its figures before and after.
     - .ci/run's CPU line and one run pinned to two cores (CPU time
       description); design note on the CPU time of the benches.
   * - M3
     - ``make convert`` printed nothing for 22.4 minutes before its result.
     - margin
     - The convert bench prints a progress line every 20 s from ngspice's
       reference marks, and the make target follows the run's log, since
       ``signoff sim`` shows a bench's output only at its end. The
       calibration and each conversion run in decks of their own, the
       conversions side by side from the calibration's stored code. The run
       still takes 13 min 56 s on 8 cores, against 10 minutes.
     - Running ``make convert`` at tt; the wall-time target stands in
       signoff/pending.
   * - FR2
     - The CPU budget did not add up across the next pieces of work.
     - blocks
     - The runs of this turn are cut to leave the allowances for the ring
       resize and the tracking mode; faults stay on short rows. The
       clean-clone CI run of commit 636d8ec, pinned to two cores, took
       10030 CPU s and 86.7 minutes, 30 s over the 10000 CPU s that the
       budget keeps, which stays open in signoff/pending. After R1's
       resize the 8-core run of commit 891dfd2 took 11778 CPU s against
       10300, also open (CPU time description, section 4).
     - .ci/run's CPU line, recorded in the CPU time description.
   * - FR3
     - Longer conversions would overrun the decks' fixed read times (the
       convert deck read each code 372 cycles after enable, the calibrate
       deck at 10.9 us).
     - blocks
     - The RTL bench measures the worst-case cycle counts (16 ns reference,
       longest bin path, whole node search), ``make cycles`` writes them to
       benches/ctrl_cycles.inc, and both decks take their slots and read
       times from that file; the RTL bench fails when the file is stale.
     - Own rows ``cycles_fast_conversion`` (at most 391) and
       ``cycles_fine_conversion`` (at most 1063), the convert and
       calibrate rows.
   * - L4
     - The table content, 20,992 bits synthesised as logic, not the read
       schedule, set the controller's area.
     - margin
     - Table words of 91 bits above a per-field base, one field read at a
       time; the content is still 128 words, which the design note on the
       controller's area names as the next step.
     - Own rows ``controller_cells`` and ``controller_area``.
   * - L6
     - The ring counters must stay 13 bits until the rings are final.
     - margin
     - Kept at 13 bits.
     - COUNT_BITS of the package, which load_package compares with the
       arithmetic; no bench step saturates a counter.
   * - M2
     - The model-level Monte Carlo read 35.3 / 27.7 / 43.0 mV at three
       sigma (tt / ss_cold / ff_hot) against 30 mV; R1's spread (1.21 to
       1.47% over 24 samples) came from the thresholds of its 0.30/0.60 um
       inverters.
     - degrades
     - R1's inverters at 1.2/2.4 um, four times the gate area, with the
       resistors set to the drawn period (75.5 um in five legs); the
       tables refitted on the new extraction. R2 is kept after three
       recorded attempts (design note on the ring resize). ``make
       ring-spread``: R1 0.43 / 0.44 / 0.41%, R2 0.85 / 0.96 / 0.77% at
       1.20 V, 27 C.
     - ``model_fine_error_3sigma``: 4.58 / 10.01 / 14.15 mV (clean-clone
       CI run of commit fcb86aa); own row ``r1_period_spread``; the R2
       target of 0.50% stays in signoff/pending.
   * - M4
     - Global-process draws off the node line read up to 41 mV fine; the
       error followed the drift of a part's coordinate between trims at 0
       and 85 C, which comes from the spread of M's change over 0 to 85 C
       (0.085 at ss to 0.151 at ff).
     - degrades
     - The population bench and the sweep report print M's change at
       1.20 V from 0 to 85 C and the coordinate's drift of each part. On
       the committed tables before the resize, tt, ss, ff and tt_res_wcs
       read 0.126, 0.085, 0.151 and 0.134, drifts 0 to 0.25 node; after
       it, the training sweep of 17 parts reads 0.096 (ss) to 0.153 (ff),
       a spread of 0.057, and drifts up to 0.75 node (draw_4), since R1's
       resize does not touch M's temperature slope. Neither target (the
       spread halved, every drift within a quarter node) is met.
     - Population rows; the sweep report (``benches/population.py
       --sweep``); both targets listed in signoff/pending.
   * - FR1
     - A slower reference would break start-up within 20 ns, the
       slowest-period budget and the CPU budget.
     - blocks
     - The reference and every bench's stop time are unchanged; R1 holds
       its drawn period (5.12 against 5.15 ns divided at tt, 1.20 V,
       27 C).
     - Start-up row (9.54 ns worst, ss_cold, 1.08 V), ring-ratio rows.
   * - FR5
     - The three-sigma row read the committed spread file, which nothing
       in CI ties to the rings, so R1 taken back to its old sizes would
       pass.
     - blocks
     - Own row ``r1_period_spread`` (8 samples of the rings bench at tt,
       1.20 V, 27 C, at most 1.0%; 0.36% on the drawn ring); the spread
       file records a digest of each ring's netlist and the model bench
       refuses a file whose rings differ from those it simulates.
     - Planted fault ``r1_narrow_inverters`` (1.07% on a patched copy);
       tests ``test_spread_file_records_its_rings_and_refuses_others``
       and ``test_spread_generator_refuses_samples_of_other_rings``.
   * - L1
     - Halving a spread at the worst corner was estimated to take about
       five times the gate area.
     - margin
     - Four times on R1 gave 0.41 to 0.44% against 1.21 to 1.47%, more
       than halved, since the wider gates also load each node more and
       the resistor part of the delay grows.
     - ``make ring-spread`` (model/ring_spread.csv).
   * - L2
     - A wider channel drops more across its header, which no row
       measured.
     - margin
     - Own row ``header_drop`` at every corner, the largest of VMON less
       each headed rail over the power bench's window; the 30 um header
       read 20.6 mV at ff_hot with the old R1, so the header is 60 um.
       12.6 mV worst after the resize; standby 177 nA at ff_hot.
     - Own row ``header_drop``; ``standby_current`` and
       ``standby_current_mismatch``.
   * - L3
     - Wider R2 devices at the same length make R2 faster than the 2.5 ns
       ring clock at ff, 1.32 V, 0 C.
     - margin
     - R2 is not resized; the multi-finger attempt ran 2.251 ns there and
       was not kept (design note on the ring resize).
     - ``divided_period_range``, ``divided_period_model`` and
       ``divided_period_mismatch``.
   * - L5
     - R1 and R2 both cross 2:1 against the reference, and no bench ran
       the rings on a shared supply and ground impedance.
     - margin
     - benches/pulling.sp runs the three channels on 5 ohm and 1 nH in
       VMON and VSS against ideal rails at the same mean pin voltage,
       before the refit, at the points where each ring comes nearest 2:1:
       0.63 count for R1 (tt, 1.32 V, 27 C) and 0.26 for R2 (ss_cold,
       1.08 V, 85 C); all 15 points of the three corners read at most
       0.63 count.
     - Own rows ``pulling_r1`` and ``pulling_r2``, at most 1 count.
   * - L7
     - ss with res_bcs and ff with res_wcs calibrate at the end nodes,
       which no member reached: 42 mV fine.
     - blocks
     - Members past both end nodes, lighter node smoothing.
     - ``population_corner_crossing_fine_error``, ``_fast_error``,
       ``_fast_trim_error``.
