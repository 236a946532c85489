Design review
=============

The plan was reviewed twice before and during the first circuit, by reading and hand calculation
against the specification. The table keeps each failing case that held for the plan, its severity,
the fix and the test or run that covers it. Results are in ``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 24 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - ss_cold, 2.6 GHz, rail 1.62 to 1.67 V: with OUT taken straight off C, the output edge passes the
       level shifter, three toggles and the driver (about 1 ns cold), and 50 mV of ripple moves it 75 to
       100 ps. The rail step also reaches CK through the buffer loads and coupling caps.
     - high
     - C is retimed by one DCVSL flip-flop on the level-shifted Q2, so an edge passes about 0.55 ns of
       CMOS; the budget sums each stage's delay against vdd and the clock kick.
     - ``ripple`` at every corner; ``div8_delay``, ``lshift_delay``
   * - DR-2
     - ss_cold, 2.6 GHz, MC high: a four-input NOR rises through four series PMOS, 27 to 35 % slower cold
       than hot, so MC5 arrives after the decision edge and the divide-by-33 reads 32.
     - high
     - The OR and its complement are built in parallel in two levels from both DCVSL rails, C nearest
       the output, with no series inverter; both slow corners are budgeted.
     - ``mc_settle`` at every corner; ``div8_delay`` at ss_hot and ss_cold
   * - DR-3
     - ``ripple`` at 2.6 GHz: an allowed 80 ps shift is 0.21 cycle, so a count taken as period times fin
       reads 33 +- 0.21 and fails a good circuit.
     - high
     - Counts are integer input crossings between consecutive OUT rising edges.
     - ``tests/test_count.py``
   * - DR-4
     - Divide-by-33: the ripple passes through 000 at the 1 to 2 and 3 to 4 steps, so MC5 pulses for one
       or two toggle delays. The count holds because Q2 is low then.
     - low
     - The settling figure is taken on the MC5 rise after the wrap; the model is to reproduce the pulses.
     - ``divide`` (``mc_settle``), ``div8_func``
   * - DR-5
     - tt, 2.5 GHz: with the clock pairs AC-coupled and biased at VBCK, the latch current grows with the
       clock amplitude, 2 to 4 times across the input range.
     - medium
     - The buffer limits the clock amplitude; the current row is taken at 400 mVppd; a block bench
       gives the current against clock amplitude.
     - ``div45_sens``; ``supply_current``
   * - DR-6
     - Divide-by-33, the edge after the decision: MC5P falls and MC5N rises a gate later, both low for a
       gate delay, and with the pair at the bottom of the stack FF3's master loses its current.
     - high
     - The MC5 pair sits above the Q2 pair, with a keeper, and its two rails are sized for small skew.
     - ``div45_divide`` (skewed MC5 edges); ``make sweep-fine`` at ff_cold and ss_cold
   * - DR-7
     - An MC edge inside the register's setup window labels a period with the new modulus while the
       register kept the old one.
     - medium
     - Superseded by R2-1: an MC edge within 1 ns of an OUT rising edge now fails the run.
     - ``tests/test_count.py``
   * - DR-8
     - ``divide`` from a DC operating point: the symmetric latches sit at balance until numerical noise
       tips them, late and arbitrarily.
     - high
     - Every divider bench starts from a defined state or a supply ramp, counts after a fixed settling
       time, and fails if OUT has not toggled before it.
     - ``startup`` at every corner; ``tests/test_count.py``
   * - DR-9
     - About 80 whole-circuit transients at 2 to 4 core-minutes each exceed the 30-minute aim.
     - medium
     - The budget records a measured run; benches start defined, save only what they measure and
       fault entries aim at typical-only rows.
     - ``.ci/run`` prints each signoff run's wall time; ``make budget-measure``
   * - DR-10
     - sigma_t of 1 ps at 2.6 GHz gives -144.9 dBc/Hz, over the -145 dBc/Hz stretch limit.
     - low
     - sigma_t is allocated 0.7 ps per edge (-148 dBc/Hz).
     - ``budget/budget.py``; the noise estimate is not built yet
   * - R2-1
     - MC rises and OUT rises; MCQ follows a clock-to-Q later, inside the new period, and that period must
       already divide by 33. A bench that labels periods by MCQ and skips the period in which MCQ changes
       passes a first period of 32 or 34, and a top level that inverts MC before the register reads its
       32 as a correct n32.
     - high
     - Each period is labelled by the MC pin at the OUT rising edge that opens it, every period is
       counted, and MC moves in both directions half an output period from OUT.
     - own rows ``mc_first_div33`` and ``mc_first_div32``; ``tests/test_count.py``
