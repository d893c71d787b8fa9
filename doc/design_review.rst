Design review table
===================

The plan was reviewed before any design work, and each finding below was fixed in the plan or in the
locked specification. This table tracks where each fix lands in the project and which test or run
covers it. Where the covering test does not exist yet, the column names the step of the plan's order
of work in which it lands. Figures in the failing cases are those of the review's single-device kit
runs, not of our own runs. Findings 17 to 21 come from a later review of the bias, the amplitude
control and the start-up, which worked from the core's schematic studies.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A VBE/R bias sized for 1.44 mA at tt gives 1.05 mA at ss_125C_1v62 and 1.87 mA at
       ff_n40C_1v98. ngspice drops the temperature coefficient of the res_xhigh_po body, and the
       resistor's process spread multiplies the VBE drift.
     - high
     - A PTAT leg from a 1:8 pnp pair flattens the drift, and a bounded amplitude control takes up the
       remaining spread. The hand analysis takes every device figure from kit runs.
     - tests/test_analysis_bias.py::test_vbe_r_alone_spreads_far_more_than_the_sum (operating points
       of the kit's pnp and resistor at three corners, with and without the body's drift). The drawn
       bias (the study "Reference current of the bias", make study-bias-reference) gives 0.712, 0.706
       and 0.767 mA at tt, ss and ff in ngspice, 1.09 times from ss to ff, each inside the window
       that the hand analysis leaves for the amplitude control, and its VBE/R and PTAT parts agree
       with the analysis's loop of the same devices within 1 %. Step 8 (startup core_ma at ff,
       swing_vpp at ss on the tile) is not built yet.
   * - 2
     - Tank Q at ss is about 11, not 14. The default cap_var_lvt unit has Q near 3 at 2.44 GHz.
     - high
     - Tank Q budgeted at 11, varactor built from the shortest units (w = 1 um, l = 0.18 um), loss
       ledger built from kit AC runs of the varactor, the pair and the switch at every corner.
     - The varactor_ac and mim_ac benches at three corners,
       tests/test_analysis_tank.py::test_ledger_against_an_ac_run_of_the_reduced_netlists (the ledger
       at ss against an AC run of the reduced primitives) and
       tests/test_analysis_core.py::test_pair_output_resistance_at_ss_meets_the_plan, a listed miss
       (1.36 kohm at ss against the plan's 1.7 kohm).
   * - 3
     - The tuning range at code 3 is 6.5 to 7.6 %, so neighbouring codes overlap by less than the
       band at ss.
     - high
     - Varactor change sized at code 3 at ss (about 0.6 pF), overlap at least the band plus margin,
       code-0 residue of the switches budgeted.
     - tests/test_analysis_tank.py::test_finding_3_code_3_is_least_and_short_at_ss and the least-code
       picks in both orders, and the study "Tuning curves of the VCO core" on the schematic, where code
       3 is least at every corner (10.88 % at ss with varactor_w2_u1536). The tune bench of signoff
       lands in step 7.
   * - 4
     - Start-up was measured at VDD/2, where the varactor loss is lowest, and not at the lossy end.
     - medium
     - The startup rows run at 2400 MHz and 2480 MHz (target_mhz of the locked specification), and the
       varactors are AC coupled with their own bias.
     - The study "Start-up of the VCO core" runs one code at 2400 and 2480 MHz at the three corners on
       the schematic, with AC-coupled varactors. The startup rows of signoff land in steps 7 and 8.
   * - 5
     - A C-only extraction hides the tank's wiring resistance, which costs 0.45 mS for a 0.25 ohm
       differential feed.
     - high
     - The tile is extracted with "rc", proved first on the varactor and MIM primitives. The trunk is
       budgeted at 0.1 ohm. A 'tool:' row and our own extraction stand in if Magic fails.
     - Step 3 (resistance extraction of the varactor and MIM arrays) and step 8 (startup on "c" and
       "rc" netlists, compared with the hand-calculated loss).
   * - 6
     - A 1 mV initial condition decays to 2.4 uV in 17 ns, before the core is biased, so growth starts
       from round-off.
     - high
     - A lasting seed at TANKP and TANKN (3 uA at the band centre, or a fixed-seed trrandom source),
       stated in the bench and the datasheet.
     - The study "Start-up of the VCO core": a ten times larger seed moves the time to half swing by
       about ln(10) growth time constants, and the run without a seed is kept as a documented case.
       The core's bench seeds the tank with fixed-seed noise, because a sine seed beats with the
       oscillation at the band edges.
   * - 7
     - The zero-current state of the bias loop is a DC solution, so a bench can report a band or a
       settling time for a core that is not running.
     - high
     - Every EN-high bench starts from an EN edge or proves its tail current. The measurement prints
       no value for a dead, decaying, small or still-growing oscillation.
     - tests/test_measure.py (a flat zero, a 2.4 ns decaying ring, a 0.3 Vpp final swing, a run still
       growing at its end and a frequency still drifting). Every core bench starts from an EN edge.
       The operating point at EN high checked against the settled transient is not done yet.
   * - 8
     - nMOS VGS plus pMOS VSG is 1.75 V at ss, -40 C and 1.62 V with regular-threshold devices, so the
       tail cannot saturate at that crossing.
     - medium
     - The core uses nfet_01v8_lvt and pfet_01v8_lvt. The pair primitive takes the flavour as a
       parameter, and one medium pair of each lvt flavour is signed off now.
     - tests/test_pair.py::test_lvt_flavour_draws_the_lvt_implant, the gneg_nfet_lvt_f4 and
       gneg_pfet_lvt_f4 rows of signoff/primitives.toml,
       tests/test_analysis_core.py::test_regular_devices_need_more_headroom_than_lvt_at_the_crossing
       and ::test_lvt_headroom_matches_an_operating_point_of_the_stack. The bias runs the crossing
       in the study "Reference current of the bias": its op-amp keeps +0.142 V of input margin at ss,
       -40 C, 1.62 V and +0.125 V at ff, 125 C, 1.62 V. The core's crossing run lands in step 9.
   * - 9
     - A pending list that copied the locked fault rows before any [[fault]] entry existed failed
       the faults check.
     - medium
     - Our signoff/pending carries only rows under which something fails now, plus nemo: rows for
       parts not built. Fault rows are absent until their entries exist.
     - The whole ``signoff run signoff/primitives.toml`` in ``.ci/run`` at every landing.
   * - 10
     - Forty-three 430 ns start-up runs at a 5 ps step cost 24 to 170 core-minutes against 25.
     - high
     - CI runs 10 mismatch samples at one band edge, the 40-sample run is a study, one extracted
       start-up run must cost at most 90 core-seconds, and phase noise comes from the jitter of
       about 1000 cycles.
     - Step 8 (timed extracted start-up run at tt, and CI printing its wall time against the plan's
       budget).
   * - 11
     - Quartering the pair cuts gm by only about 27 % in moderate inversion, so start-up may still
       pass at ss.
     - medium
     - The pair_quartered fault is run on the schematic at three corners first, and its entry names
       the row that really fails. A miss is listed. The gm margin is not weakened.
     - The study "Circuit faults of the VCO core" (the fault on the schematic at three corners) and
       step 8 (signoff's fault check on the tile).
   * - 12
     - At ss and 2400 MHz the inductor gives 413 ohm and 0.1 ohm of tank wiring 5.3 kohm, so with the
       primitives' figures the tank is near 217 ohm and 1.2 Vpp needs 2.17 mA. A fixed 1.35 Vpp loop
       target breaks the current row at tt.
     - high
     - The ledger is written at 2400 and 2480 MHz with the inductor's Q at each and the wiring line.
       The sizing must reach 235 ohm at ss and 2400 MHz and aims at 248 ohm, and the loop target comes
       from the ledger.
     - tests/test_analysis_tank.py::test_ledger_against_an_ac_run_of_the_reduced_netlists and the
       floor cases at 234 and 236 ohm. The analysis (``make analysis``) does not reach the floor with
       pairs sized for a start-up margin of 2.5 (214.9 ohm), and says so.
   * - 13
     - The range row and the current row cannot both be met with the primitives as first drawn: a
       varactor of 1.1 pF Cmin gives 0.43 pF of change at ss, and sizing it for 0.6 pF takes the tank
       to 210 ohm.
     - high
     - Range and current are sized together, the varactor array is redrawn, its unit width is chosen
       from runs, and the bank is no larger than the code overlap needs.
     - tests/test_analysis_tank.py::test_finding_13_trial_set_holds_range_and_current_at_ss and
       ::test_finding_13_plan_set_misses_range_or_current, and the search of ``make analysis``. On
       the schematic, the study "Tuning curves of the VCO core" found 7.32 % at ss with 1 um units and
       10.88 % with the 2 um units of varactor_w2_u1536, which the core now uses.
   * - 14
     - The AC-coupled varactor bias settles in about 134 ns through 3 kohm per side, which does not
       fit the 70 ns slot of the start-up budget.
     - high
     - A switch across each bias resistor closed early in the run, or the nodes held at their running
       values while EN is low. The same for the bank's switched plates.
     - A one-shot from EN closes switches from VP and VN to VDD and from each plate to VSS. The study
       "Start-up of the VCO core" gives VP and VN within 1 mV about 3 ns after the one-shot falls. An
       off plate (BP0 at code 2) takes until 256 ns (tt) and 296 ns (ff) to come within 1 mV, which
       moves the frequency by less than the 0.1 % of settling.
   * - 15
     - Either extraction route can lose the tank's wiring resistance: an own netlist with no
       resistance added still matches the schematic and holds half of Magic's capacitance.
     - high
     - A test fails when the series resistance from a port to its farthest group is more than 30 %
       from a hand calculation, and the MIM arrays' rc netlists are reused.
     - tests/test_varactor_pex.py::test_a_netlist_without_wiring_resistance_fails_the_comparison and
       ::test_series_resistance_to_the_farthest_group_matches_the_buses, and the MIM form in
       tests/test_reduce.py. The tile's form lands in step 8.
   * - 16
     - About 2,000 varactor units each carry the model's behavioural sources, so an extracted
       start-up run could take several minutes.
     - medium
     - The tile is simulated on reduced netlists with parallel units merged as m=N, and the count of
       instances is an output of the sizing.
     - tests/test_analysis_cost.py (a timed slice of the reduced core and tank), the cost section of
       ``make analysis``, and the timed run of the study "Start-up of the VCO core" (59 s on one
       thread for 340 ns at tt).
   * - 17
     - At ff and 2400 MHz the tail is 2.8 to 3.1 mA before the amplitude loop acts, and the loop must
       take out about half of it. Cutting the tail from 2.99 to 1.44 mA lowers the tank's common mode
       by 67 mV. Varactor gates released before that keep the offset for their 11.5 us memory, a drift
       of 0.9 to 1.3 % (0.34 % at tt).
     - high
     - No slow node is released with an offset. The gate bias has no memory longer than the start-up
       window (finding 18), or a hold is released only after the amplitude loop has settled on its
       own error and the supply is valid (finding 20).
     - The core has no slow node on the varactor's gates any more (finding 18). The core start-up
       study prints the projected drift of every run. The tile start-up study with and without the
       amplitude loop (step 8) and the startup bench's drift_pct at every corner (step 9) are not
       run yet.
   * - 18
     - The hold sees the tank through 43.6 pF, so a hold resistance R loads the tank with 2R while its
       time constant is R times about 44.6 pF. At tt the swing reaches 90 % only at the one-shot's
       fall (141.8 against 141.3 ns), a 40 ns hold costs 14 to 18 % of swing, and at ss the held gate
       was still moving at 200 ns.
     - high
     - No hold and release is relied on. The gates' DC level follows the tank's common mode through a
       path with no memory longer than the window (a level-shifted common mode, or DC coupling), or
       the coupling capacitors shrink until a fast hold costs under 2 % of swing, with the range and
       band rows run again.
     - The study "Gate bias of the varactor" (make study-gate-bias), whose runs chose DC coupling with
       a common-mode lift, so that nothing is held or released. The core start-up study (make
       study-core-startup) gives the time at which the swing reaches 90 % of final beside settle_ns.
       The startup bench on the tile (step 9) is not run yet.
   * - 19
     - A gate's only DC path is its 258 kohm to VDD, so in a long burst its cycle average settles at
       VDD. The core runs end with VP 17.2 to 26 mV below VDD, a drift of 0.21 to 0.40 % after the
       window. Only about a fifth of it has happened by 3 us, so second-review case 2 passes while
       the true error is two to four times the limit.
     - high
     - The startup bench prints a projected drift (each slow node's cycle average over the last
       20 ns, less its DC equilibrium, times the frequency's sensitivity to it), held under 0.05 % by
       a row of the project's own. The long run of case 2 lasts at least three time constants of the
       slowest node.
     - The projected drift of nemo_tiles.measure (projected_drift) and its tests, one of them a
       synthetic run whose drift is known; the core start-up study's drift_pct of every run; and the
       study "Final frequency of the VCO core" (make study-core-settling), which runs second-review
       case 2 for 3 us once per corner and compares the projection with a long run's real drift on
       a core whose gates settle in about 130 ns. The startup bench's figure on the tile (step 9)
       is not run yet.
   * - 20
     - At tt with VDD ramped from 0 to 1.8 V in 1 us and EN high, a condition on the tail is met about
       780 ns into the ramp. The gates then follow VDD only over 11.5 us, so at 1 us VP is about
       0.4 V low and code 2 runs about 6.8 % high. A shallow dip that leaves the reference above
       10 % never re-arms a hold.
     - high
     - The gate bias follows the supply and the tank without memory (finding 18), or a hold's release
       also waits for a valid and settled supply. The ramp and a shallow and a deep dip are startup
       rows of the project's own at tt and ff.
     - The core's VDD ramp and shallow dip at tt and ff with an ideal reference, in the study "Final
       frequency of the VCO core". The ramp and both dips as startup rows of the project's own at tt
       and ff on the tile (step 9) are not run yet.
   * - 21
     - The PTAT leg has its own zero-current state. With the VBE/R loop running and the PTAT loop at
       zero the reference is 77 % of final at ss (85 % at tt, 89 % at ff), far above a 10 %
       threshold, and with the reference sized at ss the tail is 1.47 mA and the swing 1.05 Vpp. At
       tt the amplitude loop still regulates, so the 10 samples at tt cannot show it.
     - high
     - The start-up senses each loop that has a zero state and injects into it, fading as that
       loop's own current reaches its running value.
     - The bias is a current-mode reference, so one equality sets both parts and there is one loop
       to sense. The study "Start-up of the bias" (make study-bias-startup) starts it from its
       zero-current state forced by .ic at tt, ss and ff, printing the PTAT resistor's voltage from its
       inner net (55.8, 74.9 and 43.2 mV at the end), and it reaches 1 % of final in 56.2, 80.5 and
       44.0 ns.
   * - 22
     - At -40 C and 1.98 V the loop's undershoot crossed the start-up threshold, fired the injector
       again and the reference relaxed.
     - high
     - SU drives the injector, whose pull fades as the current rises.
     - The study "Start-up of the bias".

Second review
-------------

A second review of the plan and the specification found the cases below by reading only. Each held
for the plan as written. The tile is not built, so only the MIM part of case 2 could be simulated. Each rule is now
part of the tile's description (the VCO tile note in these docs), and each stays open under the
nemo:block:vco row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - No bench looks at OUTP and OUTN and their load is open, so late or flat outputs pass every
       row while the tank meets its limits.
     - 100 fF on each output in every EN-high bench, and no startup value unless the outputs reach
       0.6 Vpp differential at the tank frequency within 300 ns.
     - The study "Start-up of the VCO core" reports OUTP minus OUTN with its 0.6 Vpp condition (least
       0.613 Vpp, at ss). The row of the project's own configuration lands with the tile's benches.
   * - 2
     - A frequency still drifting at the run's end counts as final, so settling can pass with ten
       times the allowed error. A floating MIM plate behind an off switch is a likely cause.
     - Each switched plate biased through res_xhigh_po (about 12 kohm, so it settles in about 10 ns),
       the projected drift on every start-up run, and a run once per corner outside CI of at least
       three time constants of the slowest node that sets the frequency and at least 3 us, whose
       final frequency must agree with the short run's within 0.05 %. The MIM cause was
       simulated on mim_array_u4 (``make study-mim-plate``, report in the MIM plate study). The
       plates follow the common-mode edge at once and then hold, so the capacitance moves by at
       most 0.05 fF from 330 ns to 990 ns (0.0004 % of frequency) and a second burst differs
       from the first by under 0.9 fF. The slow leak at ss (1.1 mV/us on the plate) would reach
       0.1 % only in a burst of about 60 us, by linear extrapolation.
     - The MIM plate study (run once, not in CI), and the study "Final frequency of the VCO core"
       (make study-core-settling), which runs the core's 2400 MHz start-up point for 3 us at each
       corner. The tile's long runs (step 9) are not built yet.
   * - 3
     - A start-up circuit built as a one-shot on the EN edge leaves the tile dead when EN is high
       while VDD ramps, or after a supply dip.
     - Start-up by level: while EN is high it pulls on any loop of the bias with a zero-current
       state, fading as that loop reaches its running current. The core itself holds nothing at
       wake. One run ramps VDD with EN high, and one dips it during a burst.
     - The core's ramp and dip with an ideal reference at tt and ff, in the study "Final frequency
       of the VCO core". The bias's start-up acts on the branch current's level; the study "Start-up
       of the bias" runs the EN edge, the ramp with EN high, a shallow and a deep dip and the
       zero-current state at tt, ss and ff and at -40 C and 1.98 V, and each reaches 1 % of its final
       current and holds (at most 27.9 ns after VDD is valid on the ramp and 106.5 ns after the deep
       dip). Step 8 (the runs on the tile)
       is not built yet.
   * - 4
     - The startup search may pick a different coarse code for each band edge and never run the
       lossy end of the code that the band row promises.
     - One code for both targets. Where several codes hold the band, the one with the least swing
       at 2400 MHz, found on the schematic and named in the datasheet.
     - The study "Tuning curves of the VCO core" picks the band code (2 at tt and ff, 3 at ss) by the
       least swing at 2400 MHz, and the start-up study runs it at both edges. The pick at tt and ff
       is not firm (swings within 7 mVpp). Step 11 (datasheet) is not built yet.

Review of the core's landing
----------------------------

A review of the core as it landed compared the hand analysis and the tile note with the schematic
and its studies. The next steps size the amplitude control's target and the bias's reference from
the ledger, so each finding below was repaired before them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 1
     - The hand analysis still sized an earlier design (2496 varactor units of 1 um, no coupling
       capacitors), and its swing was 1.29 to 1.47 times under the schematic's. It asked 2.106 to
       2.330 mA for 1.2 Vpp where the swing study found 1.188 to 1.671 mA.
     - The ledger reads the core's netlist and drives each of its parts (the pairs with the tail, the
       varactor array with its coupling and bias, the bank with its switches, the buffer) by a
       differential sine at the operating point, so every line is a describing function of the
       drawn part. The report is written for the design as drawn.
     - tests/test_analysis_report.py::test_ledger_predicts_the_schematic_at_tt (swing at the start-up
       study's 2400 MHz point and the current for 1.2 Vpp, within 10 %), and the section against the
       schematic in ``make analysis`` at all three corners (swing within 2.5 %, current within 4 %,
       least range within 1.1 %).
   * - 2
     - The ledger counted the pairs' small-signal output conductance as a tank loss (1251 ohm at
       ss). In the drawn core the pairs switch, and they deliver 8 to 12 % more fundamental current
       than an ideal switch of the tail current.
     - The pair's line is its driven fundamental less that of an ideal switch, a negative resistance
       near -2.7 kohm, so the amplitude is (4/pi) I R of the ledger.
     - tests/test_analysis_drawn.py (the pair's line for an ideal, a stronger and a weaker pair, the
       balance of a current-limited stand-in core), and the comparison of finding 1.
   * - 3
     - The tile note gave the coupling capacitors as 12 units of 30 um (21.8 pF). The schematic has
       24 units a side (43.6 pF at tt). The note also gave the one-shot's resistor and pulse of an
       earlier drawing.
     - The note gives 24 units and 43.6 pF a side, 287 kohm and about 141 ns for the one-shot, and
       about 12 us for the gates' time constant. The analysis's sizing table is written from the
       netlist.
     - An AC and operating-point run at tt of each instance that the note quotes, as netlisted (run
       once, not kept as a test). The report's sizing table cannot differ from the netlist.
   * - 4
     - The kit's cap_mim_m3_1 model has no bottom plate, so the schematic misses the coupling
       capacitors' met3 plate to substrate, which sits on the varactor's gates (VP and VN) and holds
       391 fF a side at tt.
     - The ledger carries the plates from Magic's technology file (met3 over substrate, area and
       perimeter at the capacitor corner) as a part of their own, beside the schematic's figures.
     - tests/test_analysis_drawn.py::test_bottom_plate_against_a_hand_calculation and the plate
       section of ``make analysis``, where the least range at ss falls from 10.82 % to 9.85 %. The
       extracted tile is not built yet.
   * - 5
     - nemo_tiles.analysis imported nemo_tiles.studies (the resistor's temperature factor and
       ngspice's run statistics), so the library's layers no longer ran one way.
     - Both moved below both, beside the resistor figures and the ngspice runner.
     - tests/test_layers.py, which reads every import of the analysis modules.
   * - 6
     - A case of the ideal-element check imitated xschem's sch_path line with a path of one machine.
     - The case gives the path relative to the project.
     - tests/test_ideal.py.
