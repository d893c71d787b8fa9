Design review table
===================

The plan was reviewed before any design work, and each finding below was fixed in the plan or in the
locked specification. This table tracks where each fix lands in the project and which test or run
covers it. Where the covering test does not exist yet, the column names the step of the plan's order
of work in which it lands. Figures in the failing cases are those of the review's single-device kit
runs, not of our own runs.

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
     - Step 5 (analysis test against ngspice operating points at three corners) and step 8 (startup
       core_ma at ff, swing_vpp at ss). The pnp array and resistor primitives land in step 4.
   * - 2
     - Tank Q at ss is about 11, not 14. The default cap_var_lvt unit has Q near 3 at 2.44 GHz.
     - high
     - Tank Q budgeted at 11, varactor built from the shortest units (w = 1 um, l = 0.18 um), loss
       ledger built from kit AC runs of the varactor, the pair and the switch at every corner.
     - Step 3 (AC bench of the varactor and MIM arrays at three corners) and step 6 (AC bench of the
       tank at ss compared with the analysis).
   * - 3
     - The tuning range at code 3 is 6.5 to 7.6 %, so neighbouring codes overlap by less than the
       band at ss.
     - high
     - Varactor change sized at code 3 at ss (about 0.6 pF), overlap at least the band plus margin,
       code-0 residue of the switches budgeted.
     - Step 6 (tune bench range at ss) and step 5 (analysis test that picks the least code, values
       in both orders).
   * - 4
     - Start-up was measured at VDD/2, where the varactor loss is lowest, and not at the lossy end.
     - medium
     - The startup rows run at 2400 MHz and 2480 MHz (target_mhz of the locked specification), and the
       varactors are AC coupled with their own bias.
     - Step 6 and step 8 (startup rows at both band edges and three corners).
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
     - Step 6 (startup case with a ten times larger seed, and a no-seed run kept as a documented
       case).
   * - 7
     - The zero-current state of the bias loop is a DC solution, so a bench can report a band or a
       settling time for a core that is not running.
     - high
     - Every EN-high bench starts from an EN edge or proves its tail current. The measurement prints
       no value for a dead, decaying, small or still-growing oscillation.
     - Step 6 (post-processing cases for a flat zero, a 2.4 ns decaying ring, a 0.3 Vpp final swing
       and a run still growing at its end, and an operating point at EN high checked against the
       settled transient).
   * - 8
     - nMOS VGS plus pMOS VSG is 1.75 V at ss, -40 C and 1.62 V with regular-threshold devices, so the
       tail cannot saturate at that crossing.
     - medium
     - The core uses nfet_01v8_lvt and pfet_01v8_lvt. The pair primitive takes the flavour as a
       parameter, and one medium pair of each lvt flavour is signed off now.
     - tests/test_pair.py::test_lvt_flavour_draws_the_lvt_implant, the gneg_nfet_lvt_f4 and
       gneg_pfet_lvt_f4 rows of signoff/primitives.toml. The headroom analysis lands in step 5 and
       the crossing run in step 9.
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
     - Step 6 (schematic run of the fault) and step 8 (signoff's fault check on the tile).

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
     - Step 6 (startup bench with the output condition, kept as a row of the project's own
       configuration). Not built yet.
   * - 2
     - A frequency still drifting at the run's end counts as final, so settling can pass with ten
       times the allowed error. A floating MIM plate behind an off switch is a likely cause.
     - Each switched plate biased through res_xhigh_po, and a 3 us run once per corner outside CI
       whose final frequency must agree with the short run within 0.1 %. The MIM cause was
       simulated on mim_array_u4 (``make study-mim-plate``, report in the MIM plate study). The
       plates follow the common-mode edge at once and then hold, so the capacitance moves by at
       most 0.05 fF from 330 ns to 990 ns (0.0004 % of frequency) and a second burst differs
       from the first by under 0.9 fF. The slow leak at ss (1.1 mV/us on the plate) would reach
       0.1 % only in a burst of about 60 us, by linear extrapolation.
     - The MIM plate study (run once, not in CI). Step 4 (resistor primitive), step 6 (plate bias
       in the schematic) and step 9 (long runs of the tile). The tile part is not built yet.
   * - 3
     - A start-up circuit built as a one-shot on the EN edge leaves the tile dead when EN is high
       while VDD ramps, or after a supply dip.
     - Start-up by level: it pulls while EN is high and the reference current is under 10 % of
       final. One run ramps VDD with EN high.
     - Step 7 (bias with its start-up circuit) and step 8 (the VDD ramp run on the tile). Not built
       yet.
   * - 4
     - The startup search may pick a different coarse code for each band edge and never run the
       lossy end of the code that the band row promises.
     - One code for both targets. Where several codes hold the band, the one with the least swing
       at 2400 MHz, found on the schematic and named in the datasheet.
     - Step 6 (startup search) and step 11 (datasheet). Not built yet.
