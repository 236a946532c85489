# Husdiv

Husdiv is a divide-by-32/33 dual-modulus prescaler for the frequency synthesizer of a 2.4 GHz ISM
transceiver, on SKY130. It divides a 2.0 to 2.6 GHz differential VCO sine, from one 1.62 to 1.98 V
rail shared with the synthesizer's counters, over -40 to 85 C, on at most 7 mA. It follows the
classic split of "A 5.5-GHz Prescaler in 0.18-um CMOS Technology" (Ajjikuttira, Chan and Lian,
IEEE Asia-Pacific Conference on ASIC, 2002, sections 2 and 3): a synchronous divide-by-4/5 in MOS
current-mode logic with its modulus gates merged into the flip-flops and no latch tail sources, a
level shifter, an asynchronous divide-by-8 in differential cascode voltage-switch logic, and a
static OR that returns the modulus decision to the merged gate once per output cycle.

The clock pairs of the tailless latches are AC-coupled from the input buffer and DC-biased from a
replica diode (VBCK), so each latch's quiescent current is a mirror ratio of IREF rather than of
the buffer's common mode or the rail. The buffer's loads hang from their own rail, VDDI, fed by a
PMOS in triode beside a 300 ohm resistor and held by 32 pF of gate decap, so a fast step of the
shared rail reaches the clock bias through a pole of 4.4 to 6.4 ns; the output driver is one gate on
the retime flop, so OUT's rise passes no PMOS stage but its own. A power-down pin PD stops the IP
at the end of an output period with OUT low, clamps the bias, turns off the buffer's supply and
holds the counters' state.

## Block diagram

```
 INP,INN ─► [inbuf] ══CK══► [div45: MCML ÷4/5, tailless, gates merged] ══Q2══► [lshift] ══LCK══► [div8: DCVSL ÷8]
            100R, AC in,      ▲  MC5P/MC5N (CMOS pair)                                 A,B,C ripple │   │ C
            loads on VDDI     └──────── static OR(A,B,C,/MCQ), two levels, both rails ◄─────────────┘   ▼
                                                                           retime DFF on LCK ─► inverter ─► OUT
 IREF ─► [bias] ─► VBN (tails), VBCK (clock-pair gate bias), VCMI (input pair gate bias), HOLD (level shifter)
 MC ─► [modulus register, D flip-flop on OUT rising, cleared by RSTN] ─► MCQ
 PD ─► [flip-flop on OUT falling, cleared by PD low] ─► bias clamps, VDDI source off, OUT held low
```

## Results

Every figure below is from one `signoff run signoff/husdiv.toml` (in `.ci/run` on a clone of
commit 0af70fe beside the project, so that `signoff run` compared the locked limits, with an empty
HOME; it ended SIGNOFF PASS on all five configurations; the run of d938bb4 ended the same with
every figure equal, and `doc/electrical.md` has every row at every corner from it), at the
specification's corners tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C),
ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), and at a fifth corner of the project's,
ss_cold_rclow (ss, 1.62 V, -40 C, resistors and capacitors low), the crossing where the supply
ripple moves OUT most. Four of the five blocks are drawn, and every whole-circuit bench simulates
their layouts: the input buffer, the bias, the MCML divide-by-4/5 core and the level shifter
(Magic's extraction, capacitance only; every run's `cells.spice` holds the four, "inbuf, extracted
by Magic" and the others); the divide-by-8, the output driver and the routed modulus register are
simulated from their netlists, which is why `signoff` labels the rows "schematic". CI runs the same
command on every landing and prints its own table.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| func_tt_div32, func_tt_div33 | 32 and 33 at 2.5 GHz, 400 mVppd | 32, 33 | tt | met, drawn blocks extracted |
| band_div32, band_div33 | 32 and 33, 2.0/2.3/2.6 GHz, 400 mVppd | 32, 33 | every corner | met, drawn blocks extracted |
| mc_settle | at most 4 input periods, 2.6 GHz | 3.04 (2.96 ss_cold, 2.92 ss_cold_rclow, 2.34 tt, 1.80 ff_cold) | ss_hot | met, drawn blocks extracted |
| sens150_div32, sens150_div33 | 32 and 33 at 150 mVppd, 2.5 GHz | 32, 33 | tt | met, drawn blocks extracted |
| supply_current | at most 7 mA | 3.72 mA | tt | met, drawn blocks extracted |
| ripple_shift | at most 80 ps, the rail's step at twelve phases | 45.3 ps | ss_cold_rclow (28.6 at ss_cold) | met, drawn blocks extracted |
| ripple_count | 33 under the ripple | 33 | every corner and phase | met, drawn blocks extracted |
| mismatch_div32, mismatch_div33 | 32 and 33 in every sample, 2.6 GHz | 32, 33 (10 samples) | ss_hot, ss_cold | met, drawn blocks extracted |
| startup | 33 from the start-up bound on | 33 | every corner | met, drawn blocks extracted |
| model_agreement | at most 1 | 0.22 (0.21 tt, 0.15 ss_cold_rclow, 0.11 ss_cold, 0.10 ff_cold) | ss_hot | met, held-out model against transistors, drawn blocks extracted |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | Icarus | met, RTL |
| flow_setup_slack, flow_hold_slack, flow_violations | slack at least 0, slow and fast Liberty, 5% derate; no violation | 2.34 ns, 0.14 ns, 0 | setup ss_n40C_1v60, hold ff_n40C_1v95 | met, routed netlist |
| stretch_2g8_div32, stretch_2g8_div33 | 32 and 33 at 2.8 GHz | 32, 33 | every corner | met, drawn blocks extracted (stretch) |
| stretch_phase_noise | at most -145 dBc/Hz | -148.7 dBc/Hz (-149.2 ss_hot, -152.6 tt), estimate from .noise, calibrated | ss_cold_rclow | met, estimate (stretch) |

The project adds rows of its own, all met at every corner in the same run: mc_first_div33 and
mc_first_div32 (the first output period after each change of MC counts for the new modulus, with MC
moved by a register clocked by OUT and at three other phases of the period), sens150_edges_div32 and
sens150_edges_div33 (150 mVppd at 2.0 and 2.6 GHz), startup_time (from the ramp's start to the first
OUT edge after which every period is right: 72.4 ns worst at ss_cold, bound 125 ns, 42% to spare),
and mc_settle_margin (at most 3.2 input periods in every mismatch sample at ss_hot and ss_cold:
3.10, 3% to spare, a finding: the modulus path's budget is spent, `budget/budget.py`). The
power-down rows, met at every corner in the same run: pd_current_tt (0.185 uA at tt, at most 1),
pd_current (at most 10 uA at every corner: 0.722 at ss_hot), pd_wake_time (from PD falling to the
first OUT edge after which every period is right: 106.9 ns at ss_cold, bound 125, 14% to spare, a
finding: 95.8 ns before the front end was drawn), pd_count_after_wake (33), pd_out_still (no OUT
edge in power-down), pd_out_least_pulse (no OUT pulse under 1 ns around either PD edge: 6.18 ns)
and pd_out_runts (none). Planted faults, each caught in the same run (five of five in husdiv's
configuration): `tests/faults/bias_vbn_clamp_floating.patch` draws the VBN clamp's drains onto
another net's lane in `layout/bias.tcl`, so VBN floats in power-down and the tails run
(pd_current_tt, 334 uA); `tests/faults/inbuf_tail_open.patch` leaves the buffer's tail straps out
of `layout/inbuf.tcl` (the model's a0 is gone; sens150_div32 miscounts); the others are the swapped
MC5 pair and the register's two RTL faults.

**The drawn blocks**, each with its own configuration of kind analog (`signoff/BLOCK.toml`):
Magic's and KLayout's DRC (full rules) and LVS against the leaf schematics clean, extraction, a
planted layout fault caught by LVS, and one row on the block alone at every corner (the same run;
`doc/electrical-BLOCK.md`):

| block | row | limit | worst figure | planted fault |
|---|---|---|---|---|
| input buffer (`layout/inbuf.tcl`) | inbuf_gain_2g6: gain from the pins to CK at 2.6 GHz, 150 mVppd, div45's clock load | at least 2.0 V/V (the budget's) | 2.45 at ss_hot (22%) | (none of its own; `inbuf_tail_open` in husdiv's) |
| | inbuf_rin_2g6: the pins' differential resistance at 2.6 GHz | 80 to 125 ohm (a reflection of 1/9 against 100 ohm) | 82.1 at ss_cold_rclow, 2.1 ohm inside (a finding: the termination follows the resistor corner) | |
| divide-by-4/5 core (`layout/div45.tcl`) | div45_ck_min_2g6: least CK swing at which the core alone divides by 4 at 2.6 GHz | at most 200 mVppd | 100 at ss_hot and ss_cold_rclow (50%); 250 of 250 before it was redrawn | one slave's clock gates crossed |
| level shifter (`layout/lshift.tcl`) | lshift_q2_min_2g6: least Q2 swing for rail-to-rail outputs at 2.6 GHz / 4 | at most 470 mVppd (80% of div45's Q2 at its worst corner) | 367.6 at ss_cold_rclow (22%) | INP and INN labels swapped |
| bias (`layout/bias.tcl`) | bias_branch_err: each branch against its design | within 5% | 2.75% (VBCK, ff_cold) | a mirror dummy's gate on VBN |

The core was redrawn with each pair's halves on their own sides of a mirrored column and VSS shields
between halves that run side by side: 0.72 to 1.05 fF between the halves of a pair, from 2.7 to 4.7
(`make pair-caps`; the NOR latch's halves 7.1% apart in load, Q2's 1.05 fF, both findings). The
level shifter was re-sized for its extraction (80 ps slower than its schematic when first drawn,
which put mc_settle at 3.22). The budget's split moved with the drawing: div45 is given 200 mVppd of
clock and the buffer a least gain of 2.0 (250 and 2.5 before), the level shifter is timed to LCKN's
rise and given 0.27 ns of the modulus path (the stages now sum to 1.27 ns of allocation against the
plan's 1.25, a finding) and 0.55 mA. `doc/design-notes.md` has each block's DRC and LVS failures met
on the way, with cause and fix. The drawn blocks' picture is `doc/blocks-layout.png` (`make
picture`, from the built GDS).

Findings of this circuit that no row fails, written down and not passes: mc_settle_margin keeps 3%
of its 3.2 input periods and pd_wake_time 14% of its 125 ns (above); the input's differential
resistance at the low-resistance corners; the level shifter's current, 0.54 mA at tt, over its
first allocation of 0.50; the NOR latch's halves and Q2's coupling in the core; the findings of the
run of 96b695f on the circuit with only the core drawn (the least input at ss_cold_rclow, the
ripple at 2.0 GHz, 4 of 10 mismatch samples at 150 mVppd at ss_cold_rclow), which were not run
again on this circuit (`doc/design-notes.md`).

CI (`.ci/run` on the clone of d938bb4, the same circuit and rows, every figure equal to the run of
0af70fe; the div45 configuration's scan at its row's 2.6 GHz only): 35.8 min wall on 8 cores (the
husdiv configuration's spec check 1943 s; the drawn blocks' four configurations beside it on two
jobs), over its 30-minute aim and within its 120-minute limit: a finding (the run of 0af70fe took
44.6 min). With the four drawn blocks' extractions each whole-circuit run takes half as long again
(divide at tt 1.08 core-minutes, 0.72 before), every finger of a drawn device being its own
transistor in the netlist, and the ripple bench's five runs take 19 minutes each
(`budget/budget.py` records the wall time). Before the blocks were drawn CI took 25.4 min
(96b695f).

The phase-noise floor is an estimate: ngspice has no periodic noise analysis. The `noise` bench
(`benches/noise/run.py`, `make noise`) runs the whole IP dividing by 32 at 2.6 GHz and 400 mVppd,
follows each OUT rise back through the retime flip-flop's RB, the level shifter's LCKN, Q2 and CK,
and linearises each stage there in its own .noise deck with its real load (input buffer with its
termination and bias, div45's Q2 slave, level shifter, retime flip-flop, output driver).
`model/jitter.py` divides a linear stage's output noise, 1 MHz to 100 GHz, by its output slope (the
buffer, div45). A limiting stage's output noise (level shifter, retime flip-flop, driver) is
referred to its input frequency by frequency, through its gain at the crossing, integrated from
1 MHz up to 0.35 over its input edge's 10-90% time in the chain, and divided by the input's slope.
The stages add in power, and L = 4 pi^2 f_out sigma_t^2. The rule was calibrated once on
transistors (`make noise-calibrate`, tt, record `benches/noise/calibration.toml`): a seeded white
source with the level shifter's own input-referred noise (15.4 nV/sqrt(Hz), a PWL of normal samples
every 10 ps from a fixed seed) in series with Q2 at the level shifter's input, in the chain's
transient, moved 48 OUT rises by 257 fs rms against a noiseless run, where the rule predicts 123 fs:
measured over predicted 2.09, 95% 1.74 to 2.61 (2.04 over the 379 LCKN rises). The rule alone
understates, so the bench multiplies the limiting stages' sigma by 2.61, the interval's upper end,
at every corner (measured on the level shifter at tt, carried over to the retime flip-flop, the
driver and the other corners), and prints the rule alone beside it. At tt sigma_t is 414 fs (level
shifter 325, div45 221, buffer 102, retime 57, driver 56 fs), -152.6 dBc/Hz; at ss_hot 610 fs,
-149.2 dBc/Hz; the worst corner is ss_cold_rclow, 647 fs (level shifter 593), -148.7 dBc/Hz,
within the 0.7 ps allocation (703 fs before the front end was drawn), against the -145 dBc/Hz row
(the rule alone: 275 fs at tt, 403 at ss_hot, 327 at ss_cold_rclow; the noise bench in the
clean-clone run of d938bb4, the four drawn blocks extracted; the same rows' figures as the run of
0af70fe). The bench also prints that the kit's res_high_po makes its 4kTR noise in
.noise (termination and latch load, ratio 1.000).

The specification's crossings are run by `make crossings` into `doc/crossings.md`, and the least
input that divides by `make sensitivity-min` into `doc/sensitivity-min.md`. Every part of the
specification is built and every row is met, so the pending list, `signoff/pending`, is empty.
The datasheet is `doc/datasheet.md`; `make electrical` writes its tables (`doc/electrical.md`,
and `doc/electrical-BLOCK.md` for each drawn block) from the last `signoff run`, and `make curves-record` and `make curves`
its supply-current and ripple curves.

## The divider model

`model/husdiv.py` holds the model as its equations, every parameter fitted from block benches at
the corner:

- least input: ain_min(f) = ck_need(f) / gain(f), with gain(f) = k_term k_in a0 / sqrt(1 + (f/f_pole)^2) k_out
  (termination, input coupling, the pair with its real load, output coupling: `inbuf_gain`, the
  pair's gain at 0.5 to 4 GHz, the ratios at 2.0 and 3.0 GHz), and ck_need = max(ck_min, ck_floor):
  div45's least CK swing, a V around f_lock = 4 x its self-oscillation with a slope each side
  (`div45_ckmin`: div45 alone, each CK side a sine behind the buffer's own output devices, Q2 on
  the level shifter, a bisection at each frequency), and the level shifter's floor, the CK swing at
  which div45's Q2 swing (the same bench's sweep at 2.0, 2.3, 2.7 and 3.0 GHz) reaches the least Q2
  swing for rail-to-rail outputs (`lshift_q2min`, the level shifter alone), which sets the least
  input at ss_cold_rclow. No fit point of any of the three benches lies within 0.1 GHz of 2.5 GHz,
  the model's own figure (the model refuses one), so model_agreement judges a prediction;
- OUT's edge shift under the ripple: the front end's answer to the rail's 50 mV step at OUT (bias,
  buffer and div45 on the stepping rail, the CMOS stages steady and fed Q2 less its ride on the
  rail: Q2's crossing, its levels and the level shifter's bias) plus the CMOS stages' own answer
  (level shifter, div8, retime flop and driver on the stepping rail with Q2 riding on it, OUT read at
  the centre's half rail as the ripple bench reads it), each the worst of twelve phases of the step
  (`cmos_step`); the two add where they move OUT the same way. Both parts are transistor answers of
  one deck, the front end measured through the real CMOS stages and the CMOS stages fed the real
  Q2: a superposition of two measured answers, not a prediction from separately fitted blocks, and
  nothing in it is held out;
- the additive jitter has its place in `model/jitter.py`, apart.

The command bench `sensmodel` (`benches/sensmodel.py`, the row model_agreement) runs the three
sensitivity benches at the corner, fits the model, predicts the least input at 2.5 GHz and bisects
the transistors' own on a 5 mVppd grid with the divide deck's circuit (the drawn blocks extracted), from a
bracket of the prediction +- max(15%, 10 mV) whose two ends it runs first; each run stops at its
first wrong count. It prints vmin_model_mv, vmin_tr_mv and agree. The held-out prediction against
the transistors at 2.5 GHz (row model_agreement in the clean-clone runs of 0af70fe and d938bb4, the
four drawn blocks extracted): 7.9 against 10 mVppd at tt (agree 0.21), 27.2 against 25 at ss_hot
(0.22), 8.9 against 10 at ss_cold (0.11), 26.0 against 25 at ff_cold (0.10), 48.5 against 50 at
ss_cold_rclow (0.15; 103.5 against 95 before the core was redrawn and the level shifter re-sized);
the table with the earlier in-sample model's figures is in `doc/design-notes.md`.

Outside CI, `make sensitivity` draws the model's curve from 0.5 to 4 GHz at the five corners
beside its fit points and the transistors' least inputs of `doc/sensitivity-min.md`
(`doc/sensitivity.csv`, `doc/sensitivity.png`), and `make edge-shift` writes the model's edge shift
beside the ripple bench's worst phase and the bench with the front end or the CMOS stages rippled
alone (`doc/edge-shift.md`): 18.3 ps against 17.9 at tt (1.02), 54.9 against 55.1 at ss_cold_rclow
(1.00); with the front end rippled alone the bench moves OUT by 12.7 ps and with the CMOS stages
alone by 41.7 (5.7 and 14.6 at tt). `tests/faults/inbuf_tail_open.patch` leaves the buffer's
tail straps out of its drawing (the model's a0 is gone) and the typical 150 mVppd row catches it.
`make sensitivity`, `make sensitivity-min` and `make edge-shift` were run on this circuit (their
steps one by one, this tree; the records name their commands).

## Running it

The project needs ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD on
the PATH, the OpenROAD flow scripts under `FLOW_HOME`, the sky130A kit under `PDK_ROOT`, Python 3 (the packages in `requirements.txt`, which `make` installs), GNU make, and
`signoff`, the project's sign-off command. Magic and netgen draw, check and extract the drawn
blocks' layouts; KLayout (the Python module in `$PYTHON_EXE`) draws their picture. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that every failing item is on the pending list.

```
make          # packages, netlists, then the divide bench at tt, 2.5 GHz, 400 mVppd: counts and current
make test     # packages, the project's tests, then signoff run on every configuration, with wall times
```

`.ci/run` checks the tools and calls `make test`. Other targets, outside CI: `make budget` prints
the error budget, `make budget-measure` refreshes its measured column from the block benches,
`make sweep-fine` runs the fine frequency sweep into `doc/sweep-fine.csv`, `make crossings` runs the
block benches, the divide, the ripple and the power-down bench at the specification's crossings
(and at ff, 1.98 V, 85 C, the leakage crossing) into `doc/crossings.md`, `make sensitivity-min`
searches the least input that divides into `doc/sensitivity-min.md`, `make input-range` runs the
divide bench at the five corners, 150, 400 and 800 mVppd, 2.0, 2.3 and 2.6 GHz into
`doc/input-range.md` (every count and the supply current), `make sensitivity` and `make edge-shift`
draw the model's records, `make noise-calibrate` calibrates the noise rule on transistors into
`benches/noise/calibration.toml`, `make picture` draws `doc/blocks-layout.png` from the built
GDS, and `make pair-caps` prints each of the core's pairs' extracted loads and the coupling between
its halves (`layout/pair_caps.py`).

The modulus register is `rtl/husdiv_mc.sv`, one flip-flop. `make logic` runs its self-checking
bench, which closes the register around a model of the divider (`tb/husdiv_model.sv`) and drives MC
as a swallow counter does and at random, and its reset test, both in Icarus. `make flow` takes it
through the kit's stock OpenROAD flow (`flow/flow.sh`, into `build/flow`), clocked by OUT at
2.8 GHz / 32, and times the routed block one Liberty corner at a time (ss_100C_1v60, ss_n40C_1v60,
ff_n40C_1v95, with a 5% derate on cells and nets). The kit has no Liberty at 1.62 or 1.98 V, so the
slow corners are taken at 1.60 V and the fast one at 1.95 V. `make netlists` turns the flow's final
netlist into the subcircuit `husdiv_mc` of kit cells (`build/husdiv_mc.spice`), which every
whole-circuit bench simulates. The flow adds a buffer on each port, so at the MC pin the register
needs MC stable from 0.87 ns before OUT rises (ss_n40C_1v60) and no hold (its hold is -0.04 ns at
ff_n40C_1v95); `flow/figures.py` prints that window from the STA of `make flow`.

```
make logic    # the register's bench and reset test: failures and unknown outputs
make flow     # the stock flow and the final timing: slacks and routing and DRC violations
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ripple included | one rail for every block |
| INP, INN | input | AC-coupled, 100 ohm differential termination | VCO sine; ain is the Vppd that a matched load receives |
| IREF | input | 0.8 to 0.9 V | 50 uA reference current sunk into an NMOS diode |
| MC | input | CMOS | modulus: 0 divides by 32, 1 by 33; sampled on OUT's rising edge |
| RSTN | input | CMOS | clears the modulus register; the dividers need no reset |
| PD | input | CMOS, high = down | power-down: taken at the next fall of OUT, released at once; OUT held low, the counters and the modulus register keep their state, IREF still sunk (through the VBN clamp) |
| OUT | output | CMOS | fin/32 or fin/33; drives sky130_fd_sc_hd clock pins; low in power-down |

The modulus applies from the output period that the OUT rising edge opens: MC must be stable around
that edge for the register's setup and hold.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics, drawn by hand, and their symbols |
| `spice/` | hand-written levels: `div45.spice`, `div8.spice`, `husdiv.spice` (top) |
| `layout/` | the Magic scripts that draw the input buffer, the divide-by-4/5 core, the level shifter and the bias (`inbuf.tcl`, `div45.tcl`, `lshift.tcl`, `bias.tcl`, with the shared primitives of `prims.tcl`; `make layout` builds `build/layout/BLOCK.gds`, and `signoff/BLOCK.toml` judges each one's DRC, LVS, extraction and one row on the block alone); `picture.py`, which draws the blocks' picture; `pair_caps.py`, which reads each pair's loads from an extraction |
| `benches/` | ngspice decks `divide`, `ripple`, `startup`, `powerdown`, the counting code `count.py`, block benches in `blocks/` (among them `bias_op`, each bias branch against its design, and `inbuf_supply`, the buffer loads' supply), the table generators |
| `budget/` | the error budget and its measured figures |
| `signoff/` | the whole prescaler's sign-off configuration (`husdiv.toml`), each drawn block's own (`inbuf.toml`, `div45.toml`, `lshift.toml`, `bias.toml`), the locked limits and the pending list |
| `crossings/` | the configuration of the specification's crossings (outside CI) |
| `rtl/` | `husdiv_mc.sv`, the modulus register |
| `tb/` | the register's self-checking bench, the divider's behavioural model and the reset test |
| `flow/` | the flow script, its `config.mk` and SDC, the reader of its reports (`figures.py`) and the converter of its netlist to SPICE (`netlist_spice.py`) |
| `tests/` | the project's own tests, their cases and planted faults |
| `doc/` | design notes, the review table (`design_review.rst`), the crossings, least-input and fine-sweep tables, and `blocks-layout.png`, the drawn blocks (generated by `make picture`, not drawn by hand) |
