ALSIS design review
===================

severity: BR and LR as graded in the design review of the ALSIS plan (serious, moderate) or by the kind it names; DR, FC and the second review's cases by what the case would fail: serious a binding row of the specification, moderate a project budget or a mode, minor style and documents.

.. list-table::
   :header-rows: 1
   :widths: 12 25 8 24 31

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-0 fixed Vstack cancels nothing
     - with Vstack fixed the bank's V_DS at the trip is Vstack whatever VDD is, so the bank's and
       the ring's supply slopes add and no stack code cancels them: supply_error fails.
     - serious
     - reference whose sink current rises with VDD; the stack code selects Vstack′ against the law
       x + S_f·V_D·(1 − x).
     - ``ref_vstack`` (Vstack′ per code), ``conversion`` (supply_error). Clean-clone CI of 52562b9:
       supply_error 0.5987 / 0.6192 / 0.5922 °C at tt / ss / ff (≤ 2.5); the trims' conversions move
       the count's net supply slope through zero at tt, ss, ff and, in ``cross``, at sf and fs.
   * - DR-1 error budget after trim did not close
     - a die trimmed at 256 counts has 7..13 counts at 70 °C, 1.2..1.8 °C a count; with the fit
       through the trim point the worst sum reached −5.6..−6.5 °C: trim_error fails.
     - serious
     - count rounds (reset released on a falling CLK edge); step 3 takes B and δ from the B table,
       A from the measured count, ln A = ln N27 + B·(27 + δ); the table's B and δ minimise each
       die's total error.
     - ``logic`` (counting rule); ``model`` (each error term, tt, ss, ff). Clean-clone CI of 52562b9: trim_error
       3.054 / 2.785 / 3.442 °C (≤ 5); curvature 2.442 / 2.164 / 2.385, interpolation 0.613 / 0.402 /
       0.559, supply 1.151 / 1.570 / 1.396, quantisation 0.367 / 0.459 / 0.226, noise (3 σ) 0.0115 /
       0.0102 / 0.013 °C. Stretch trim_error_3c misses at tt and ff (pending ``trim-error-3c``).
   * - DR-2 synchroniser counts the model did not see
     - counting until the synchronised cmp rises adds about 2 counts, +20 % at 70 °C, about 2 °C
       cold with the curvature's sign: added to trim_error.
     - serious
     - counter enable passes through the same two flops as cmp; the model counts as the RTL does.
     - ``logic`` (counting rule) and fault ``counter_enable_undelayed`` (fails logic_failures);
       ``conversion`` (model_count_diff as row trip_count_match, and model_conversion_match, at the
       trimmed codes, 1.8 V). Clean-clone CI of 52562b9: logic_failures 0, the fault caught; trip_count_match 14 / 1 / 0
       counts at 0 / 27 / 70 °C at tt (stretch, ≤ 1), open at 0 °C, where model_conversion_match reads
       0.0499 °C (≤ 0.5): the ring's period integrated to about 0.3 % (pending
       ``trip-count-match-0C``; ALSIS design failures, "Model and conversion counts differ by 16 at
       0 C").
   * - DR-3 model's C was the MIM alone
     - VC also carries the bank's drain junctions and overlap and the comparator's gate, 7..35 %
       of the MIM and nonlinear, so the modelled trip time is short: trip_agreement fails.
     - serious
     - model integrates C_VC(u)/I_bank(u), C_VC swept on the sensing cell loaded by the
       comparator; idle segments cut from VC.
     - ``trip`` (trip_agreement at 0, 27, 70 °C); ``sense_cvc`` (sense_idle_load, ≤ 10 %).
       Clean-clone CI of 52562b9: trip_agreement 0.0094 / 0.001 / 0.045 % at 0 / 27 / 70 °C (≤ 3); sense_idle_load 6.248 /
       5.595 / 7.247 % at tt / ss / ff.
   * - DR-4 overflow margin at ss, 0 °C, 1.62 V overstated
     - the cold ratio is e^(29.7·B), not the tangent estimate; with the ring's cold speed-up,
       supply residual and latency a die trimmed near 512 reaches about 8100 of 8191: no_overflow
       fails.
     - serious
     - cold ratio N(0 °C, 1.62 V)/N(27 °C, 1.8 V) budgeted ≤ 14, B ≤ 0.085 /K at ss.
     - ``conversion`` (cold_ratio, no_overflow, every corner); ``cross`` at sf and fs. Clean-clone CI of 52562b9:
       cold_ratio 10.12 / 13.05 / 7.432 at tt / ss / ff (≤ 14), no overflow; sf 16.18 (7183 counts, no
       overflow; pending ``cross-cold-ratio-sf``), fs 6.136.
   * - DR-5 ring supply slope underrated
     - a long-channel ring has S_f of 1..2 /V, not 0.5 /V, so Vstack′ must reach 0.4..1.0 V/V:
       supply_error fails.
     - serious
     - nfet-limited ring, short-L bank, sink near-exponential in VDD; S_f and V_D measured before
       the reference was sized.
     - ``ring_f`` (S_f), ``sense_ibank`` (V_D), ``ref_vstack`` (Vstack′ per code) at tt, ss,
       ff. Clean-clone CI of 52562b9, ring drawn and extracted: ring_sf 1.186 / 1.579 / 0.922 /V, sense_vd 0.458 / 0.543 /
       0.412 V; compensated by the stack code (DR-0).
   * - DR-6 slow ring edges clocked the cells
     - 20..200 ns edges make each flop's clock inverter crowbar (about 20 µA for 30 flops at
       1 MHz), hidden by d_cosim's ideal edges: supply_current fails.
     - serious
     - edge-restoring output stage in alsis_ring.
     - ``edges`` (ss, 0 °C, 1.62 V: the extracted ring's CLK loaded by the flops' clock pins,
       replayed into the logic as kit cells, every edge counted); ``ring_f`` (CLK edges, every
       corner); ``supply``. Clean-clone CI of 52562b9: edges_missed 0 (20 of 20), CLK rise at the flops' pins 1.869 ns;
       ring_clk_rise 0.874 / 1.279 / 0.727 ns, ring_clk_fall 0.528 / 0.655 / 0.430 ns (≤ 2). No bench
       clocks the kit-cell logic from the ring in one run (ALSIS design failures, "Gate-level logic did
       not convert in SPICE").
   * - DR-7 ring and logic current
     - 9 stages at 5 MHz draw about 5.7 µA, plus 0.42 µA/MHz of flops: supply_current fails.
     - serious
     - ring at 0.3..1 MHz, stages sized.
     - ``supply`` (analog core in a conversion plus the logic as kit cells at the ring's
       period); each block bench's current. Clean-clone CI of 52562b9: supply_current 2.858 µA at tt (≤ 6.7); ring_idd
       1.733 µA; ring_f_mhz 0.4746 / 0.3195 / 0.629. The logic's part read −0.077 µA, a negative
       current that does not converge in the time step (pending ``supply-logic-current``; ALSIS design
       failures, "Negative logic current in the supply bench").
   * - DR-8 asynchronous start with no synchroniser
     - a start shorter than the ring's wake-up, or released near a CLK edge, drops en_ring or
       leaves it metastable: no done, or a ring that never stops.
     - moderate
     - request flop clocked by start and held clear while busy; en_ring = request OR busy; 2-flop
       synchroniser; done and overflow gated by NOT request.
     - ``logic`` (short start, start held past done twice in a row, start mid-conversion, start
       at reset release, done falling with start), RTL and synthesised netlist; ``flow`` (routed
       netlist). Clean-clone CI of 52562b9: logic_failures 0, logic_gates_failures 0, flow_routed_failures 0 of 609.
   * - DR-9 stop by count unbounded when nothing counts
     - a dead ring or a missed start never reaches done; a fixed tstop cuts an ss, 0 °C
       conversion early, and a runner reading the count at the end reports a plausible count.
     - moderate
     - runner measures the ring period, stops at 1.2·(N_settle + 8192) periods, classifies done,
       overflow or failed; a failed run exits non-zero with no figure; the trip transient is
       bounded at twice the model's trip time.
     - fault ``comparator_never_trips``: the comparator dead alike in its schematic and drawing,
       rebuilt and extracted, ``trip`` at tt, 70 °C must end "no trip". Clean-clone CI of 52562b9: caught.
   * - DR-10 B table judged on its own corners
     - trim_error at tt, ss, ff reads table points exactly, so interpolation is never exercised;
       a stack-code step shifts ln N27 by 0.1..0.2 and maps a die to a wrong B.
     - serious
     - table of tt, ss, ff, sf, fs built from the model bench's entries; trim_error read with the
       corner's own entry left out; CI rebuilds each entry and compares. Keyed on the count
       referred to unit width only: referred to the stack code too, it predicted B worse (ff
       −2.58 % against −0.74 %).
     - ``model`` (btable_b_error, btable_current, tt, ss, ff); the model bench in
       ``signoff/alsis_cross.toml`` (cross_btable_current, sf, fs); fault ``btable_typical_b`` (the
       model bench at ff must miss trim_error). Clean-clone CI of 52562b9: B error −0.216 / −1.087 / −0.703 % (±4),
       btable_current 0 at tt, ss, ff, cross_btable_current 0 at sf, fs; the fault caught (8.55 °C at
       ff).
   * - DR-11 simulation cost
     - about 80,000 ring cycles over three corners for the conversion bench, one after another,
       near CI's 120 minutes.
     - moderate
     - conversions side by side, workers ≤ cores/3, one single-thread ngspice each.
     - CI's wall and CPU time, printed by ``.ci/run``. Clean-clone CI on 8 cores: b28afb1 (first
       cut, schematics) 28 min; 0bd8bf5 (three blocks extracted, cross corners, mismatch) 67 min;
       eae9ff5 93 min; 52562b9 (all four blocks extracted, the CI work of LR-3) 23 min and 182.3
       CPU-minutes. Continued in LR-3 and BR-8.
   * - second review, case 1: start held past done
     - a state machine that arms on start seen low never sees a start falling after done (ring
       stopped): the next start wakes the ring, no conversion runs, done stays high over the old
       count.
     - moderate
     - request flop clocked by start and held clear while busy: only a rising start after busy
       falls sets it, with no "seen low" state.
     - ``logic``: two conversions in a row with start held past done, the second runs; start
       held high does not restart. Clean-clone CI of 52562b9: logic_failures 0, logic_gates_failures 0.
   * - second review, case 2: done high after a new start
     - done cleared only after the request passed two synchroniser flops, microseconds at the
       slowest ring: a host polling done just after start reads the old count as new.
     - moderate
     - done and overflow gated with NOT request, so both fall with start before any clock edge;
       their flops cleared on the edge that sets busy.
     - ``logic``: done and overflow fall with start before any clock edge; a start that stays low
       leaves done high. Same run as case 1.
   * - FC-1 logic bench hangs with TERM unset or dumb
     - a clean clone's ``.ci/run`` with TERM=dumb ended SIGNOFF FAIL: the logic bench and its fault
       timed out (Yosys under a long TMPDIR, abc never returns).
     - serious
     - every Yosys call gets a short TMPDIR of its own under /tmp (``benches/logic.py``,
       ``rtl/logic.mk``), removed after the run.
     - ``.ci/run`` on a clean clone. TERM unset: green at 0bd8bf5, eae9ff5, f964c23 and
       52562b9. TERM=dumb, d4a48f6: logic bench and its fault passed. Clean clone of b3e7a60:
       ``make logic`` and ``signoff sim`` of ``logic`` passed with TERM unset, dumb and xterm (610
       and 609 checks, 0 failures). No whole ``.ci/run`` with TERM=xterm.
   * - FC-2 comparator wakes with a full-swing glitch
     - at tt, 27 °C, 1.8 V, CMP reaches 1.80 V about 1 µs after EN rises (X parked one Vgs below
       VDD, M5 off); the logic masks it, a slower corner or shorter settle would not.
     - moderate
     - X held at VSS while disabled (XM13; M5 fully on at wake); INP branch cut by its own switch
       XM16; second-stage sink switched apart (XM9).
     - ``comp_wake`` (CMP's highest level from EN rise to reset release, every corner),
       ``comp_current``. Clean-clone CI of 52562b9, comparator drawn and extracted: comp_wake 0.02909 / 0.08814 / 0.1917 %
       of VDD at tt / ss / ff (≤ 10); the first cut read 100.5 / 100.9 / 99.7 % on the same bench.
   * - FC-3 reference sink ratios as ``m`` copies
     - XNC and XK0..XK7 shared one mismatch draw, so no run sampled the ratio error that sets
       Vstack′ and the stack code's step.
     - moderate
     - one instance per sink unit (70 units), drawn as a common-centroid double column with
       dummies.
     - ``signoff/alsis_mismatch.toml`` (eight tt_mm dice, every sink unit its own instance, each
       die trimmed at 27 °C), ``ref_vstack``. Clean-clone CI of 52562b9: trimmed counts 322..373 (width 4, stack 4 on every
       die), supply error 0.434..0.620 °C (≤ 2.5). The other configurations take one instance a code
       (``layout/merged.mk``), outside the mismatch population.
   * - FC-4 headline error unmeasured
     - the first cut's counts leave ±2.0..2.4 °C of curvature, a floor of the exponential fit,
       and quantisation with supply residual add about 0.9 °C at ss: unless B is predicted within
       about ±4 %, trim_error fails.
     - serious
     - model bench printing each error term; the B table's key chosen by leave-one-out B error.
     - ``model`` at tt, ss, ff, each corner's own entry left out. Clean-clone CI of 52562b9: trim_error 3.054 / 2.785 /
       3.442 °C (≤ 5); the die's own best B and δ leave 2.972 / 2.525 / 2.835 °C.
   * - FC-5 "the lead" in configuration comments
     - comments said "a copy of the lead's lock" and "the lead includes this part file".
     - minor
     - comments say what each file is and what includes it.
     - no run: a text search of ``cells/``, ``benches/``, ``signoff/`` and ``dev/`` finds no "the
       lead".
   * - FC-6 trim ranges short of the cross corners
     - at sf the widest width code read 927 counts, out of 256..512, and its 0 °C conversion would
       overflow; at fs the narrowest read 228 and the top stack code left +7 %/V.
     - moderate
     - width code 0..10 on a two-device unit with a 0.8 pF MIM; stack span moved up one ratio step
       (3..17 units over 2).
     - ``cross`` in ``signoff/alsis_cross.toml`` at sf and fs (binding there:
       cross_trimmed_count). Clean-clone CI of 52562b9: fs width 0, stack 7, 332 counts, supply error 0.5555 °C, 2037
       counts at 0 °C, 1.62 V; sf width 9, stack 3, 444 counts, supply error 0.3407 °C, 7183 counts at
       0 °C, 1.62 V, no overflow, cold ratio 16.18 past DR-4's 14 (pending
       ``cross-cold-ratio-sf``). Cross corners SIGNOFF PASS.
   * - BR-1 VREF above the comparator's range
     - a weak-inversion stack diode keeps Vstack near 0.2..0.25 V, VREF about 1.40 V at 1.62 V:
       the pair has no V_DS and the decision falls to the inverter.
     - serious
     - top of the common-mode range budgeted (VDD − Vstack,min + 50 mV inside it at every corner,
       0 and 70 °C, both supply ends); pair V_DS ≥ 0.1 V at the trip. The stack diode stays in
       moderate inversion (Vstack 0.56 to 0.85 V over the codes).
     - ``icmr`` (rows icmr_upper, icmr_upper_margin at tt, ss, ff, 0 and 70 °C, 1.62 and 1.98 V)
       and ``conversion`` (row comp_vds_trip). Clean-clone CI of cce8780: least margin 0.142 V
       (≥ 0); least pair V_DS at the trip 0.199 V (≥ 0.1).
   * - BR-2 PTAT the wrong target for Vstack′
     - V_D/T runs 1.45 to 1.70 mV/K over 0..70 °C, so a PTAT Vstack′ leaves 0.65 °C at 70 °C; a
       weak-inversion diode over a subthreshold sink gives a Vstack′ constant in T that the stack
       code no longer moves.
     - serious
     - the reference redesigned: a divider below threshold (current ×5 from 0 to 70 °C) mirrored
       into a diode in moderate inversion, so Vstack′ rises with temperature as V_D does; the
       stack code sets the sink's units (36 + 10·code), which move the diode's inversion.
     - ``need`` (Vstack′ per code beside the need at 0, 27, 70 °C; row ref_need_match) and
       ``conversion`` (rows supply_error_cold, supply_error_hot). Clean-clone CI of cce8780: ref_need_match
       0.0064 / 0.0601 / 0.0334 V/V at tt / ss / ff (≤ 0.02: met at tt, pending at ss and ff); the
       supply change's ends at 0 and 70 °C within 0.35 °C (but ss at 70 °C, −1.55 °C on 12 and 13
       counts), and the 1.8 V count bows
       0.47 to 0.90 °C above them, so supply_error_cold 0.83 / 1.02 / 0.96 and supply_error_hot
       0.71 / 1.55 / 0.80 °C miss their 0.5 (pending; three attempts in ALSIS design failures,
       "Vstack' nearly constant in temperature").
   * - BR-3 hub–site supply difference
     - with the ring at the hub, 10 mV between hub and site costs 0.15..0.19 °C after trim: 30 mV
       of array-driven drop at a far site reads 0.5 °C low.
     - serious
     - one sensor supply pair, star-routed to hub and sites, carrying only the sensor's current;
       ≤ 5 mV budgeted, carried in the model as S_f·δ.
     - not built yet: a four-site deck with one site's supply offset by ±20 mV, count shift within
       10 % of the model's.
   * - BR-4 ±1.5 °C Arrhenius read-out does not close
     - a die with 14 counts at 70 °C sums 1.79 °C of curvature, quantisation, supply,
       interpolation and noise before any error in E; each 1 % of E adds 0.49 °C.
     - serious
     - the mode's row at ±2.0 °C with its own budget (supply residual ≤ 0.3 °C, E within ±0.5 %
       leave-one-out); a half-period bit toward ±1.5 °C.
     - ``model`` (rows trim_error_arrhenius ≤ 2.0, its ±1.5 stretch, btable_e_error, and each
       term), ``conversion`` and ``cross`` (reading_error_arrhenius on transistors), fault
       ``arrhenius_celsius``. Clean-clone CI of 797e4e6: 1.38 / 1.32 / 1.27 °C at tt / ss / ff
       (±1.5 met, no half-period bit needed); on transistors 1.31 / 1.29 / 1.25 °C and 1.05 /
       1.38 °C at sf / fs; E +1.71 / −1.20 / −0.44 % (±0.5 % missed at tt and ss, pending
       ``arr-e-error``); supply term 0.94..1.30 °C (0.3 missed, pending ``arr-supply``: the 1.8 V
       count's bow, BR-2). The mismatch population (``make readings``): 0.70..1.09 °C.
   * - BR-5 idle bank leaks
     - idle, VC = 0 and the bank sees u = VDD: about 70 nA at tt, 70 °C, code 4, 3.5× the 20 nA
       budget per idle site.
     - moderate
     - the logic parks seg at code 0 outside a conversion and applies the width code when busy
       rises, before the settle cycles.
     - ``logic`` (segment lines at reset, idle, settle, ramp, after done and overflow, on the RTL,
       the gates and the routed netlist) and ``conversion`` (row idle_current, a transient past
       done at tt, 70 °C). Clean-clone CI of cce8780: idle current 8.87 nA (≤ 20; 49.4 nA with the
       segments left at the width code, conversion bench before the change).
   * - BR-6 site latched at every start edge
     - a start with site = 2 while site 1 converts is ignored but latched: seg and the stack code
       switch mid-ramp and the hub waits on site 2's CMP until overflow.
     - moderate
     - site loaded when a request is accepted from idle, held with count_site until the next
       accepted start.
     - not built yet: ``logic`` cases of a start with another site during a conversion, at done
       and at rst_n release.
   * - BR-7 eight stack codes too coarse
     - 8 codes over 0.34 to 0.75..0.86 V/V leave 0.47..0.56 °C at 27 °C, over the 0.3 °C budget.
     - moderate
     - scode[3:0] and a four-line binary select bus; the sink's bits of 10, 20, 40, 80 units.
     - ``logic`` (all 16 codes on sel) and ``conversion`` (stretch row supply_error_fine). Clean-clone CI of cce8780:
       the net supply slope steps 6 to 8 %/V a code at tt; supply_error 0.86 / 0.89 / 0.79 °C at
       tt / ss / ff misses the 0.3 stretch, held by the 1.8 V count's bow (see BR-2), not by the
       step (pending ``supply-error-fine``).
   * - BR-8 CI time on 2 cores
     - 240 CPU-minutes on 2 cores is 120 min with both busy throughout, the limit itself, and
       one-core stages (flow, DRC, extraction) add to it.
     - moderate
     - ≤ 160 CPU-minutes in all, ≤ 15 min of one-core stages, workers from the CPU affinity with
       at least one.
     - CPU and wall time printed by ``.ci/run``. Clean-clone CI of 52562b9 on 8 cores: 23 min of wall time (aim
       30: met), 182.3 CPU-minutes (aim 160: missed, pending ``ci-time``), one-core stages about
       3 min (aim 15: met). On 2 cores the CPU time alone is 91 min of CI's 120. Clean-clone CI of cce8780, with the
       redesigned reference: 38 min of wall time and 284.0 CPU-minutes, both over their
       aims; clean-clone CI of 797e4e6 (mismatch on merged groups): 27 min (met) and 216.5
       CPU-minutes (pending ``ci-time``). No run on two cores (taskset) yet.
   * - LR-1 two faults missing
     - no layout fault and no circuit fault that moves a model figure, neither in
       ``signoff/pending``; the dead comparator runs on the schematic only.
     - reliability
     - a slip in a drawing script caught by that block's configuration; a sizing slip in a drawn
       block's schematic and script alike, remade by the fault's build, caught by a binding model
       row; the dead comparator made alike in schematic and drawing.
     - faults 5 of 5 caught in the clean-clone CI of 52562b9: ``ref_diode_on_source`` (lvs of
       ``signoff/alsis_ref.toml``), ``sense_mim_narrow`` (cross_btable_current at sf and fs),
       ``comparator_never_trips`` (``trip`` on the extracted comparator), ``counter_enable_undelayed``
       (logic_failures), ``btable_typical_b`` (trim_error at ff).
   * - LR-2 house style
     - cells and RTL open with summaries of ports and sequence; comments cite the plan and its
       review; reasons run to paragraphs; the README and a configuration speak of "this issue".
     - style
     - cells, RTL, drawing scripts, model, benches and configurations rewritten: short labels,
       short reasons beside devices; no citation of the plan, its review or issues. The datasheet
       rewritten as a reference manual (under 20 kB), design history kept in the design failures
       note, each entry what was seen, its cause and its fix.
     - a reading of the files; for the comments rewritten in cells, drawing scripts and model, the
       netlists with comments stripped, the rebuilt GDS (strmcmp) and the Python ASTs compared
       equal before and after. No run judges style.
   * - LR-3 CI takes 93 of 120 minutes
     - the clean-clone CI of eae9ff5 took 93 min on 8 cores (the first cut 28); each next block
       and mode adds to it, and on 2 cores it could not land.
     - budgets
     - one ngspice a core of the CPU affinity across all runs; each simulation run once; cheaper
       block runs and netlists; faults aimed at the shortest run that catches them.
     - Clean-clone CI of 52562b9: 23 min on 8 cores (aim 30, met), 182.3 CPU-minutes (aim 160, missed:
       pending ``ci-time``); the README's CI time table gives each configuration's checks and each
       bench's time. Three attempts recorded (ALSIS design failures, "CI took 93 minutes of its 120
       on 8 cores"). Clean-clone CI of cce8780: 38 min and 284.0 CPU-minutes, the redesigned
       reference's conversions slower; of 797e4e6: 27 min and 216.5 (pending ``ci-time``).
   * - LR-4 energy and idle current computed
     - the datasheet's energies at 0 and 70 °C multiply the 27 °C current by the conversion time;
       no run measures the idle current, near 70 nA at 70 °C (BR-5).
     - budgets
     - ``supply`` at 0 and 70 °C (a make target if long); idle current from a transient.
     - idle current from a transient: ``conversion`` (row idle_current, tt, 70 °C). The core's
       charge of the 1.8 V conversions at 0, 27, 70 °C (``conversion``, row energy_core) and the
       logic's as kit cells (``make energy``, converged: breakpoints after each clock edge, a
       charge meter, 36 counts scaled). Clean-clone CI of 797e4e6: 8.87 nA idle; 43.1 / 4.17 /
       0.54 nJ a conversion at 0 / 27 / 70 °C (logic 3.69 / 0.356 / 0.046 nJ, ``make energy`` at
       bccb313).
   * - LR-5 configurations CI never runs
     - ``dev_comp``, ``dev_ring_logic``, ``dev_sense_layout`` and ``dev_sense_ref`` stood in
       ``signoff/``, which CI runs whole, and ``make test`` never ran them.
     - sign-off
     - moved to ``dev/``, outside the sign-off (done).
     - Clean-clone CI of 52562b9: ``make test`` runs every configuration in ``signoff/`` (seven), all SIGNOFF
       PASS.
   * - LR-6 review table split
     - the review's result stood in two documents, one with no severity, one with two cases in
       prose.
     - documents
     - this table, one row a finding.
     - this table; no run.
   * - SR-1 square-law divider through a weak-inversion diode
     - the need falls from about 0.72 to 0.50 V/V across 1.62..1.98 V (tt, 27 °C), so Vstack must
       rise about 0.22 V over the range; through a weak-inversion diode the sink must rise about
       450×, and a square law rises 21×: about 3.6 °C of supply error.
     - serious
     - no topology named; the target is Vstack′ against the need at 1.62, 1.8 and 1.98 V, 0, 27
       and 70 °C, tt, ss, ff, within 0.02 V/V, shown on the need bench before anything is drawn.
     - ``need`` (row ref_need_match) and ``conversion`` (supply_error, supply_error_cold,
       supply_error_hot). Not met: the built reference's slope rises across the supply range while
       the need falls, so the 1.8 V count bows above the ends (pending
       ``alsis:spec:supply_error_cold``, ``_hot``, ``ref_need_match``; three attempts in ALSIS
       design failures, "Vstack' nearly constant in temperature").
   * - SR-2 diode far below threshold lifts VREF over the input range
     - ss, 0 °C, 1.62 V: a diode 65 mV below threshold at 1.98 V leaves VREF ≥ 1.29 V against
       the comparator's upper limit of 1.25 V; the pair's V_DS at the trip about −0.04 V.
     - serious
     - any new reference keeps VREF 50 mV inside the upper limit and the pair's V_DS ≥ 0.1 V at
       every corner and temperature (BR-1's rows); the diode stays in moderate inversion.
     - ``icmr`` (rows icmr_upper, icmr_upper_margin) and ``conversion`` (row comp_vds_trip), as
       for BR-1.
   * - SR-3 a settle window long enough for ss costs CI 22 CPU-minutes
     - 471 µs at ss, 0 °C, 1.62 V is 150 ring periods against 32; over about 150 conversions in
       CI that adds about 22 CPU-minutes.
     - moderate
     - the reference settles within the present window; VREF within 1 mV of DC at the release.
     - ``ref_release`` (row ref_release_error, tt, ss, ff, 0 and 70 °C, 1.62 and 1.98 V, codes 0
       and 15): the divider always on, a follower on the sink's gates, XCC and XCA (ALSIS design
       failures, "Settling"). Within 0.23 mV at 70 °C and at 1.98 V; not met at 0 °C, 1.62 V
       (pending ``alsis:spec:ref_release_error``). The window stays 32 periods.
   * - SR-4 idle sites leak through the shared segment bus
     - tt, 70 °C, site 0 at width code 4: every idle site has segments 1..4 on with VC at VSS,
       about 73 nA a site against 20 nA.
     - moderate
     - each site gates its segment lines with its own EN inside the site; the idle-site row is
       measured while another site converts.
     - not built yet: belongs to the site and four sites on one counter. The single-site logic
       parks the bus at width code 0 outside a conversion (BR-5).
   * - SR-5 site select read three ring periods after start
     - ss, 0 °C, 1.62 V: site 2 set, start pulsed, site 3 set 2 µs later; busy rises 7 to 9 µs
       after start and site 3 is converted.
     - moderate
     - the select is captured with the request, by start's edge while idle; a logic-bench case
       changes it one period after start.
     - not built yet: belongs to four sites on one counter.
   * - LR-7 VREF still moves when a hot conversion trips
     - the conversion bench's decks rerun with VREF saved: at 70 °C, 1.8 V the trip comes about
       130 µs after EN with VREF 2.2 mV (tt) and 17.3 mV (ss) above DC, about 0.35 °C at ss; the
       model takes VREF from DC.
     - moderate
     - the reference settles within the present window; a row holds VREF within 1 mV of DC at
       the release.
     - ``ref_release`` as for SR-3: every 70 °C point within 0.16 mV of DC at the release. The
       70 °C counts and supply_error_hot before and after stand in the README (Reference settling).
   * - LR-8 a width step above 2× leaves a die with no code in the trim window
     - a tt_mm die counted 518 at width code 4 and 230 at code 5 (27 °C, 1.8 V): no code in
       256..512, trim step 1 not met.
     - moderate
     - ``make steps`` over every adjacent pair of codes 0..10; the share of the octave no code
       covers below 1 % for every pair a trim uses; the trim keeps the nearer code in ln N and
       flags the die, with a test in both directions.
     - ``make steps`` (200 tt_mm dice, README "Width steps under mismatch"); ``trim_check`` (row
       trim_check_failures: just above 512, just below 256, the window's edges). Not met: 15.1 /
       8.8 / 3.4 / 1.6 % at pairs 0-1 / 1-2 / 3-4 / 4-5 (pending ``steps-window``; three attempts
       in ALSIS design failures, "Width steps over 2x under mismatch": capacitors switched with
       segments 1 to 5 meet 1 % but cost the code range an eleventh segment would restore).
