Design review
=============

Each failing case found in the reviews of the plan (DR-1 to DR-10, R2-1), of the first circuit
(DR-11 to DR-17) and of the built specification (DR-18 to DR-28), with its fix, the test or run
that covers it and the result; the power-down mode, added with DR-21 to DR-23 and DR-27, has a row
of its own (PD). Results name the run
that made them; "schematic" means the xschem leaves with wire-load estimates, nothing extracted;
"extracted core" means the same runs with div45 simulated from its drawn layout (Magic, C only)
and the other leaves from their schematics; from the run of 0af70fe on, the input buffer, the bias
and the level shifter are simulated from their drawn layouts too (each with a configuration of its
own, ``signoff/BLOCK.toml``).
``signoff run`` is ``signoff run signoff/husdiv.toml`` on this tree at its five corners (tt, ss_hot,
ss_cold, ff_cold and ss_cold_rclow).

.. list-table::
   :header-rows: 1
   :widths: 6 28 24 20 22

   * - Case
     - Failing case
     - Fix
     - Test or run
     - Result
   * - DR-1
     - ss_cold, 2.6 GHz, rail 1.62 to 1.67 V: with OUT taken straight off C, the output edge passes the
       level shifter, three toggles and the driver (about 1 ns cold), and 50 mV of ripple moves
       it 75 to 100 ps. The rail step also reaches CK through the buffer loads and coupling
       caps. (severity high)
     - C is retimed by one DCVSL flip-flop on the level-shifted Q2, so an edge passes about 0.55 ns of
       CMOS; the budget sums each stage's delay against vdd and the clock kick.
     - ``ripple`` at every corner; ``div8_delay``, ``lshift_delay``
     - Met on the schematic (``signoff run``, run on this tree; ripple at twelve phases since DR-12):
       worst 61.7 ps at ss_cold_rclow, 30.7 at ss_cold, 23.0 at ss_hot, 15.0 at tt, 11.5 at
       ff_cold (limit 80), count 33 at every phase and corner.
   * - DR-2
     - ss_cold, 2.6 GHz, MC high: a four-input NOR rises through four series PMOS, 27 to 35 % slower
       cold than hot, so MC5 arrives after the decision edge and the divide-by-33 reads 32.
       (severity high)
     - The OR and its complement are built in parallel in two levels from both DCVSL rails, C nearest
       the output, with no series inverter; both slow corners are budgeted.
     - ``mc_settle`` at every corner; ``div8_delay`` at ss_hot and ss_cold
     - Met on the schematic (``signoff run``): ``mc_settle`` 2.75 input periods worst at ss_hot, 2.69
       at ss_cold, 2.77 at ss_cold_rclow (limit 4). The block budget of 1.25 ns: see DR-15.
   * - DR-3
     - ``ripple`` at 2.6 GHz: an allowed 80 ps shift is 0.21 cycle, so a count taken as period times
       fin reads 33 +- 0.21 and fails a good circuit. (severity high)
     - Counts are integer input crossings between consecutive OUT rising edges.
     - ``tests/test_count.py``
     - Passes: counts are integer input crossings between cut points half a cycle from OUT's mean phase
       (``tests/test_count.py``).
   * - DR-4
     - Divide-by-33: the ripple passes through 000 at the 1 to 2 and 3 to 4 steps, so MC5 pulses for
       one or two toggle delays. The count holds because Q2 is low then. (severity low)
     - The settling figure is taken on the MC5 rise after the wrap; the model is to reproduce the
       pulses.
     - ``divide`` (``mc_settle``), ``div8_func``
     - The glitches are real: with MCQ high, MC5 pulses three times per output period at tt and ss_hot,
       twice at ff_cold and once at ss_cold (``div8_func``, Q2 from an ideal 625 MHz source,
       first circuit). The counts hold at every corner and in every mismatch sample (``signoff
       run``). The model that should reproduce them is not built yet.
   * - DR-5
     - tt, 2.5 GHz: with the clock pairs AC-coupled and biased at VBCK, the latch current grows with
       the clock amplitude, 2 to 4 times across the input range. (severity medium)
     - The buffer limits the clock amplitude; the current row is taken at 400 mVppd; a block bench
       gives the current against clock amplitude.
     - ``div45_sens``; ``supply_current``
     - div45 draws 1.11 to 1.40 mA from 200 to 800 mVppd of clock at tt (``div45_sens``, first
       circuit); the whole prescaler draws 3.65 mA at tt, 400 mVppd, 2.5 GHz (``signoff run``,
       limit 7).
   * - DR-6
     - Divide-by-33, the edge after the decision: MC5P falls and MC5N rises a gate later, both low for
       a gate delay, and with the pair at the bottom of the stack FF3's master loses its
       current. (severity high)
     - The MC5 pair sits above the Q2 pair, with a keeper, and its two rails are sized for small skew.
     - ``div45_divide`` (skewed MC5 edges); ``make sweep-fine`` at ff_cold and ss_cold
     - ``div45_divide``: no wrong period at any corner. ``make sweep-fine`` (run once on the first
       circuit: all 462 counted periods right at ff_cold and ss_cold, 2.0 to 2.8 GHz; run again on
       the circuit of fbc2bf1, div45 extracted, ``doc/sweep-fine.csv``: all 528 counted periods of
       66 runs right). A variant with the pair at the bottom also counted right with 60 ps gaps
       at tt, so the bench does not show that the fix is needed.
   * - DR-7
     - An MC edge inside the register's setup window labels a period with the new modulus while the
       register kept the old one. (severity medium)
     - Superseded by R2-1: an MC edge within 1 ns of an OUT rising edge now fails the run.
     - ``tests/test_count.py``
     - Superseded by R2-1 and then by DR-16.
   * - DR-8
     - ``divide`` from a DC operating point: the symmetric latches sit at balance until numerical noise
       tips them, late and arbitrarily. (severity high)
     - Every divider bench starts from a defined state or a supply ramp, counts after a fixed settling
       time, and fails if OUT has not toggled before it.
     - ``startup`` at every corner; ``tests/test_count.py``
     - Met: every bench starts defined or from a ramp and ``tests/test_count.py`` fails a run whose OUT
       has not toggled before its window. Start-up: see DR-13.
   * - DR-9
     - About 80 whole-circuit transients at 2 to 4 core-minutes each exceed the 30-minute aim.
       (severity medium)
     - The budget records a measured run; benches start defined, save only what they measure and fault
       entries aim at typical-only rows.
     - ``.ci/run`` prints each signoff run's wall time; ``make budget-measure``
     - ``.ci/run`` on a clean clone here (this tree before the documents' last edit): 7.3 min wall on 8 cores, the ``signoff run`` 431 s of it with five corners and the ripple bench at twelve phases; one whole-circuit divide run is 1.73 core-minutes (``make budget-measure``).
   * - DR-10
     - sigma_t of 1 ps at 2.6 GHz gives -144.9 dBc/Hz, over the -145 dBc/Hz stretch limit. (severity
       low)
     - sigma_t is allocated 0.7 ps per edge (-148 dBc/Hz).
     - ``budget/budget.py``; the ``noise`` bench (an estimate from .noise through ``model/jitter.py``), row ``stretch_phase_noise`` in ``signoff run``.
     - Estimate, div45 extracted (``signoff sim signoff/husdiv.toml noise``): sigma_t 255 fs at tt (-156.8 dBc/Hz) and 374 fs at ss_hot (-153.5 dBc/Hz), within the 0.7 ps allocation; every corner in ``doc/electrical.md``.
   * - R2-1
     - MC rises and OUT rises; MCQ follows a clock-to-Q later, inside the new period, and that period
       must already divide by 33. A bench that labels periods by MCQ and skips the period in
       which MCQ changes passes a first period of 32 or 34, and a top level that inverts MC
       before the register reads its 32 as a correct n32. (severity high)
     - Each period is labelled by the MC pin at the OUT rising edge that opens it, every period is
       counted, and MC moves in both directions half an output period from OUT.
     - own rows ``mc_first_div33`` and ``mc_first_div32``; ``tests/test_count.py``
     - Met on the schematic (``signoff run``): 33 and 32 in the first period after each change of MC,
       at every corner and at four phases of MC (since DR-16); a reversed pin and a late
       register are caught by ``tests/test_count.py``.
   * - DR-11
     - Each leaf ``.sch`` was a grid of devices on net labels typed out from one Python file; no reader
       could see a topology in it.
     - The ten leaves drawn by hand in xschem (supplies up, tails and clocks down, differential halves
       mirrored, wires, reasons beside the devices); the generator and ``make schematics``
       removed.
     - A one-off comparison of each new netlist with the old one, device for device, and four block
       benches before and after at tt.
     - All 182 devices equal in model, W, L, nf, junction expressions and connections up to internal
       net names; div8_func, div45_divide, bias_op and inbuf_gain identical before and after
       (schematic). The later design changes (DR-12, DR-14, DR-15) were drawn into the drawings;
       see ``doc/design-notes.md``.
   * - DR-12
     - The ripple bench stepped the rail at one phase (53.6 ps at ss_cold); moved, the step gave 79.6
       ps at ss_cold and 112 at ss 1.62 V -40 C res and cap low; the OUT load and the MC driver
       sat on a clean rail.
     - The bench steps the rail at twelve phases of an output period, with the OUT load and the MC and
       RSTN drivers on the rippled rail; the fifth corner ss_cold_rclow in
       ``signoff/husdiv.toml``. Circuit: the buffer's loads on a sourced, filtered rail (VDDI),
       a one-inverter output driver on the retime flop's QB, a level shifter with wider diodes
       and a 200 uA tail.
     - ``ripple`` at five corners (``signoff run``); the phase-split and per-block diagnostic runs
       recorded in ``doc/design-notes.md``; ``make crossings``; ``tests/test_count.py`` (shift
       per phase, either order, missing phase, no step).
     - Met on the schematic: 61.7 ps worst at ss_cold_rclow (aim 64, limit 80), 30.7 at ss_cold, 23.0
       at ss_hot, 15.0 at tt, 11.5 at ff_cold (``signoff run``). Extracted core (``.ci/run``, ``signoff run``): 57.4 ps at ss_cold_rclow, 35.1 at ss_cold, 25.9 at ss_hot, 17.8 at tt, 12.9 at ff_cold, 28% of the limit to spare. Crossings, schematic: 61.7 ps at ss_cold_rclow, 32.0 at sf_tt, 30.7 at ss_cold, 18.0 at ff_hot_low, 15.0 at fs_tt and 10.9 at ff_cold_rchigh. Crossings, extracted core (``make crossings`` run again, ``doc/crossings.md`` now holds it): 57.4 ps at ss_cold_rclow, 35.1 at ss_cold, 30.6 at sf_tt, 22.4 at ff_hot_low, 18.4 at fs_tt and 14.3 at ff_cold_rchigh; no miss and no failed run in that table.
   * - DR-13
     - The start-up bench counted from 100 ns with an ideal IREF, while the counts were right only from
       40 to 80 ns (and, with IREF ramped, from 104 ns at ss_cold).
     - IREF ramps with the rail; the bench prints the start-up time and counts from the bound of the
       own row ``startup_time`` (125 ns).
     - ``startup`` at five corners (``signoff run``); ``tests/test_count.py`` (last wrong period, none
       wrong, a late wrong period, rail not up, too few edges).
     - Met on the schematic: start-up 102 ns at ss_cold, 91 at ss_hot, 89 at ss_cold_rclow, 60 at tt,
       61 at ff_cold (bound 125); every period from the bound divides by 33 (``signoff run``).
       Extracted core (``.ci/run``, ``signoff run``): 116.6 ns at ss_cold, 101.7 at ss_hot, 92.8 at
       ss_cold_rclow, 76.3 at tt, 35.0 at ff_cold; met, with 7% of the bound to spare at ss_cold
       (the bias's charging and VBCK's dip as the clock grows, ``doc/design-notes.md``).
   * - DR-14
     - ff 1.62 V 85 C at 2.5 GHz needed between 100 and 150 mVppd; at ss_cold_rclow the level shifter
       lost Q2 at 150 mVppd, 2.6 GHz (counts 28 and 36).
     - Least input tabulated; own rows ``sens150_edges_div32`` and ``sens150_edges_div33`` at 2.0 and
       2.6 GHz, 150 mVppd, every corner; the level shifter widened (DR-12).
     - ``make sensitivity-min`` (``doc/sensitivity-min.md``); the own rows (``signoff run``).
     - Own rows met at all five corners (``signoff run``). Least input: ``make sensitivity-min`` (run once here, ``doc/sensitivity-min.md``, nominal devices): 115 to 125 mVppd at ff_hot_low (the weakest corner), 55 to 65 at sf_tt, 45 to 55 at tt, ff_cold and fs_tt, 15 to 30 at the cold ss and ff corners; at ss_cold_rclow 100 mVppd divides and at 50 OUT never toggles, so those three searches end FAILED with the least input between 50 and 100 (schematic). Extracted core (``make sensitivity-min`` run again, ``doc/sensitivity-min.md`` now holds it): the weakest is ss_cold_rclow, 105 mVppd at 2.6 GHz and between 50 and 100 at 2.0 and 2.5 GHz (FAILED at 50, divides at 100); then ff_hot_low 75 at 2.0 GHz and ss_hot 70 at 2.6 GHz; 35 or less elsewhere, and at several corners the core divides at the search's lowest point (10 mVppd), where it runs near its own oscillation. At 150 mVppd every corner keeps at least 30% of the input to spare. The model's curve (``make sensitivity``, ``doc/sensitivity.png``) follows these points, the level shifter's floor included, and ``sensmodel`` holds it against a bisection of the prescaler at 2.5 GHz at every corner (row ``model_agreement``).
   * - DR-15
     - The modulus path summed 1.46 ns at ss_hot and 1.40 at ss_cold against 1.25 (the OR 0.42 against
       0.25); ``mc_settle`` 3.26, up to 3.36 in 30 mismatch samples.
     - The toggles' slaves skewed for the wrap 111 to 000 (Q pull-up 1.75 um, QB pull-up 3.5 um, pull-downs 4.5 um) and a stronger OR (10 um MC5P stage, 2 um MC5N stage); 10 fF of wire on MC5P and MC5N in the top level; the budget's split recorded in ``budget/budget.py`` (OR 0.28, toggle A 0.15, Q2 0.12, level shifter 0.19: 1.20 of 1.25), because the OR's MC5N stage gets no faster without MC5N falling before MC5P rises; own row ``mc_settle_margin`` (3.2 in every mismatch sample).
     - ``div8_delay`` and ``div45_divide`` at ss_hot and ss_cold (``make budget-measure``,
       ``budget/budget.py``); ``mc_settle`` at every corner and in mismatch samples.
     - Block sum 1.14 ns at ss_hot and 1.12 at ss_cold, every stage within its share (``make budget-measure``, schematic). ``mc_settle`` at 2.6 GHz at most 2.81 input periods over the nominal run and 30 mismatch samples at each of ss_hot and ss_cold (``signoff sim`` of the divide bench, schematic); own row ``mc_settle_margin`` met in ``signoff run``: 2.81 at ss_hot, 2.76 at ss_cold over its 10 samples. Extracted core (``.ci/run``, ``signoff run``): ``mc_settle`` 3.01 at ss_hot, 2.95 at ss_cold and ss_cold_rclow, 2.28 at tt, 1.74 at ff_cold; ``mc_settle_margin`` 3.05 at ss_hot and 3.00 at ss_cold over 10 samples each (at most 3.2): met.
   * - DR-16
     - The counting code failed any MC edge within 1 ns of OUT rising, so a swallow counter's timing
       (MC a clock-to-Q after OUT) was never benched.
     - MC from a kit flip-flop clocked by OUT through a kit multiplexer (or at three other phases,
       ``mc_phase``); the guard is the register's setup and hold (0.45 ns before, 0.10 ns after
       OUT).
     - ``divide`` at every corner; own rows ``mc_first_div33`` and ``mc_first_div32`` at four MC
       phases; ``tests/test_count.py`` (MC 0.2 and 0.5 ns after OUT counted; 0.05 after, 0.05
       and 0.40 before caught; 0.55 before takes the new level).
     - Met on the schematic: MC moves 0.27 and 0.36 ns after OUT at tt (divide bench) and every first
       period counts for its new modulus at all five corners and four phases (``signoff run``).
   * - DR-17
     - ``make`` needed numpy that only ``.ci/run`` installed; the README named a kind of machine; two
       document folders and two review tables.
     - ``make`` installs ``requirements.txt`` (target ``deps``); the README lists ngspice, xschem,
       Magic, netgen, KLayout, the sky130A kit and Python; one folder ``doc/`` and this one
       table. The configuration lists the drawn div45 with its layout, so the decks simulate its extracted netlist.
     - ``.ci/run`` on a clean clone with an empty HOME.
     - ``.ci/run`` on a clean clone with an empty HOME (this tree before the documents' last edit): green in 7.3 min wall on 8 cores; ``make`` installed numpy and pytest, 107 tests passed, ``signoff run`` ended SIGNOFF OPEN with only the rows of parts not built yet open. The extracted div45 in the run's netlist: div45 is drawn (``layout/div45.tcl``) and clean in DRC and LVS (``signoff run signoff/div45.toml``); a trial with div45 listed in ``signoff/husdiv.toml`` with its layout (``signoff sim ... divide``, extracted) ran decks whose ``cells.spice`` held ``* div45, extracted by Magic`` and whose ``run.sp`` held no ``.subckt div45``, so the listed layout replaces the level that the decks include. Now committed: ``signoff/husdiv.toml`` lists div45 with its layout and no latch leaf; in the ``.ci/run`` of the commit that drew the fingers at the schematic's widths, all 82 runs of ``signoff run signoff/husdiv.toml`` held the extracted div45 in ``cells.spice`` and no ``.subckt div45`` in ``run.sp``, and every built row was met (SIGNOFF OPEN on the rows of parts not built yet).
   * - DR-18
     - ``model_agreement`` compares the transistors with a re-expression of their own bisection at
       2.5 GHz (the model's fits take the 2.5 GHz point).
     - Each parameter from its own block and no fit point within 0.1 GHz of 2.5 GHz: the buffer's
       pair gain and ratios (``inbuf_gain`` at 0.5 to 4 GHz without 2.5, ratios at 2.0 and
       3.0 GHz); div45's least clock swing from div45 alone behind the buffer's own output devices
       (``div45_ckmin`` rewritten), with its Q2 swing against CK; the level shifter's least Q2
       swing for rail-to-rail outputs from its own bench (``lshift_q2min``), mapped through that
       sweep. ``sensmodel`` predicts and bisects the transistors as before.
     - ``tests/test_model.py``: a factor of 2 in the pair's gain halves the prediction, a halved
       input coupling doubles it, div45's slope doubled moves it as 105 to 55, the level shifter's
       need 5% up moves the floor along the sweeps to its known points and doubled beyond them
       fails; a fit point at 2.5, 2.45 or 2.59 GHz in any of the three benches fails; missing or
       garbled sweeps fail. ``model_agreement`` at every corner (``signoff run``).
     - Held-out prediction against the transistors at 2.5 GHz (``signoff sim ... sensmodel``,
       this tree, and the same in the clean-clone run of 96b695f, div45 extracted): tt 11.7 against 15 mVppd (agree 0.33), ss_hot 56.5 against 55
       (0.15), ss_cold 22.8 against 25 (0.22), ff_cold 12.0 against 15 (0.30), ss_cold_rclow 103.5
       against 95 (0.59, the level shifter's floor): met at every corner; the earlier in-sample
       model gave 0.18 to 0.34. Table in ``doc/design-notes.md``.
   * - DR-19
     - The phase-noise rule divides a limiting stage's noise by its gain at 1 MHz, the most
       optimistic of the defensible rules.
     - A limiting stage's noise referred to its input frequency by frequency, up to 0.35 over its
       input edge's 10-90% time, over its input slope (``model/jitter.py``); the rule calibrated
       once on transistors (a seeded PWL source with the level shifter's own input-referred noise
       at its input in the chain's transient, OUT's spread against a noiseless run); the bench
       applies the upper end of the ratio's 95% interval to the limiting stages and prints the
       rule alone beside it.
     - ``make noise-calibrate`` (tt, 48 OUT rises, record ``benches/noise/calibration.toml``);
       ``signoff sim signoff/husdiv.toml noise`` at the five corners; ``tests/test_jitter.py`` (a
       factor of 2 in a gain, a slope or a rise time).
     - Measured over predicted 2.09 (95% 1.74 to 2.61; 2.04 over 379 LCKN rises): the rule alone
       understates, and no "overstates" is left in the documents. Calibrated estimate -152.7 (tt),
       -149.2 (ss_hot), -148.0 dBc/Hz at ss_cold_rclow, the worst corner (703 fs, just over the
       0.7 ps allocation), against -145 (this tree and the clean-clone run of 96b695f, div45
       extracted): met, an estimate.
   * - DR-20
     - The edge-shift model gives half the ripple bench's figure (25.6 against 57.4 ps at
       ss_cold_rclow).
     - The ripple bench's figure attributed on two rails (``benches/ripple_split.sp``); the CMOS
       stages' bench steps the rail as div45_step does, with Q2 riding on it and OUT read at the
       centre's half rail (the fixed-threshold term), beside the front end's answer through steady
       CMOS stages (``benches/blocks/cmos_step.sp``); the model adds the two worst phases where they
       move OUT the same way.
     - ``make edge-shift`` (its steps one by one, this tree): cmos_step, div45_step, ripple and
       ripple_split at tt and ss_cold_rclow; ``tests/test_edge_shift.py``.
     - Model 18.3 against the bench's 17.9 ps at tt (1.02), 54.9 against 55.1 at ss_cold_rclow
       (1.00): within 20% at both. Attribution at ss_cold_rclow: front end rippled alone 12.7 ps,
       CMOS stages alone 41.7, whole 55.1 (tt: 5.7, 14.6, 17.9). The model's two parts come from one
       deck: a superposition of measured answers, not a held-out prediction (README); at 2.6 GHz
       only.
   * - DR-21
     - The buffer loads' supply is not a current source: MS at Vsd 0.13 V against Vdsat 0.23 V at
       ss_cold_rclow, R13 carrying half, VDD to VDDI a 36.5 MHz pole, not the notes' 10 ns filter.
     - The circuit kept, its real pole budgeted: MS and R13 described as what they are in the
       schematic's comments, the design notes, README and datasheet; ``budget/budget.py`` holds a
       least VDD-to-VDDI time constant of 4.0 ns; a bench that prints MS's state and the pole.
     - ``inbuf_supply`` at every corner and crossing (MS Vsd, Vdsat, its share, the pole);
       ``ripple`` at every corner and twelve phases (``signoff run``).
     - MS in triode at every corner and crossing: Vsd 0.13 to 0.17 V against Vdsat 0.23 to 0.29 V,
       52 to 59% of the 1.3 mA; the pole 24.7 to 36.3 MHz, 4.4 to 6.4 ns (``signoff sim ...
       inbuf_supply`` at ten corners and crossings, schematic; table in ``doc/design-notes.md``).
       With that pole, ``ripple_shift`` 55.1 ps at ss_cold_rclow (31% under 80 ps), 35.7 at ss_cold,
       26.7 at ss_hot, 17.9 at tt, 13.1 at ff_cold, and ``ripple_count`` 33 at every corner and
       phase (the clean-clone run of fbc2bf1, ``signoff run``, div45 extracted): met.
   * - DR-22
     - The bias mirrors starved at ss_cold: M2 20.1 of 25 uA, the VBCK replica 19.1 of 25, the VCMI
       branch 35 of 50 uA.
     - M2 as two stacks of two M1 units (the sink free of its drain), the PMOS mirror at L = 1 in
       8 um fingers with RS bringing M3's drain to M4's and M5's; M6 one 2 um finger at 55.6 uA; a
       start-up kick on the PMOS gate line.
     - ``bias_op`` prints each branch against its design (M2 stacks 44.4 uA, VBCK 55.6, VCMI 50) at
       every corner and crossing; ``startup`` at every corner.
     - Every branch within 3.3% of its design at all ten corners and crossings: M2 -1.7 to +1.6%,
       VBCK -1.2 to +3.3%, VCMI -2.7 to +1.9% (``signoff sim ... bias_op``, schematic; table in
       ``doc/design-notes.md``; VBCK's design is 55.6 uA, 27.8 uA/um, since at 25 uA/um the
       150 mVppd row failed at ss_cold_rclow, 2.6 GHz). ``startup`` 33 from the bound at every corner
       and startup_time 64.4 ns at ss_cold (the clean-clone run of fbc2bf1, div45 extracted).
   * - DR-23
     - The routed register's kit cells and the bench's cells carry no junction areas and no wire.
     - Recorded as an exception: the kit's cell netlists have none; the register's own layout is
       extracted when the IP is assembled as one macro.
     - The exception and its reason in ``doc/design-notes.md``.
     - Recorded, not mended: the register (dfrtp_1 and the flow's buffers), the power-down
       flip-flop (dfrtn_1) and the bench's cells stay without junction areas or wire until the
       assembly step.
   * - DR-24
     - The datasheet claims what no run shows (input range, least input, worst current, MC hold).
     - ``make input-range`` runs the divide bench at the five corners, 150, 400 and 800 mVppd,
       2.0, 2.3 and 2.6 GHz, MC from the register clocked by OUT, its counts and currents kept in
       ``doc/input-range.md`` (``benches/input_range.py``); ``make sensitivity-min`` run again on
       this circuit; ``flow/flow.sh`` and ``flow/figures.py`` give the MC pin's setup and hold
       from the flow's timing; every cell of ``doc/datasheet.md`` names its run.
     - ``make input-range`` (45 runs, 716 s), ``make sensitivity-min`` (the five corners and the
       crossings at 2.0, 2.5 and 2.6 GHz, 57 min on three cores, no FAILED cell), ``make flow``; ``tests/test_input_range.py``,
       ``tests/test_least_input.py``, ``tests/test_flow_figures.py``.
     - Every period right in all 45 runs (225 with MC low, 135 with MC high); worst supply
       current 4.57 mA (ff_cold, 800 mVppd, 2.0 GHz); least input worst 105 mVppd (ss_cold_rclow,
       2.6 GHz), 70 at the specification's four corners (ss_hot, 2.6 GHz); MC stable from
       0.87 ns before to -0.04 ns after OUT rises; the power-down and every other datasheet
       figure named to its run (this tree, div45 extracted).
   * - DR-25
     - Measurement code behind published figures has no tests (the noise chain, ``sensmodel``,
       the edge-shift model).
     - Known-answer tests from small hand-made waveforms, spectra and logs, both orders where a
       worst is picked, garbled and missing inputs that fail.
     - ``tests/test_noise_run.py`` (the edge chain on synthetic ramps with known crossings, slopes
       and 10-90% times, LCKN or RB reversed and Q2 out of order failing; a two-pole spectrum's gain,
       80 at 1 MHz and 7.805 at 1 GHz; the worst of two edges in both orders; garbled chain tables
       and calibration records), ``tests/test_jitter.py``; ``tests/test_model.py`` for
       ``sensmodel.divides()`` (a hand-made run in the divide deck's columns that counts right, one
       with 33 under MC low, one with 32 under MC high, OUT still, OUT stopping, a run stopped on a
       right count, a garbled and a missing file) and for the kit cells taken from the decks' text;
       ``tests/test_edge_shift.py`` (the sum and the opposed case in both orders, a factor of 2 in
       each part, the worst phase in three orders, garbled, missing, unpaired and lost-pairing
       inputs).
     - All pass (``make unit``). The noise chain's tests found that the bench followed the OUT rise
       before the one it was given (``doc/design-notes.md``), mended.
   * - DR-26
     - div45's pairs carry 2.7 to 4.7 fF between their halves and long holding tails;
       div45_ck_min_2g6 on its limit at ss_hot.
     - ``layout/div45.tcl`` redrawn: each column mirror-symmetric about its centre line (QN's devices,
       tracks, strap and load on one side, QP's at the mirrored places), orientations alternating
       so that each link runs straight across one column; VSS shields between halves that must
       run side by side (latch pair's gate tracks, links, Q2, CK); the latch pair right above the
       clock row (holding tail 5 um, not 20) as two nf = 2 devices with shared drains; clock
       devices H S H in common centroid. div45_sens scans in 25 mVppd steps (one between 200 and
       250), at the row's 2.6 GHz, and prints no figure for a core that fails its first step. The
       budget re-split: div45 200 mVppd (the row tightened from 250), the buffer 2.0 V/V.
     - ``signoff run signoff/div45.toml`` (div45_sens at the five corners); ``make pair-caps``
       (``layout/pair_caps.py``, tests ``tests/test_pair_caps.py``: a known pair, both orders,
       garbled, short and empty netlists, a missing net).
     - div45_ck_min_2g6 50 mVppd at tt, 100 at ss_hot (250 before), 50 at ss_cold, 75 at ff_cold,
       100 at ss_cold_rclow: 50% under its 200 (the clean-clone run of 0af70fe). Between the
       halves 0.72 to 0.86 fF a pair, Q2 1.05 (a finding: over the 1 fF aimed at), CK 1.38; halves
       within 2.2 to 3.9% but M1, the NOR latch, 7.1% apart (a finding: its QP side carries two data
       drains to QN's one); holding tails 7.8 fF from 10.1 (``doc/design-notes.md``). Closed, with
       the two findings.
   * - DR-27
     - startup_time 116.6 of 125 ns at ss_cold (7% to spare); div45_ck_min_2g6 on its limit.
     - After DR-22, the bias's branches at their design and the start-up kick; the bound unchanged.
       div45_ck_min_2g6 after DR-26.
     - ``startup`` at every corner (``signoff run``); ``signoff run signoff/div45.toml``.
     - startup_time 72.4 ns at ss_cold, 60.2 at ss_hot, 49.8 at ss_cold_rclow, 26.5 at ff_cold, 23.5
       at tt, with inbuf, bias, div45 and lshift extracted (the clean-clone run of 0af70fe): 42%
       under 125 ns (64.4 before the blocks were drawn). div45_ck_min_2g6 100 of 200 mVppd at
       ss_hot and ss_cold_rclow, 50% (same run). Closed.
   * - DR-28
     - The ripple bench cannot be read at 2.0 GHz (ngspice's steps under 1e-17 s print as equal
       times).
     - ``read_waveforms`` drops a row whose time equals the one before and still fails on a time
       that decreases; the ripple bench's ideal sources reach their kit drivers' gates through
       1 kohm, since with the reader mended the transient itself aborted at ss_cold and ff_cold
       (timestep too small at the RSTN source at the rail's falling edge).
     - ``tests/test_count.py`` (``test_equal_printed_times_are_dropped``,
       ``test_decreasing_time_fails``); ``ripple`` at 2.0 GHz at the five corners and at sf_tt and
       ff_hot_low (``signoff sim``, this tree).
     - Read at every corner, every count 33: worst 66.9 ps at ss_cold_rclow (16% under 80 ps, a
       finding: under the 20% aim, beyond the row's 2.6 GHz), 42.3 at ss_cold, 31.4 at sf_tt, 28.8
       at ss_hot, 19.7 at ff_hot_low, 17.7 at tt, 13.0 at ff_cold (table in
       ``doc/design-notes.md``).
   * - PD
     - A synthesizer's prescaler must be off whenever the radio is: a power-down pin, its current,
       its wake time, OUT still and the counters' state kept.
     - PD taken on OUT's fall by a kit flip-flop; the bias clamps VBN (IREF sunk through the clamp),
       VBCK and VCMI and turns its PMOS mirror off; the buffer's VDDI source off and VDDI tied to
       VDD; OUT = NOR(RB, PD); a wake timer holds the level shifter's outputs until div45 runs.
     - ``powerdown`` at every corner with the own rows pd_current_tt, pd_current, pd_wake_time,
       pd_count_after_wake, pd_out_still, pd_out_least_pulse and pd_out_runts (``signoff run``),
       and at the crossings with ff 1.98 V 85 C (``make crossings``); the planted fault
       ``bias_vbn_clamp_floating`` (VBN's clamp on a mistyped net); ``tests/test_count.py`` for
       the figures' code.
     - Met at every corner (the clean-clone run of fbc2bf1, ``signoff run``, div45 extracted):
       power-down current 0.127 uA at tt (bound 1 uA) and at most 0.653 uA (ss_hot, bound 10);
       wake 95.8 ns at ss_cold (23% under 125); 33 after waking; no OUT edge in power-down;
       shortest OUT pulse 6.19 ns; no runt; the planted fault caught by pd_current_tt (309 uA).
       At the crossings (``make crossings``, ``doc/crossings.md``, same circuit): 2.70 uA at ff
       1.98 V 85 C, 1.34 at ff 1.62 V 85 C, at most 0.16 elsewhere; wake at most 93.3 ns; every
       other powerdown figure as at the corners. The bias branches with PD low and every other row:
       met (same run).
