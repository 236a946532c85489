# Review table

Each finding of the design review of the plan (DR-1 to DR-10) and of the second review (R2-1), with
the test or run that shows its fix and the result. "signoff run" is `signoff run
signoff/husdiv.toml` on the schematics at the four corners of the specification; block-bench figures
are from `signoff sim` of the bench named. The review record itself is `doc/design_review.rst`.

| finding | test or run | result |
|---|---|---|
| DR-1 ripple edge shift through the ripple chain | `ripple` at every corner (signoff run); delay against vdd of lshift, the toggles, the OR and the retime path in `div8_delay` and `lshift_delay`, summed in the budget | met: 53.6 ps worst at ss_cold (limit 80), 31.7 at ss_hot, 17.7 at tt, 10.2 at ff_cold, with the count at 33. The budget's block sum (Q2 fall to OUT) gives 34 ps at ss_cold, so about 20 ps comes from the clock path (Q2 and the kick through the buffer), which the budget does not yet separate |
| DR-2 modulus path at ss_cold | `mc_settle` at every corner (signoff run); OR and toggle delays at ss_hot and ss_cold in `div8_delay` | met: 3.26 input periods worst at ss_hot, 3.10 at ss_cold (limit 4). The block budget of 1.25 ns is missed: Q2 fall to MC5 settled takes 1.24 ns at ss_hot and 1.19 ns at ss_cold against 0.97 ns planned, with the OR at 0.42 ns against 0.25 |
| DR-3 counts taken as period x fin | `tests/test_count.py`: shifted edge, edges either side of a cycle boundary, halved frequency, swapped OUT edge, missing OUT edge | passes: counts are integer input crossings between cut points half a cycle from OUT's mean phase |
| DR-4 OR glitches at the 1 to 2 and 3 to 4 ripple steps | `div8_func` counts MC5 pulses; the divide bench takes `mc_settle` on the first MC5 rise after the wrap that stays high for two input periods (`tests/test_count.py` plants a glitch) | the glitches are real: with MCQ high, MC5 pulses three times per output period (the assert and two glitches) at tt and ss_hot, twice at ff_cold and once at ss_cold (`div8_func`, Q2 from an ideal 625 MHz source). The counts hold at every corner and in every mismatch sample. The model that should reproduce them is not built yet |
| DR-5 tailless latch current against clock amplitude | `div45_sens` prints div45's current at 200 to 800 mVppd of clock; the current row is taken at 400 mVppd | div45 draws 1.11 to 1.40 mA from 200 to 800 mVppd at tt; the whole prescaler draws 3.45 mA (limit 7) |
| DR-6 merged gate's CMOS pair starving FF3's master | the MC5 pair sits above the Q2 pair with a keeper; `div45_divide` moves 60 ps-skewed MC5 edges across the cycle; `make sweep-fine` (2.0 to 2.8 GHz in 25 MHz steps, ff_cold and ss_cold) | `div45_divide`: no wrong period at any corner. `make sweep-fine` (run once here, written to `docs/sweep-fine.csv` by `benches/sweep_table.py`): all 462 counted periods right, 32 and 33, at both corners and all 33 frequencies. A variant with the pair at the bottom also counted right with 60 ps gaps at tt, so the bench does not yet show that the fix is needed |
| DR-7 periods labelled by the MC source | replaced by R2-1: periods are labelled by the MC pin at the OUT edge that opens them, and an MC edge within 1 ns of an OUT rising edge fails the run (`tests/test_count.py`) | passes |
| DR-8 metastable operating point | every divider bench starts from `benches/start.spice` or a supply ramp, counts after a fixed settling time and fails if OUT has not toggled before it (`tests/test_count.py`); `startup` at every corner | met: 33 at every corner, with the counts right from 40 to 80 ns after the ramp starts |
| DR-9 CI time | `.ci/run` prints the wall time of each signoff run; the budget records a whole-circuit run's core-minutes | `.ci/run` on a clean clone here took 7.9 min wall on 8 cores (the signoff run 465 s of it, 55 core-minutes in all); one whole-circuit divide run is 0.53 core-minutes (budget) |
| DR-10 phase-noise allocation | the budget holds sigma_t of 0.7 ps per edge (-148 dBc/Hz at 2.6 GHz) | allocation only: the .noise estimate is not built yet |
| R2-1 MC pin faults hidden by labelling with MCQ | periods labelled by the MC pin at their opening OUT edge, every period counted; the own rows mc_first_div33 and mc_first_div32; `tests/test_count.py` reverses the pin and delays the modulus by one period | met: 33 and 32 in the first period after each change at every corner; a reversed pin and a late register are both caught by the tests |
