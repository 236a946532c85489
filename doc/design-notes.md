# Design notes

Each design failure met on the way to the first working prescaler, with its cause and the fix that
went in. Figures are from schematic runs of the block benches named, with `signoff sim` at the
corner given.

## bias and inbuf

- **Input pair tail in triode, gain 2.06 (inbuf_gain, tt).** A first VCMI of 0.95 V left only
  0.17 V across the tail. VCMI is now a replica of the input pair stacked on a res_high_po drop of
  0.33 V, so the tail sees 0.26 to 0.32 V at every corner.
- **Coupling time constants too long.** The first gate and clock bias resistors (10 to 12 kohm)
  gave 5 to 10 ns, longer than the benches' settling allows. They were cut to 3.45 and 5.1 kohm, which
  stay at or under 3.2 ns at high resistance.
- **Bias branch too wide.** The first mirror sink took 50 uA (150 uA in all). It was halved, and the
  block draws 0.11 mA with IREF.
- **MIM bottom plate on the buffer drains.** Adding 10 fF per drain for the bottom plate cut the tt
  gain from 2.94 to 2.80 and the bandwidth from 5.0 to 4.4 GHz. It stays in the estimate.
- **Start-up took over 100 ns (startup, tt).** The VCMI branch carried 25 uA and had to charge its own
  0.8 pF decoupling and both 0.8 pF input coupling caps to 1.1 V, so the buffer gave no clock for about
  100 ns after the supply ramp, and div45 free-ran near its self-oscillation (counts of 20 and 21).
  The VCMI branch now carries 50 uA and has no decoupling cap of its own; the counts were then right
  from about 65 ns after the ramp start at tt.
- **Start-up still took 115 ns at ss_cold (startup, ss_cold: only two periods in the window).** The
  11 kohm VBN filter and about 1.5 pF of tail gates and decoupling made VBN settle in 60 to 100 ns,
  and near threshold the mirrors that make VCMI and the lshift tail follow VBN steeply, so VCMI
  reached 1 V only at 120 ns. The filter resistor went down to 2.9 kohm (4 ns with the tail gates;
  the 0.8 pF cap alone is 80 ohm at 2.5 GHz against kickback). The counts are now right from 40 to
  80 ns after the ramp starts at every corner (startup, all four corners, counted from several
  settling times).

## div45

- **No division at small clock swing.** With the sensing clock device at W=4, the hold device at W=3
  and a latch pair of W=1.5, the sensing side overpowered the hold and the latches passed data in
  both clock phases (self-oscillation near 11 GHz, Q2 at 1 to 2 input cycles). The sensing clock
  device went down to W=2, the hold device and latch pair up to W=4.
- **Bench drove twice the stated clock amplitude.** Each side had been driven with ain/2, so sizes that
  passed at "300 mVppd" had seen 520 mVppd. The bench now drives a quarter of the ppd figure per
  side, scaled for the coupling network, and prints the amplitude that arrives (`ck_ppd_mv`).
- **Q2 swing too large at large clock.** A tailless latch's current follows the clock peak, so with
  2.9 to 4.1 kohm loads Q2's low level fell to 0.58 V at 1.2 Vppd of clock. A PMOS diode clamp did not
  help (the threshold is too high). The loads went down to about 2 kohm. The cost is a 0.32 V swing
  at 300 mVppd of clock.
- **A failed measure voids a run.** Q2 falls are now counted with vector operations before any
  `meas`, so a run with too few edges prints a count instead of stopping.

## lshift and div8

- **A cross-coupled PMOS load alone never flips.** With a constant tail current the latch had
  nothing to change it. Diode loads were added, with the cross-coupled pair weaker than the diodes.
- **A PMOS pull-up second stage against an NMOS latch stuck half-way at ff_cold.** Its gate reached only
  VDD - 0.8 V and a Miller kick lifted the high node 0.15 V above VDD. The stage was replaced.
- **A skewed-inverter second stage gave no output at ss_hot and ss_cold.** At ss, -40 C the PMOS
  threshold is about 1.0 V, so the first stage collapsed. Wide diodes at small swing now feed a
  current-mirror push-pull stage.
- **A larger cross-coupled pair, a bleed current or an NMOS kill pair made lshift slower.** Each gave
  more swing or contention on the released side. The pair stays at minimum width.
- **MC5P and MC5N skewed by 130 ps, crossing at 0.08 V.** The DCVSL rising rails are slow while C's
  falling edge is fast, so both rails of the modulus pair were low together (the starving case of
  DR-6). The two paths were sized against each other: skew under 20 ps, crossing at 0.75 to 1.03 V
  (div8_delay, all corners).

- **Modulus path over its 1.25 ns: 1.46 at ss_hot, 1.40 at ss_cold, the OR 0.42 against 0.25
  (DR-15).** Toggles B and C wait for two DCVSL edges each: the true rail of the stage before falls
  against a fully-on cross-coupled PMOS, then its complement rises and opens their slave's foot (0.22
  to 0.25 ns). The OR's output stages (4 um series PMOS, 1 um series NMOS) took 0.11 ns from half to
  90% of the swing on 15 fF. The toggle's slave is now skewed for the wrap 111 to 000, where every Q
  falls and every QB rises (Q pull-up 1.75 um, QB pull-up 3.5 um, pull-downs 4.5 um; the foot stays
  3 um, so the level shifter's load is unchanged; a 5 um foot moved the ripple shift at a bad phase
  from 77.8 to 79.5 ps at ss_cold); mc_or's MC5P stage is 10 um with a 4 um X2 pull-down, its MC5N
  stage 2 um with a 2.5 um Y2 pull-up, and MC5P still rises 5 to 12 ps before MC5N falls. div8_delay:
  block sum 1.13 ns at ss_hot, 1.12 at ss_cold; divide at 2.6 GHz, 400 mVppd: mc_settle 2.60 and
  2.58, at most 2.69 over 30 mismatch samples at each (schematic, with the first-step level shifter,
  buffer and driver). The OR (0.27 ns) stays over its planned 0.25 and the toggles (0.45 to 0.47)
  under their 0.54: a faster MC5N stage reached 0.253 ns at best and let MC5N fall before MC5P rose at
  ss_cold, so the budget now gives the OR 0.28 and toggle A 0.15, and, after the wider level
  shifter, Q2 0.12 and the level shifter 0.19 (sum 1.20 of 1.25; `make budget-measure`: 1.14 ns at
  ss_hot, 1.12 at ss_cold). Costs: Q now
  rises later, so MC5 releases 0.07 to 0.16 ns later (with MC5N up first at every corner); the faster
  OR passes one more ripple glitch per output period at ss_cold and ff_cold (div8_func); div8 draws
  0.24 mA at tt.
- **No wire on MC5 in the whole circuit.** The block benches loaded MC5P and MC5N with 15 fF, the
  top level with nothing, so the divide bench's mc_settle left out the wire from div8's OR back to
  div45. The top level now carries 10 fF on each.

## Whole circuit

- **Counts read from the wrong input edge.** The first divide runs measured `mc_settle` and the
  OUT delay from the input's rising zero crossing, but div45 switches on CKP falling, which is in
  phase with the input's falling crossing. The divide bench's post now takes the falling crossing
  as the launching edge; the figures fell by half an input period.

## Repairs after the review of the first circuit

- **The ripple bench measured one phase of the ripple (DR-12).** With the rail's step at 12 ns the
  shift was 53.6 ps at ss_cold; moved across the output period it reached 118 ps at ss, 1.62 V,
  -40 C with res and cap low (a diagnostic deck that steps the rail at 14 moments 0.1 ns apart,
  schematic). The bench now steps the rail at twelve phases of one output period and the fifth
  corner ss_cold_rclow keeps that crossing in CI.
- **Where the shift came from.** A deck that stepped only one block's rail at a time (ss_cold_rclow,
  step 0.5 ns before an OUT edge, schematic) split the 58 ps of one step into -38 ps from the input
  buffer and bias rail, +8 from div45's rail and -28 from the CMOS path's own rail (level shifter -14,
  retime flip-flop and driver -14). Q2 moved under 3 ps in every case. The buffer's drains follow the
  rail through their load resistors, C4 and C5 pass the step to the clock pairs' bias (+30 to +38 mV,
  decaying over about 10 ns through R11, R12 and VBCK), div45's current and Q2's low level follow, and
  the level shifter, which integrates Q2 over about 250 ps at ss_cold, moves its edge by 35 to 45 ps.
- **Tried and dropped (each on the same diagnostic deck, OUT shift over one ripple period):**
  a level shifter with a 3 times wider pair or a 2 times larger tail (the larger tail miscounted one
  period, 38 cycles, at the falling step); a folded buffer with PMOS current-source loads into an
  NMOS diode (the drains still followed the rail at 76% through the sources' output conductance:
  97.5 ps against 111.5); a common-mode load of diode and cross-coupled NMOS on the clock nodes (it
  rectified the clock, the clock bias fell 0.11 V and div45 stopped at ss_cold_rclow); a 2.5 kohm clock
  bias resistor with a 3.2 pF VBCK (106 against 118 ps); a plain 56 ohm and 32 pF filter on the
  buffer loads' rail (85 ps on the twelve-phase bench, the step now peaking 2 to 4 ns later); and an
  AC-coupled self-biased inverter as the level shifter (slower at ss_cold, 326 ps, and no output at
  0.3 V of Q2 a side).
- **Fix: a sourced, filtered rail for the buffer's loads, and a one-inverter driver.** VDDI feeds the
  770 ohm loads: a PMOS source with its gate held to the rail by 0.8 pF gives 80% of the 1.3 mA, so a
  step moves no current into VDDI; 300 ohm gives the rest and with 32 pF of gate decap makes a 10 ns
  filter. The output driver is one inverter on the retime flop's QB, so OUT's rise follows an NMOS
  fall with no PMOS stage between. Ripple bench, twelve phases: 62.6 ps at ss_cold_rclow, 42.9 at
  ss_cold (schematic), against 85 and 56 with the plain filter.
- **The level shifter lost small Q2 at ss_cold_rclow (DR-14).** At 150 mVppd and 2.6 GHz, with res
  low, Q2 was about 0.3 V a side and OUT counted 28 and 36. In the block alone (Q2 from an ideal
  source, ss_cold) the rise delay grew to 660 ps at 0.3 V a side: the 3 um PMOS diodes left the input
  pair in triode. Wider diodes (6 um) with the mirrors kept at 1.33 times (8 um), and the tail at
  200 uA, switch at 0.3 V a side in 216 and 433 ps at the same speed as before at full swing (191 and
  272 ps). The whole circuit then divides at 150 mVppd, 2.0 and 2.6 GHz, at all five corners, and the
  ripple shift fell to 61.7 ps at ss_cold_rclow and 30.7 at ss_cold (schematic). Low-threshold PMOS
  (L 0.35 um) also worked at small swing but was 45 ps slower.
- **Start-up counted too late (DR-13).** With IREF ramping with the rail, the last wrong period ended
  at 58 ns (tt), 62 (ff_cold), 89 (ss_cold_rclow), 92 (ss_hot) and 104 (ss_cold) after the ramp's
  start (startup bench, schematic), so the old count from 100 ns skipped a wrong period at ss_cold.
  The bench prints the start-up time; the own row bounds it at 125 ns and counting starts there
  (102 ns at ss_cold after the modulus-path change, `signoff run`).
- **Leaf schematics were typed out, not drawn (DR-11).** Each leaf's `.sch` was a grid of devices on
  net labels written by a script from device lists, so no reader could see a topology in it. The ten
  leaves are now drawn by hand in xschem (supplies at top and bottom, differential halves mirrored,
  wires, the reason for each size beside its device). A one-off comparison of each new netlist with
  the old one found all 182 devices equal in model, W, L, nf, junction expressions and connections, up
  to the names of internal nets, and div8_func, div45_divide, bias_op and inbuf_gain at tt gave
  identical figures before and after (schematic). The design changes above were then drawn into
  inbuf, outdrv and lshift; inbuf's new netlist was compared in the same way with the netlist of the
  changed device list (33 devices equal, cards in another order).
- **The MC guard excluded a swallow counter's timing (DR-16).** The counting code failed any MC edge
  within 1 ns of OUT rising, while a counter clocked by OUT moves MC 0.3 to 0.5 ns after it. MC now
  comes from a kit flip-flop clocked by OUT (0.27 and 0.36 ns after OUT at tt, divide bench), and the
  guard is the modulus register's setup and hold (0.45 ns before, 0.10 ns after OUT rising, from the
  kit's dfrtp_1 tables at the slow corners).
- **The first drawing of div45 stopped dividing at 2.6 GHz.** Each latch's QP and QN tracks ran
  0.2 um apart in three channels, with their metal3 straps side by side over 22 um; Magic put 10 fF
  between the halves of each latch output (20 fF against the swing, where the schematic carried 2 fF
  of wire estimate), and the core free-ran at a 2 ns Q2 period whatever the clock (div45_sens at tt on
  the extracted core: no least swing found at 2.6 GHz; with the P-N coupling removed from the same
  netlist, 50 mVppd). Fix: the halves of every pair are kept apart (a tail net, another strap or
  0.7 um between them; CK and Q2, which run the whole width, 1.7 um), each column's tracks span only
  their vias, and the link channel sits under the loads. P-N coupling is now 3.2 to 3.9 fF a latch
  and 5.3 fF on Q2; div45_sens on the extracted core gives 175 mVppd at tt, 50 at ss_cold_rclow and
  ff_cold at 2.6 GHz (`signoff sim signoff/div45.toml div45_sens`, extracted). The divide bench on the
  extracted core (tt, ss_hot, ss_cold, ss_cold_rclow, ff_cold; 2.0 and 2.6 GHz; 150 and 400 mVppd;
  `signoff sim`, extracted) still loses OUT at 150 mVppd at ss_cold_rclow and puts mc_settle at 3.09
  input periods at ss_hot, so the prescaler's rows stayed on the schematic until the core was mended
  (next two notes).
- **The drawn core's fingers were half the schematic's width.** To interleave every pair A B B A,
  the second drawing split each device into fingers of half its width (clock devices 1 um, data pairs
  0.75 and 1 um). Those fall in a narrower bin of the kit's nfet model: at ss, -40 C and the clock's
  0.92 V gate bias, four 1 um fingers carry 51 uA where one W = 4, nf = 2 device carries 70 uA (a
  one-off operating-point deck, ngspice). The latches lost a quarter of their current, and at
  ss_cold_rclow with 150 mVppd at 2.0 GHz the extracted core's Q2 swung 0.24 V where the schematic's
  swings 0.40 V (same clock, 0.37 Vppd on CK), too little for the level shifter, so OUT never moved.
  Fix: each finger is drawn at the schematic's W/nf: the clock devices H S H in fingers of 2 um
  (common centroid with one sensing finger in the middle), each data device one finger of 1.5 or
  2 um (A B, mirrored, with dummies), the latch pair A B B A in fingers of 2 um, and the latch pair's
  schematic now says nf = 2, as drawn. Q2 then swings 0.35 V in the same run and every divide row is
  met at 150 mVppd. The row pitch grew by 3 um.
- **The core was slow at ss_hot on its wires.** div45_sens on the extracted core at ss_hot gave
  300 mVppd of least clock at 2.6 GHz (at most 250), where the schematic without wire estimates gives
  150; removing only the couplings between the halves of each pair from the same netlist gives 50,
  halving every wire capacitance also 50 (one-off edits of the run's netlist, ngspice). Spreading the
  Q straps (0.7 um more) or the link pair (1 um more) took only 0.02 to 0.2 fF off each pair's
  coupling, which is spread over the crossings and the devices' own stripes. Fix: a plain latch's data
  pair sits in the upper data row, beside its latch pair, so its Q straps and the next latch's input
  straps are 6 um shorter: 1.4 fF less on Q1 and M2, 0.7 on Q2, and 250 mVppd at ss_hot (met, with no
  step of the bench's scan to spare).
- **Extracted loads against the schematic's estimates.** `signoff extract signoff/div45.toml div45`
  (Magic, C only, the layout of this commit); each figure is the node's whole extracted capacitance,
  to ground and to every other net, in fF. The schematic carried 2 fF on each Q node (5 on Q2), 1 fF
  on each tail and no estimate on CK; the extracted Q nodes carry 5 to 10 times that. In all,
  div45.wiring_fF = 215.9 (`signoff run signoff/div45.toml`, pex). LVS passed at the first run of
  this drawing, and Magic's full DRC found nothing new.

  | latch | QP / QN | between QP and QN | sensing tail net1 | holding tail | n2 |
  |---|---|---|---|---|---|
  | M1 (nor) | 12.8 / 12.8 | 3.3 | 4.5 | 10.1 | 4.4 |
  | S1 | 9.5 / 11.6 | 3.3 | 4.8 | 10.3 | - |
  | M2 | 9.5 / 11.6 | 3.3 | 4.8 | 10.2 | - |
  | S2 (Q2, out) | 19.7 / 21.2 | 4.7 | 4.8 | 10.2 | - |
  | M3 (and) | 14.0 / 14.9 | 2.7 | 9.0 | 10.2 | 4.4 |
  | S3 | 10.6 / 13.2 | 3.1 | 4.8 | 10.3 | - |

  CKP 13.5 and CKN 14.9 fF (9.7 and 11.0 to ground, 2.8 between them), MC5P 3.4 and MC5N 3.2 fF. The
  halves of a pair differ by up to 2.6 fF: in the A B B A latch pair QN's outer stripes face the
  holding tail across the finger gaps where QP's face each other (2.1 against 1.4 fF to the tail),
  and the QN strap runs nearer the next column's tie strap. CKN carries 1.4 fF more than CKP: both
  tracks run the whole width with nine gate stubs each, but CKN is the upper track, so its stubs are
  2 um longer and cross under CKP. The divide and ripple rows are met with these differences; they
  are not mended in this drawing.
- **What extraction moved (`.ci/run`, `signoff run signoff/husdiv.toml`, extracted core).** Every
  row is met at every corner. mc_settle went from 2.75 to 3.01 input periods at ss_hot (3.05 in the
  mismatch samples, own bound 3.2): the path from the launching input edge runs through the core's
  clock-to-Q2 and Q2 itself into the level shifter, and Q2 now carries 19.7 and 21.2 fF where the
  schematic estimated 5. The ripple shift went from 61.7 to 57.4 ps at ss_cold_rclow. The start-up
  time went from 102 to 116.6 ns at ss_cold (own bound 125, 7% to spare): a one-off run of the
  start-up deck at ss_cold with the bias nodes saved shows the core free-running from 30 ns, then,
  as the buffer's swing grows with VCMI (still 0.93 V at 80 ns, charged by 50 uA), VBCK dipping from
  0.91 to 0.78 V at 80 to 90 ns and Q2 collapsing for about 10 ns before it divides; the heavier
  extracted Q nodes need more of VBCK than the schematic's did. The cause is the bias's charging and
  the clock's rectification on VBCK (DR-13, DR-14's neighbour), not a wire that the drawing can take
  away; the figure is left at 116.6 ns with its own bound unchanged. The input buffer's gain into
  the drawn core's clock (13.5 and 14.9 fF of wire on CKP and CKN) fell by about 8%, from 3.33 to
  3.05 at ss_cold and from 2.41 to 2.23 at ff_hot_low, its bandwidth from 4.7 to 3.8 GHz at ss_cold
  (`make crossings`, inbuf_gain); the least inputs that divide (`make sensitivity-min`, extracted)
  still leave 30% of the 150 mVppd rows at every corner and crossing.
- **DRC on the way (Magic, full rules).** A via1 on a 0.23 um source or drain stripe needs 0.03 of
  metal1 beyond it along the stripe (each via1 now carries its own 0.26 x 0.32 metal1); tie strips
  need local interconnect beyond their contacts; the keeper diffusion stands 0.525 um off the
  precision-resistor marker, which overhangs the resistor (the keeper moved to 0.69 um from RN).

## Repairs after the review of the built specification, and the power-down mode

- **The bias mirrors were starved at ss_cold (DR-22).** M2 was one 2.5/0.5 device and M3 to M5
  PMOS of L = 0.5 with 0.26 V of drain against their diode's 0.85 V: at ss, 1.62 V, -40 C M2
  carried 20.1 of 25 uA, the VBCK replica M6 19.1 of 25 and the VCMI branch 35 of 50 uA. Unit
  copies of M1 alone were tried first (scratch decks, ngspice): at equal finger widths they matched
  M1 to 0.5% at equal Vds but moved with Vds, from 45.2 to 51.7 uA for a 50 uA unit as Vds went from
  0.25 to 1.2 V, and a 2.5 um finger against M1's 5 um added 12%. Fix, drawn in `xschem/bias.sch`:
  M2 is two stacks of two M1 units (the lower half of each sits at a Vds that the upper one sets, so
  the sink ignores its drain, which moves from 0.38 to 0.94 V over corners and crossings); the PMOS
  mirror is L = 1 in 8 um fingers (M3 eight, M5 nine, so 9/8 of the stacks' 44.4 uA, 50 uA, feeds
  VCMI; M4 ten, 55.6 uA, feeds VBCK); RS (9 kohm) sits between M3's drain and its gate, so M3's Vsd
  is its Vsg plus 0.4 V, near M4's and M5's drains; M6 is one 2 um finger like div45's clock
  devices, at 27.8 uA/um (next note). The stacks' design is 8/9 of IREF, which the upper halves'
  body effect gives at every corner. Each branch at every corner and crossing, against its design (bias_op, `signoff sim signoff/husdiv.toml bias_op`
  and `signoff sim crossings/husdiv-crossings.toml bias_op`, schematic; the branches are the same
  devices in every run):

  | corner | M2 stacks, uA (44.4) | VBCK M6, uA (55.6) | VCMI M7, uA (50) | PMOS gate line, V |
  |---|---|---|---|---|
  | tt | 44.59 (+0.3%) | 56.31 (+1.4%) | 50.04 (+0.1%) | 0.66 |
  | ss_hot | 43.86 (-1.3%) | 55.36 (-0.4%) | 48.81 (-2.4%) | 0.56 |
  | ss_cold | 44.17 (-0.6%) | 55.16 (-0.7%) | 48.64 (-2.7%) | 0.38 |
  | ff_cold | 45.16 (+1.6%) | 57.06 (+2.7%) | 50.87 (+1.7%) | 0.76 |
  | ss_cold_rclow | 44.17 (-0.6%) | 54.91 (-1.2%) | 48.77 (-2.5%) | 0.38 |
  | ff_hot_low | 43.70 (-1.7%) | 55.07 (-0.9%) | 48.94 (-2.1%) | 0.58 |
  | ff_cold_rchigh | 45.16 (+1.6%) | 57.38 (+3.3%) | 50.94 (+1.9%) | 0.76 |
  | ff_hot_high | 44.64 (+0.4%) | 56.88 (+2.4%) | 50.73 (+1.5%) | 0.94 |
  | sf_tt | 44.59 (+0.3%) | 56.31 (+1.4%) | 50.05 (+0.1%) | 0.62 |
  | fs_tt | 44.59 (+0.3%) | 56.31 (+1.4%) | 50.01 (+0.0%) | 0.71 |

  Every branch is within 3.3% of its design. The bias now draws 0.201 mA with IREF (bias_op, tt),
  against 0.133 before.
- **The clock bias at 25 uA/um lost the 150 mVppd row at ss_cold_rclow.** With M4 at 50 uA (M6 at
  div45's nominal 25 uA/um), the clean-clone run of c8a8f3c missed sens150_edges at
  ss_cold_rclow, 2.6 GHz, 150 mVppd: Q2 swung 0.26 V a side and OUT stopped (divide bench, extracted
  core). The old replica, a 1 um finger starved to 19 uA, had set VBCK 10 mV higher there (0.920
  against 0.910 V) because a narrow finger needs more gate for its current. Scratch runs of the same
  deck: the old level shifter with the new bias divided, as did the new level shifter with the old
  bias (Q2 0.29 to 0.32 V a side) or with M4 at 55.6 uA; 39 uA in VCMI instead of 50 changed
  nothing. M4 went to ten fingers (VBCK 0.920 V at ss_cold again); the nominal runs then divide at
  ss_cold_rclow, ss_hot and tt at 2.0 and 2.6 GHz with 150 mVppd (divide, `signoff sim`,
  extracted core). The same call also ran 10 mismatch samples at each point, which no row asks
  for at 150 mVppd; at ss_cold_rclow 9 of 10 divide at 2.0 GHz and 6 of 10 at 2.6 GHz, and in the
  others OUT never toggles ("OUT did not toggle before the counting window"): with mismatch, the
  level shifter's floor at that crossing reaches 150 mVppd. This is a finding, not a row. All 20
  samples at ss_hot divide; at tt 2 of 2 finished samples divide (the call was stopped there).
  The block benches that stand an ideal source in for VBCK (div45_divide, div45_sens, div45_selfosc) now feed 55.6 uA into a
  2 um diode as the bias does; div45_ck_min_2g6 stays 250 mVppd at ss_hot (`signoff sim
  signoff/div45.toml div45_sens`). With that VBCK, div45_divide's clock-to-Q2 at 300 mVppd of
  clock grew from 0.118 to 0.201 ns at ss_hot and from 0.110 to 0.172 at ss_cold (`make
  budget-measure`, schematic), over the budget's 0.12 ns for that stage: the larger quiescent
  current is steered more slowly by a small clock. The modulus path's block sum is still 1.23 of
  its 1.25 ns at ss_hot and 1.19 at ss_cold (the other stages under their shares), and in the whole
  circuit, where CK is near 1 V, mc_settle stayed at 3.01 input periods at ss_hot (clean-clone run of
  fbc2bf1). A finding for the budget, not mended here.
- **The buffer loads' supply is not a current source (DR-21).** MS was sized as a 1.05 mA source
  (21 times MB) beside 300 ohm of R13, and the notes above called VDDI "a current source and a 10 ns
  filter". The `inbuf_supply` bench (operating point and the rail's transfer to VDDI, with the bias
  and the input pins idle, schematic) shows what it is:

  | corner | MS Vsd, V | MS Vdsat, V | MS's share of 1.3 mA | VDD-to-VDDI pole, MHz | time constant, ns |
  |---|---|---|---|---|---|
  | tt | 0.151 | 0.266 | 55% | 31.0 | 5.1 |
  | ss_hot | 0.173 | 0.292 | 56% | 26.9 | 5.9 |
  | ss_cold | 0.170 | 0.231 | 56% | 24.7 | 6.4 |
  | ff_cold | 0.128 | 0.233 | 54% | 36.3 | 4.4 |
  | ss_cold_rclow | 0.138 | 0.231 | 52% | 34.1 | 4.7 |
  | ff_hot_low | 0.136 | 0.284 | 52% | 35.4 | 4.5 |
  | ff_cold_rchigh | 0.155 | 0.232 | 59% | 27.3 | 5.8 |
  | ff_hot_high | 0.135 | 0.290 | 53% | 35.9 | 4.4 |
  | sf_tt | 0.147 | 0.267 | 56% | 31.4 | 5.1 |
  | fs_tt | 0.154 | 0.265 | 55% | 30.6 | 5.2 |

  MS is in triode at every corner and crossing: a resistive feed beside R13, each carrying about
  half, with MD's 32 pF one pole at 25 to 36 MHz. Making MS a source would need more drop on R13 and
  MS, which the pair's headroom at 1.62 V has not got (VDDI is 1.45 V at ss_cold already). The
  circuit stays; its comments, the README, the datasheet and the budget (a 4.0 ns least time
  constant, `budget/budget.py`) now give the real pole. The ripple rows are met with it:
  ripple_shift 55.1 ps at ss_cold_rclow (31% under 80), 35.7 at ss_cold, 26.7 at ss_hot, 17.9 at tt,
  13.1 at ff_cold, and ripple_count 33 in every counted period at every corner and all twelve
  phases (the clean-clone run of fbc2bf1, div45 extracted). At ss_cold_rclow, where the MC5 pair
  crosses near 0 V at its ripple glitches, no count moves.
- **The start-up margin (DR-27).** With the mirrors at their design the bias charges VBCK and VCMI
  at full current, and a start-up kick (K = NOR(VCMI, PD) pulling the PMOS gate line down through MK
  until VCMI passes an NMOS threshold) starts the mirrors before C1 and C2 have charged. startup_time
  at ss_cold went from 116.6 ns to 64.4 ns, 49% under the 125 ns bound (61.7 at ss_hot, 61.6 at
  ss_cold_rclow, 32.3 at tt, 23.4 at ff_cold; the clean-clone run of fbc2bf1, `signoff run
  signoff/husdiv.toml`, div45 extracted). Its bound does not move.
- **The fine sweep again.** `make sweep-fine` on this circuit (div45 extracted; MC from the
  register clocked by OUT, mc_phase 0, now named in the call, since signoff sim otherwise adds the
  own rows' four MC phases at every point): 66 runs at ff_cold and ss_cold from 2.0 to 2.8 GHz in
  25 MHz steps at 400 mVppd, 528 counted periods, none wrong or missing (`doc/sweep-fine.csv`).
- **DR-23, kit cells without junction areas or wires: an exception.** The modulus register's routed
  netlist (dfrtp_1, the flow's buffers), the power-down synchroniser (dfrtn_1) and the bench's
  drivers and OUT loads are the kit's own cell netlists, which carry no ad, as, pd or ps and no wire;
  the specification simulates schematics with junction areas and wire estimates. They stay so until
  the IP is assembled as one macro, when the register's own layout is extracted with the rest. The
  cells are digital, clocked at fout (at most 88 MHz) with 2.34 ns of setup slack in the flow's
  timing, and OUT's load already carries 20 fF of wire estimate; the analog leaves all carry their
  junction expressions and wire estimates.

### The power-down mode

PD (CMOS, high = down) is taken by a kit flip-flop (dfrtn_1) on the fall of OUT, so the IP stops
with OUT low and the output period ended; PD's fall clears the flop at once. Its output pdq goes to
the bias, the buffer and the output driver:

- bias: MCN (4 um) clamps VBN and sinks IREF through R1, so IREF sits at 0.16 V, inside its
  compliance, and no branch hangs open on the reference; MCK and MCC clamp VBCK and VCMI; MCP pulls
  the PMOS gate line to VDD, so M3 to M5 are off and the clamps carry no mirror current;
- buffer: MPB pulls MS's gate to VDD (MS off) and MPV (20 um) ties VDDI to VDD;
- output driver: OUT = NOR(RB, PD), so OUT is held low;
- the bias's HOLD (PD, or a wake timer still running) holds the level shifter's outputs: AN and AP
  to VDD (the mirrors off), YN low and YP high, so LCKP stays high and LCKN low and the counters and
  the retime flop keep their state; the modulus register keeps its own, since OUT does not move.

Design failures on the way (powerdown bench at 2.6 GHz, 400 mVppd, schematic, `signoff sim`):

- **The DCVSL counter rang at 1 mA in power-down.** With only the bias clamped, the level shifter's
  outputs settled mid-rail and not complementary, and the DCVSL toggles, clocked from both, oscillated.
  Fix: the level shifter's outputs held at a complementary state.
- **1.46 uA in power-down at tt, falling for 100 ns.** VDDI rose to the rail through R13 alone into
  MD's 32 pF (about 10 ns a step, 0.15 V to go), so the window still saw VDDI charging. Fix: MPV ties
  VDDI to VDD in power-down (0.70 uA then).
- **0.56 uA more from the level shifter.** With the tail off, AN and AP drift up through the diodes'
  leakage for over 100 ns, and the mirrors M8 to M11 carry 0.13 uA each meanwhile (a scratch deck
  with each block on its own supply, tt). Fix: AN and AP pulled to VDD in hold: 0.13 uA in all.
- **Short OUT pulses on waking at the fast corners.** OUT's shortest pulse fell to 0.8 ns at ff_cold
  and at ff, 1.98 V, 85 C: on waking, div45 sat idle (Q2 balanced) for 30 to 45 ns while VBN, VBCK
  and VCMI came back, and the biased level shifter, fed a balanced Q2, gave mid-rail outputs that
  the DCVSL toggles took as clocks. A 1/0.5 bleed on AN did not help (the shifter's gain is too low
  at Q2 = 0). Fix: a wake timer in the bias (T precharged in power-down, emptied by a 10 uA copy of
  IREF into 0.45 pF) keeps HOLD high about 45 ns after VBN is back; the shortest pulse is then
  6.2 ns, half an output period, at every corner. With 0.4 pF the hold fell only 6.3 ns after div45's
  first 0.2 V of Q2 at ff, 1.62 V, 85 C (the least-gain crossing, where div45 starts last); 0.45 pF
  gives 10.7 ns there and costs 7.7 ns of wake time at ss_cold (88.1 to 95.8 ns; powerdown,
  `signoff sim`, schematic, figure hold_margin_ns).
- **Hold gates in the level shifter's output slowed the modulus path.** A first hold made OUTP a
  NAND and OUTN a NOR; toggle A's delay grew from 119.6 to 144.6 ps at ss_hot and from 138.6 to
  168.6 ps at ss_cold (div8_delay, schematic), against a modulus path with 0.05 ns to spare. The
  hold moved to AN, AP (2 um: with the pair's 200 uA on one side, AN stays within 0.4 V of VDD at
  ss 1.62 V -40 C, so M8 to M11 stay off) and to YN and YP (0.42 um switches against leakage only),
  with the inverters as before: toggle A 119.8 ps at ss_hot, the level shifter's fall 4 ps slower
  (193.6 against 189.3 ps).

The bench's figures per corner, from the clean-clone run of fbc2bf1 (`signoff run
signoff/husdiv.toml`, div45 extracted) at the five corners and from `make crossings` (same circuit,
div45 extracted) at the crossings; the hold margin is how long after div45's first 0.2 V of Q2 the
hold falls (figure hold_margin_ns, no row):

| corner | ipd, uA | wake, ns | hold margin, ns | n33 after waking | OUT edges in PD | shortest OUT pulse, ns | runts |
|---|---|---|---|---|---|---|---|
| tt | 0.127 | 81.4 | 25.4 | 33 | 0 | 6.20 | 0 |
| ss_hot | 0.653 | 87.3 | 22.3 | 33 | 0 | 6.21 | 0 |
| ss_cold | 0.145 | 95.8 | 34.0 | 33 | 0 | 6.20 | 0 |
| ff_cold | 0.088 | 74.4 | 32.1 | 33 | 0 | 6.19 | 0 |
| ss_cold_rclow | 0.103 | 76.5 | 28.1 | 33 | 0 | 6.20 | 0 |
| ff_hot_low (ff 1.62 V 85 C) | 1.339 | 62.2 | 13.0 | 33 | 0 | 6.20 | 0 |
| ff_cold_rchigh | 0.100 | 93.3 | 41.5 | 33 | 0 | 6.19 | 0 |
| ff_hot_high (ff 1.98 V 85 C) | 2.704 | 71.3 | 24.4 | 33 | 0 | 6.19 | 0 |
| sf_tt | 0.114 | 79.1 | 25.8 | 33 | 0 | 6.19 | 0 |
| fs_tt | 0.164 | 80.7 | 26.3 | 33 | 0 | 6.20 | 0 |

The leakage crossing, ff 1.98 V 85 C, draws 2.70 uA in power-down, 27% of the 10 uA bound. The
thinnest hold margin is at ff 1.62 V 85 C, where div45 starts last: 13.0 ns.

## noise estimate (stretch_phase_noise)

The floor is an estimate: ngspice has no periodic noise analysis, so each stage on OUT's path is
linearised at its crossing (`benches/noise/`, summed by `model/jitter.py`). Figures from
`signoff sim signoff/husdiv.toml noise --corner tt` and `--corner ss_hot`, extracted core, other
leaves from their schematics.

- **.noise gave no output.** ngspice 45 solves with KLU by default, and with KLU the noise analysis
  returns nothing. Every noise deck sets `.options sparse`.
- **The chain's waveform file was not written.** `let c = v(xdut.xdiv8.c)` took `c`, a constant of
  ngspice (the speed of light), so the vectors had different lengths and `wrdata` refused. The
  toggles' levels are now named ta, tab, tc, tcb.
- **The retime flip-flop had no operating point at its crossing.** With R left free, R rises to VDD
  through its PMOS at DC, the PMOS over RB is off and RB floats (758 mV at tt, set by leakage; gain
  from LCKN 0.03). In the chain R is still low when RB crosses: its deck now holds R, M, MB, C, CB
  and LCKP at the chain's levels at that instant, and RB balances its NMOS stack against the PMOS.
- **A DC servo through a VCVS, 1 GH and 1 F ran away.** At gain 1000 the retime deck's operating
  point put LCKN at 830 kV; clamped to the rails, Newton stopped at a rail. Each CMOS deck now finds
  the input that puts its output at VDD/2 by two DC sweeps (coarse, then fine) and `alter`s its
  source there before `op` and `noise`; the script checks the output is within 5 mV of VDD/2.
- **Output noise over output slope gave the level shifter 2 ps.** At its trip point the shifter's
  small-signal gain from Q2 is 79 (117 at ss_hot) and its output carries 32 mV rms, mostly the input
  pair's flicker amplified; its edge gains only s_out/s_in = 4. A slow noise moves the crossing by
  its input-referred value over the input's slope, not by the amplified value over the output's. A
  limiting stage's noise is now divided by max(s_out, A0 s_in): 95 fs for the shifter at tt. The
  buffer and the MCML latch keep their output slope.
- **The noise bench followed the OUT rise before the one it was given.** `jitter.last_crossing`
  skipped the segment that held the crossing at `before` itself, and `edge_chain` is called with
  OUT's rise time from `crossings`, so it walked back to the previous OUT rise: its "edge 1" was
  OUT's rise at 3.4 ns, inside the 12 ns settling time, and its "edge 2" the first rise after it
  (15.7 ns) instead of the second (28.0 ns). The published -156.8 (tt) and -153.5 dBc/Hz (ss_hot)
  came partly from an edge inside the settling time. Fix: the segment that holds `before` is
  searched too, a crossing at or before it counts (test `test_edge_chain_from_the_rise_itself`);
  on the repaired chain the two judged edges agree within 1%.
- **The limiting stages' rule was the most optimistic one (DR-19).** A limiting stage's output
  noise over 1 MHz to 100 GHz was divided by its gain at 1 MHz times its input slope; the level
  shifter's gain is 79 at 1 MHz and 4.5 at 3 GHz. Fix: the noise referred to the input frequency by
  frequency, e_out(f) / |A(f)|, integrated from 1 MHz up to f_bw = 0.35 over the input edge's 10-90%
  time in the chain (Q2's fall 293.5 ps at tt, so 1.19 GHz; LCKN 112 ps, RB 133 ps), over the input
  slope. The rule alone: level shifter 124 fs at tt (93 before), in all 267 fs, -156.4 dBc/Hz.
- **The rule calibrated once on transistors: it understates by 2.1 (`make noise-calibrate`, tt).**
  A seeded white source at the level shifter's own input-referred noise (15.4 nV/sqrt(Hz), a PWL of
  normal samples every 10 ps from a fixed seed, within 1% of white to 5 GHz) in series with Q2 at
  the level shifter's input, in the chain's transient, run once at zero and once sized (the same
  PWL points, so the same step control): over 48 OUT rises after settling it moved them by 257 fs
  rms, where the rule predicts 123 fs for that source. Measured over predicted 2.09, 95% 1.74 to
  2.61 (chi-square, 47 degrees of freedom); 2.04 (1.90 to 2.20) over the 379 LCKN rises; the
  simulator's floor 0.27 fs on CK's falls upstream of the source. A white source's spread matches
  the rule for f_bw of about 5.5 GHz (0.35 / 64 ps): Q2's fall has a shoulder that stretches its
  10-90% time, so the band the review's rule takes is too narrow. The band was not retuned to fit
  (that would tune the rule on its own calibration); the bench multiplies the three limiting
  stages' sigma by 2.61, the upper end of the interval, and prints the rule alone beside it. The
  factor was measured at tt on the level shifter and is carried over to the retime flip-flop, the
  driver and the other corners without a run of its own. The record, `benches/noise/calibration.toml`,
  names `make noise-calibrate`; its two steps ran one by one with the target's command lines
  (78.7 min on one core for the two transients).
- **Calibrated estimate** (`signoff sim signoff/husdiv.toml noise` at the five corners, this tree,
  div45 extracted): tt -152.7 dBc/Hz (409 fs: level shifter 324, div45 212, buffer 101, retime 65,
  driver 59), ss_hot -149.2 (609 fs), ss_cold -153.4, ff_cold -155.0, ss_cold_rclow -148.0
  (703 fs, level shifter 656): the stretch row is met by 3.0 dB at its worst corner, and at
  ss_cold_rclow sigma_t is just over the 0.7 ps allocation of the budget (which holds it at tt:
  409 fs). A finding; the level shifter, not div45, is now the largest stage at every corner.

## Modulus register

- **The stock power grid did not fit the first floorplan.** With a 30 x 28.6 um core the flow
  stopped at PDN-0185: the grid's met5 pair of straps (offset 13.6 um, 15.2 um across) needs more
  height than that. The die is now 50 x 50 um with a 39 x 38 um core, which holds one VDD and VSS
  pair of each of the grid's met4 and met5 straps; the flow then routes with no violation
  (`make flow`).
- **The whole-circuit benches lost the kit's cells.** With the flow's subcircuit listed under the
  `netlist` key, the run included the file as it is, and ngspice stopped at "unknown subckt
  sky130_fd_sc_hd__dfrtp_1", because the deck itself names none of the cells that the flow placed.
  Listed under `schematic`, the run's `cells.spice` carries the subcircuit and the kit cells it uses
  (dfrtp_1, dlygate4sd3_1 and clkdlybuf4s15_1), and the divide bench at tt divides by 32 and 33 with
  it (`signoff sim signoff/husdiv.toml divide --corner tt`, schematic).
- **The logic bench counted every sample as unknown.** Icarus 13 returns 1 for `$isunknown` of a
  concatenation whatever its bits (`$isunknown({a, b})` with a = 0 and b = 1), so the first run
  printed 14300 failures with every period right. The bench now tests OUT and MCQ one at a time.

## The divider model

- **div45_sens clocks div45 unlike the prescaler (div45_sens, div45_selfosc, tt).** Its 500 ohm
  sources, 0.5 pF couplings and ideal 25 uA VBCK put div45's self-oscillation at 4 x 0.570 =
  2.28 GHz and its least CK swing at 2.5 GHz at 48 mVppd; clocked from the real bias and buffer and
  loaded by the real level shifter the core self-oscillates at 2.37 GHz and needs 27 mVppd at
  2.5 GHz. A model fitted from div45_sens put the least input at 2.5 GHz, tt, at about 18 mVppd
  against the transistors' 10. The model's clock bench, div45_ckmin, now drives div45 from the bias
  block and the input buffer (from the pins) and loads Q2 with the level shifter, and takes the
  self-oscillation from a run with no input in that same circuit.
- **div45_sens's grid was too coarse for a V.** Its scan went down in 25 to 100 mVppd steps to
  50 mVppd over a 9 ns window: 75 mVppd at both 2.0 and 2.6 GHz at tt, with the notch between
  unseen. div45_ckmin bisects on a log scale from 1 to 200 mVppd at the pins (seven halvings, 4%)
  over at least 25 ns or 40 input cycles, so that a slow slip is seen.
- **A fixed frequency list missed the V's far side (sensmodel, ss_cold_rclow).** 4 x the
  self-oscillation runs from 2.05 GHz (ss_hot) to 2.82 GHz (ss_cold_rclow), so a list of 2.0 to
  2.8 GHz left no point above it at ff_cold and ss_cold_rclow and the fit failed. div45_ckmin now
  adds six frequencies 0.15, 0.3 and 0.5 GHz each side of it, and the model fits the V on the points
  within 0.55 GHz of it.
- **The model missed ss_cold_rclow by a factor of 3.7 (sensmodel, ss_cold_rclow).** The model
  puts the least input at 2.5 GHz at 25.9 mVppd; the prescaler's transistors need 95 (`sensmodel`,
  runs at 15, 40, 60 and 80 mVppd with OUT never toggling before the counting window, 90 with fewer
  than two OUT edges in it, 95 and 100 right; `make sensitivity-min` found the same: fails at 50,
  divides at 100). div45_ckmin, the buffer and div45 with the level shifter from the same start,
  divides by 4 down to 26 mVppd there, so the loss lies past Q2: the level shifter's outputs into
  div8, the counter's start or the modulus feedback at a small clock. Second attempt, the fix: a
  one-off deck of the same circuit at ss_cold_rclow, 2.5 GHz, showed Q2 dividing at every amplitude
  from 40 to 120 mVppd while the level shifter's outputs reached only 0.63 to 1.11 V of the 1.62 V
  rail below 100 mVppd (1.33 V at 120). The level shifter sets a floor: div45_ckmin now bisects, at
  2.0, 2.5 and 3.0 GHz, the least swing at which both level-shifter outputs also swing from under a
  tenth of the rail to over two thirds of it (ck_floor_mvppd_f*), and the model takes the larger of
  the V and that floor, piecewise linear between the points where the floor is 10% above the V.
  `signoff sim signoff/husdiv.toml sensmodel --corner ss_cold_rclow,tt` (div45 extracted): at
  ss_cold_rclow the floor is 233 mVppd of CK against the V's 61, the model says 98.6 mVppd and the
  transistors 95 (agree 0.25); at tt the floor is under the V and the model says 11.2 against 10
  (agree 0.12).
- **The model's edge shift is half of the ripple bench's at ss_cold_rclow (`make edge-shift`).** The
  Q2 path's answer to the step (2.7 ps) and the CMOS stages' slopes (458 ps/V x 50 mV) give 25.6 ps
  against the bench's worst phase of 57.4 ps (tt: 12.1 against 17.8). The slopes are taken at a
  steady rail from a block bench's clean Q2 and with OUT's load on a steady rail; the bench's rail
  steps in 100 ps while an edge is on its way, and its MC register and OUT load share the rail.
  Found and mended below (DR-20).
- **The divide bench's MC guard is the bare flip-flop's.** `benches/count.py` refuses an MC edge
  from 0.45 ns before to 0.10 ns after OUT rises, the kit's dfrtp_1 at the slow corners. The routed
  register puts a port buffer before its flip-flop, so at the MC pin it needs about 0.8 ns of setup
  at ss_n40C_1v60 (0.33 ns setup and 0.44 ns buffer, the flow's timing). No bench moves MC between
  0.45 and 0.8 ns before OUT (MC comes a clock-to-Q after OUT, or half a period away), so no count
  depends on it; the guard is left at the flip-flop's figures and the datasheet gives the pin's.

### The model's least input as a prediction (DR-18)

- **The model's figure was its own fit point (DR-18).** model_agreement compared the transistors'
  least input at 2.5 GHz with a model whose V fit and level-shifter floor both took div45_ckmin's
  2.5 GHz point, and that bench drove div45 from the pins through the bias and the buffer: the
  "prediction" was the block bench's own bisected input at 2.5 GHz, within 1.5 mV of it at four
  corners. Fix: each parameter from its own block, and no fit point of any block within 0.1 GHz of
  2.5 GHz (`model/husdiv.py` refuses one: `held_out`). The buffer's pair gain is fitted at 0.5 to
  4 GHz without 2.5 (`inbuf_gain`, 2.3 and 2.7 in its place) and its three ratios are read at 2.0
  and 3.0 GHz, linear between. div45's least clock swing comes from div45 alone (`div45_ckmin`
  rewritten): each CK side a sine behind the buffer's own output devices (its load resistor with
  the drain's wire, its coupling MIM, its bias resistor to an ideal VBCK of 55.6 uA into the
  replica diode), Q2 loaded by the level shifter; the bench never runs within 0.1 GHz of 2.5 GHz
  (at ss_cold_rclow it drops f_lock - 0.3 = 2.52 GHz). The level shifter's least Q2 swing for
  rail-to-rail outputs comes from its own bench (`lshift_q2min`: Q2 from the latch's load resistors
  pulled down by a sine current, so its levels hang from the rail), at 2.0, 2.3, 2.7 and 3.0 GHz;
  div45_ckmin sweeps its EMF at those four frequencies from its least dividing swing to 1.2 V and
  prints Q2's swing against CK's, and the floor is the CK swing at which Q2 reaches the level
  shifter's need, linear between the four. `benches/sensmodel.py` runs the three benches, predicts,
  and bisects the transistors as before.
- **sensmodel listed its kit cells by hand.** Adding the power-down flip-flop to the top level broke
  sensmodel until CI showed it (the previous step): its decks got a list of kit cells typed into the
  script. It now takes the list from the text of its decks, the levels they include and the
  corner's cells (`kit_cell_names`, tests in `tests/test_model.py`).
- **Where the sweep's first point already gives the level shifter enough.** At tt Q2 swings 681 to
  722 mVppd already at div45's least clock swing, against the level shifter's need of 183 to 210,
  so the floor lies under div45's own swing; the model extends the sweep's first segment down (Q2 grows
  with CK there) and takes 0 where that line does not rise or reaches the need at no positive
  swing. At ss_cold_rclow the level shifter needs 521 to 567 mVppd of Q2 and div45 gives 465 to
  541 at its least swing, so the floor is 90, 186, 310 and 360 mVppd of CK at 2.0, 2.3, 2.7 and
  3.0 GHz, 248 at 2.5 GHz against the V's 59. A first sweep of eight 1.25x steps from the least
  swing stopped at 6 x it, under the level shifter's need at 2.7 and 3.0 GHz near the notch
  (Q2 flat at 473 to 483 mVppd up to 147 mVppd of CK); the sweep now runs to a fixed 1.2 V of EMF. Q2's peak to peak passes 1 V at the largest
  clocks, where the clock's feedthrough adds to it; every floor point is read under 700 mVppd.
- **The held-out prediction against the transistors** (`signoff sim signoff/husdiv.toml sensmodel
  --corner ...`, this tree, div45 extracted; the transistors' figure is the least 5 mVppd grid point
  that divides, the earlier model's from the clean-clone run of 9c2e9b7, same circuit):

  | corner | model (mVppd) | transistors | error | agree | earlier model, agree |
  |---|---|---|---|---|---|
  | tt | 11.7 | 15 (10 miscounts) | -22% | 0.33 | 11.6, 0.34 |
  | ss_hot | 56.5 | 55 (50 miscounts) | +3% | 0.15 | 53.2, 0.18 |
  | ss_cold | 22.8 | 25 (20 miscounts) | -9% | 0.22 | 22.3, 0.27 |
  | ff_cold | 12.0 | 15 (10 miscounts) | -20% | 0.30 | 11.6, 0.34 |
  | ss_cold_rclow | 103.5 (the floor) | 95 (90 miscounts) | +9% | 0.59 | 98.6, 0.25 |

  At tt and ff_cold the model lies inside the transistors' last grid step (10 to 15 mVppd). The
  V's notch fits at 0 at every corner: the least swing falls to a few mVppd near 4 x the
  self-oscillation, and the straight arms meet under it. The three block benches take 6.2 to
  6.8 minutes a corner on one core, the transistors' bisection 2 to 3.

### Every datasheet claim from a run (DR-24)

- **A still OUT failed the least-input search instead of counting as a miscount
  (`make sensitivity-min`, ss_cold_rclow).** In the earlier `doc/sensitivity-min.md` both
  ss_cold_rclow searches at 2.0 and 2.5 GHz stopped as FAILED at 50 mVppd: the divide bench's
  count said "OUT did not toggle before the counting window", and `benches/least_input.py` took
  every run without counts as a failed run. A run in which the input does not clock the divider
  ends with OUT still, a result of the circuit and not a failed simulation. Fix: `least_input`
  reads that complaint, and "fewer than two OUT rising edges in the counting window", as a
  miscount, as `sensmodel.divides` already did; every other failure still stops the search as
  FAILED (tests in `tests/test_least_input.py`). 60 mVppd at ss_cold_rclow, 2.0 GHz, now.
- **A wrong count with no period of the other modulus gave no counts (`make sensitivity-min`,
  ss_cold_rclow, 2.5 GHz, 85 mVppd).** The divide run counted two 88-cycle periods, all with MC
  low, and `benches/count.py` raised "0 periods with MC = 1, 3 needed" before printing them, so the
  search stopped as FAILED (100 divided, 75 miscounted). Fix: count.py prints the wrong counts of
  the modulus that has periods and nothing for the other (test
  `test_wrong_counts_with_one_modulus_absent_are_printed`), and `least_input` reads a printed wrong
  count as a miscount even where the other modulus was not printed. `make sensitivity-min` run
  again with both (this tree, 57 min on three cores) closes the cell: 95 mVppd (90 miscounts), as
  two single runs of the divide bench there had shown (90 mVppd: 44 to 48 input cycles with MC
  low); no cell of the table is FAILED now.
- **The modulus settles late near the least input (finding).** At ss_cold_rclow, 2.5 GHz, 95 mVppd
  the modulus feedback settles in up to 3.71 input periods (the same run), over the project's own
  3.2-period bound of mc_settle_margin (which is judged at 400 mVppd, 2.6 GHz: 2.95 at this corner
  in the sign-off run) and under the specification's 4. No row asks for it at that amplitude.
- **The input range from runs (`make input-range`).** The divide bench at the five corners, 150,
  400 and 800 mVppd, 2.0, 2.3 and 2.6 GHz, MC from the register clocked by OUT, 45 runs on three
  cores in 716 s (`doc/input-range.md`, this tree, div45 extracted): every period right, 225 of
  225 with MC low and 135 of 135 with MC high; the largest supply current 4.57 mA at ff_cold,
  800 mVppd, 2.0 GHz (35% under 7 mA).
- **The MC pin's window from the flow's timing (`make flow`).** `flow/flow.sh` prints the MC pin's
  latest and earliest arrival and slack at each Liberty corner and `flow/figures.py` turns them
  into a window: MC stable from 0.87 ns before OUT rises (ss_n40C_1v60: 0.44 ns of port buffer,
  0.33 of the flip-flop's setup, 0.1 of clock uncertainty) to -0.04 ns after it (ff_n40C_1v95): no
  hold at the pin.

### The edge-shift model found (DR-20), the ripple bench read at 2.0 GHz (DR-28)

- **Where the ripple bench's 55 ps comes from.** The ripple bench on two rails
  (`benches/ripple_split.sp`: the top's blocks wired as `spice/husdiv.spice` wires them, bias,
  buffer and div45 on one rail, the power-down flop, level shifter, div8, modulus register, the
  bench's drivers and OUT's load on the other; not the product), 2.6 GHz, 400 mVppd, twelve phases,
  div45 extracted: at ss_cold_rclow the front end rippled alone moves OUT by 12.7 ps, the CMOS
  stages rippled alone by 41.7, the whole bench 55.1; at tt 5.7, 14.6 and 17.9; every count 33.
  With one rail quiet Q2 leaves div45 at the quiet rail's levels while the level shifter's rail
  moves, so "CMOS stages alone" also holds Q2 25 mV off the level shifter's rail: worth about 14 ps
  at ss_cold_rclow (41.7 here against 28 in `cmos_step` with Q2 riding).
- **The edge-shift model gave half the ripple bench's figure (DR-20).** It added Q2's crossing
  under the step (div45_step, 2.4 ps at ss_cold_rclow) to the CMOS stages' delay slopes between two
  DC points times 50 mV (div8_delay, 23 ps): 25.6 against 57.4 ps. Cause: the front end's step
  moves Q2's levels more than its crossing, and the level shifter's delay follows Q2's level
  against its own rail; and the front end's answer is a transient (the clock bias and VDDI settle
  over nanoseconds) whose peak only some phases of the step catch (15 to 27 ps over the twelve
  phases at ss_cold_rclow). The two DC points saw neither. Fix: `benches/blocks/cmos_step.sp` steps
  the rail for the CMOS stages with Q2 riding on it, OUT read at the centre's half rail (28.1 ps at
  ss_cold_rclow, 2.4 of it the fixed threshold; 14.0 and 1.5 at tt), and feeds steady CMOS stages
  the stepped front end's Q2 less its ride (26.8 and 4.3 ps); the model adds the two worst phases
  where they move OUT the same way: 54.9 against the bench's 55.1 ps at ss_cold_rclow (1.00), 18.3
  against 17.9 at tt (1.02) (`make edge-shift`, its steps one by one, this tree, `doc/edge-shift.md`).
  The deck's own copy of the whole path reads 55.2 and 17.7 ps. The two parts come from one deck,
  so the model is a superposition of two measured answers and not a held-out prediction; it is
  made at 2.6 GHz only.
- **A block bench stopped by its time-out (cmos_step, ss_cold_rclow).** Its twelve phases of two
  front ends and four copies of the CMOS stages take about 40 minutes on one core; signoff's
  30 minutes stopped the first run after nine. Its entry says `minutes = 90`; it runs outside CI.
- **The ripple bench could not be read at 2.0 GHz (DR-28).** At the rail's falling edge of phase 1
  ngspice takes 10 to 29 steps under 1e-17 s, which print as equal times at 9 digits, and the
  counting code stopped with "time does not increase". `read_waveforms` now drops a row whose time
  equals the one before and still fails on a time that decreases (tests
  `test_equal_printed_times_are_dropped`, `test_decreasing_time_fails`).
- **The ripple bench's transient aborted at 2.0 GHz at ss_cold and ff_cold (DR-28).** With the
  reader mended, phase 1 still stopped at 63.375 ns, the rail's falling edge: "Timestep too small ...
  trouble with node vrstb#branch", the ideal source that drives the RSTN driver's gate; the truncated
  run then failed its count ("2 periods, 3 needed"), as a run that cannot be read must. Fix: each of
  the bench's ideal sources reaches its kit driver's gate through 1 kohm (2 ps with the gate), in
  `benches/ripple.sp` and `benches/ripple_split.sp` (the attribution runs above were made before it;
  the sources are at DC from 1.1 ns on).
- **The ripple bench at 2.0 GHz at every corner (DR-28), read.** `signoff sim signoff/husdiv.toml
  ripple --corner tt,ss_hot,ss_cold,ff_cold,ss_cold_rclow --at fin=2.0e9 --at ain=0.4 --samples 0`
  and `signoff sim crossings/husdiv-crossings.toml ripple --corner sf_tt,ff_hot_low` with the same
  `--at` (this tree, the bench with its 1 kohm gate resistors, div45 extracted); every count 33 (104
  periods a run: the free run and twelve phases, eight each):

  | corner | worst shift (ps) | its phase (rail's step after OUT, ns) | best phase (ps) |
  |---|---|---|---|
  | tt | 17.70 | 6 (16.01) | 14.51 |
  | ss_hot | 28.75 | 2 (10.38) | 25.94 |
  | ss_cold | 42.26 | 2 (10.40) | 36.41 |
  | ff_cold | 13.04 | 6 (16.11) | 9.66 |
  | ss_cold_rclow | 66.92 | 3 (11.76) | 44.18 |
  | sf_tt (crossing) | 31.41 | 2 (10.51) | 23.69 |
  | ff_hot_low (crossing) | 19.73 | 5 (14.65) | 16.38 |

  A finding: at ss_cold_rclow the shift at 2.0 GHz, 66.9 ps, keeps 16% of the 80 ps limit, less
  than the 31% of the ripple_shift row at 2.6 GHz (55.1 ps) and under the project's 20% aim; the
  row is judged at 2.6 GHz, and the edge-shift model is made at 2.6 GHz only. The crossings'
  figures equal those of the same runs without the gate resistors (31.41 and 19.73 ps).

## Every block drawn but the divide-by-8

The input buffer, the bias and the level shifter are drawn in Magic (`layout/inbuf.tcl`,
`layout/bias.tcl`, `layout/lshift.tcl`) and the core is redrawn (`layout/div45.tcl`), each DRC-
(KLayout and Magic) and LVS-clean with a configuration of its own (`signoff/BLOCK.toml`); every
whole-circuit bench simulates the four extractions. Figures below name their runs; "extracted" is
Magic's extraction, capacitance only.

- **The core redrawn with its halves apart (DR-26).** The first drawing put both halves of every pair
  in the same channels: their tracks crossed each other's straps, the A B B A latch pair faced QN's
  outer stripes to the tail where QP's faced each other, and each latch-pair finger was its own
  diffusion island. `layout/div45.tcl` now draws each column mirror-symmetric about its centre line:
  QN's devices, tracks, strap and load on one side, QP's at the mirrored places on the other, the
  column's orientation alternating along the ring so that each link pair runs straight across one
  column pitch. Where two halves must run side by side a VSS track runs between them: the latch
  pair's cross-coupled gate tracks, the link pairs, Q2, and CK (CKP and CKN now have a shield between
  them as well as outside). The latch pair sits right above the clock row (its holding tail is two
  5 um straps, not one of 20) and is two nf = 2 devices with shared drains. The clock devices stay
  H S H in common centroid about the centre line. Each pair's extraction (`make pair-caps`, the
  layout of this commit; whole capacitance of each half to ground and to every other net, and the
  part between the halves, fF):

  | pair | P | N | between | halves apart |
  |---|---|---|---|---|
  | M3 (and) | 11.18 | 10.76 | 0.73 | 3.9% |
  | Q3 (S3) | 10.34 | 10.59 | 0.77 | 2.5% |
  | M1 (nor) | 11.01 | 10.29 | 0.76 | 7.1% |
  | Q1 (S1) | 9.89 | 10.12 | 0.86 | 2.4% |
  | M2 | 9.54 | 9.27 | 0.82 | 2.9% |
  | Q2 (S2, out) | 20.04 | 19.61 | 1.05 | 2.2% |
  | CK | 15.57 | 15.63 | 1.38 | 0.4% |
  | MC5 | 2.64 | 2.67 | 0.42 | 1.2% |

  Against the first drawing, the coupling between the halves fell from 2.7 to 4.7 fF a pair to 0.72
  to 1.05, and the holding tails from 10.1 to 7.8 fF. Two findings: Q2's halves keep 1.05 fF
  between them, over the 1 fF aimed at (Q2 runs the width of the core to M1, M3 and the port, with
  a shield between its halves, and its taps cross each other's track once each); M1's halves are
  7.1% apart, over the 5% aimed at. M1 is the NOR latch: its QP side carries two data drains where
  its QN side carries one, and QP's link to S1 starts at the far strap and crosses two input straps
  (M3's QN carries a stub of metal2 as the twin of QP's drain wire, and M1's the same; M1's link
  crossings are left). div45_ck_min_2g6 (`signoff run signoff/div45.toml`, the clean-clone run of
  0af70fe): 50 mVppd at tt, 100 at ss_hot (250 before), 50 at ss_cold, 75 at ff_cold, 100 at
  ss_cold_rclow.
- **The generator alternates the gate contacts of a two-finger device at L = 0.15.** Below its
  min_allc (0.26 um) the nfet generator puts one finger's poly contact under the diffusion and the
  other's above it, so a shared-drain pair had a gate contact in its source channel. Fix: the contact
  columns drawn 0.06 um wider (gate_to_diffcont 0.175 in place of 0.145, min_allc 0 passed to the
  generator): both contacts fit on top at a 0.54 um finger pitch and a metal1 bar joins them. The
  generator's w is one finger's width: the first call with w = 4, nf = 2 drew 4 um fingers, whose
  drain stripes ran through the metal1 bar drawn for 2 um fingers, and LVS found every QP shorted to
  its QN.
- **Consecutive links overlapped.** With each column's inputs inside its outputs (inputs 2.2 um and
  outputs 2.9 um from the centre line) a link from one column and the next column's own link meet
  on the same tracks (seen in the floor plan before the first extraction). Fix: consecutive links
  alternate between two track pairs, T1 and T4. Moving Q2's pair under the links, to spare M1's taps a crossing, made the
  halves 8 to 14% apart (every input strap then crossed Q2) and was taken back.
- **DRC on the core (KLayout and Magic).** A via1 at the end of a shield track needs 0.085 um of
  metal2 beyond it (the latch pair's shield now starts at the column's edge); a via2 stacked on a
  load's head needs its metal2 pad 0.6 um tall (Magic wants 0.045 in one direction) and metal3
  above it.
- **The budget re-split after the core was redrawn.** The budget gave div45 250 mVppd of clock at
  2.6 GHz and the buffer a least gain of 2.5, so that 100 mVppd at the pins (3.5 dB under the
  specification's 150) divides. Drawn, the buffer's gain fell by 7% (its wiring: next notes) to 2.44
  at ss_hot; the redrawn core needs at most 100 mVppd at every corner. The allocations are now 200
  mVppd for div45 (its row div45_ck_min_2g6 tightened from 250 to 200) and 2.0 V/V for the buffer
  (its row inbuf_gain_2g6), the same 100 mVppd at the pins.
- **The input buffer's wiring was twice its estimate (`signoff run signoff/inbuf.toml`, ss_hot).**
  The schematic carried 15 fF on each drain and 3 fF on each gate; the extraction carries about 25
  on each (drains: C4/C5's bottom plates 8 to 9 fF, the finger stripes 6 to 7 fF to the tail net,
  2.2 fF between DN and DP; gates 8 to 9 fF to ground, 5.9 fF GP-GN). The first clean drawing gave
  2.358 V/V at ss_hot (2.629 on the schematic with its estimates). What took it back to 2.434: the
  drain stripes in full metal1 beside the sources (2.380 to 2.424; a net2 track moved from between
  DN and DP changed nothing, the coupling was the stripes), GP and GN tracks 1.0 um apart in place
  of 0.3 (10 to 5.9 fF between them; 2.434), C4 and C5 4.4 um apart in place of 1.2 (3.5 to 2.2 fF
  DN-DP). With div45's redrawn CK wiring in its load it reads 2.447 at ss_hot.
- **DRC and LVS on the buffer.** LVS refused the schematic's ideal wire estimates (Cw1..Cw7), which
  the drawn block loses; a MIM's via stack needs 1.2 um (KLayout capm.2b_a) to 1.34 um (Magic capm.11)
  from another cap's plate, so the stacks moved 1.4 to 1.6 um off and C2/C3 3.7 um apart; the pair's
  upper half stood 15.5 um from its only tap (LU.2; a tie row now runs above the pair); with
  `full_metal 0` alone the generator still contacts the middle stripe, and a drawn contact beside it
  made an mcon over 0.17 um long (ct.1_b; `viasrc 0` as well).
- **The input's differential resistance at the low-resistance corners (finding).** 82.1 ohm at
  ss_cold_rclow and 82.3 at ff_cold against a window of 80 to 125 ohm (a reflection of at most 1/9
  against the 100 ohm source), 96.6 at tt (`signoff run signoff/inbuf.toml`): the res_high_po
  termination follows the kit's resistor corner; no trim is drawn.
- **DRC and LVS on the bias.** LVS matched at the first extraction. DRC: the via3 on each MIM's top
  plate 0.45 um above the bottom plate (Magic capm.11 wants 1.34 um to unrelated metal3, KLayout 1.2
  um to the bottom plate; now 1.7 um), and C1 and C2 1.0 um apart (now 1.6). A trial fault showed a
  port used by nothing else inside the block left unconnected inside it (fixed in the port lanes).
- **An extraction carries no nrd and nrs.** The kit's xschem symbols give every device nrd = nrs =
  0.29/W; Magic's extraction writes w, l, ad, as, pd and ps only, and the kit's model makes a device
  with them 0.8% (5/0.5) to 2.4% (2/0.15) weaker at the same bias. An extracted block runs that much
  stronger than its schematic. Ratios inside one drawn block cancel it (the bias's branches move by
  0.03%); a schematic block biased from a drawn one does not. bias_op's probes name schematic
  devices, which the extraction renumbers: its figures stay schematic (`make budget-measure` runs it
  with `--schematic`), and `benches/blocks/bias_branches.sp` reads each extracted branch from a copy
  of its device at the branch's own voltages, written as the extraction writes devices.
- **The bias on its extraction (`signoff run signoff/bias.toml`).** Each branch against its design
  (M2 stacks 44.4 uA, VBCK 55.6 uA, VCMI 50 uA): worst 2.75% (VBCK, ff_cold) of the 5% limit; 2.71%
  on the schematic (VCMI, ss_cold).
- **DRC and LVS on the level shifter.** `sideways` after `select top cell` mirrored the whole block
  drawn so far, not the new device (LVS: VDD shorted to INP and INN; the instance is now selected
  first); the generator's w is a finger's (w 4 nf 2 drew W = 8); its two-finger L = 0.15 gate is
  contacted below and above (a poly bridge above the diffusion joins them; drawn short, it failed
  poly.1a and poly.2); the inner finger's contact pad under the least metal1 area (met1.6, grown to
  0.29 x 0.33).
- **The level shifter was 80 ps slower on its extraction than on its schematic (lshift_delay,
  ss_hot).** The schematic carried 1 fF on AN/AP and on YP/YN; the first drawing's extraction
  carried 8.8 and 6.2 fF, with 7.8 on net2/net3, and the diode nodes' slow return towards VDD - |Vt|
  gates every edge: the rise went from 240 to 344 ps, the fall from 194 to 273, and the whole
  prescaler's mc_settle at ss_hot from 3.01 to 3.22 input periods (over the project's 3.2 with
  mismatch; `signoff sim signoff/husdiv.toml divide --corner ss_hot`). Fix, drawn in
  `xschem/lshift.sch` and `layout/lshift.tcl`: the PMOS mirrors onto YP/YN twice the diode (W = 12,
  nf = 2 with a shared drain: half the drain junction), a 1:2.5 NMOS mirror (200 uA static for 500
  uA of pull-down), the output inverter P 4 / N 2, the NMOS diodes beside their mirrors. Extracted
  at ss_hot: rise 274 ps, fall 257, OUTN's rise 272; mc_settle 3.045 at ss_hot and 2.964 at ss_cold
  (same command, ss_hot and ss_cold). The block's own fall at 190 ps was missed in three recorded
  attempts (234, 256 and 257 ps); 190 needs about 280 uA of tail, 0.2 mA more, with the least Q2
  near its limit.
- **The modulus path's level-shifter edge is LCKN's rise, not CKP's fall.** Toggle A's slave is
  clocked by CKB, the level shifter's OUTN. Skewing the output inverter towards OUTP's fall slowed
  the divider (mc_settle at ss_hot 3.057 to 3.145); it is skewed towards OUTN's rise, OUTP's fall
  still 15 to 35 ps ahead so that the masters stop first. `div8_delay` now times the level shifter
  to CKN's rise (`lshift_ckn_ps`; toggle A from there), and the budget's split follows it.
- **The level shifter's least Q2 at ss -40 C, 566 mVppd (schematic).** At balance the input pair
  sat in triode (0.08 V across it) under a PMOS diode needing 1.16 V of Vsg, and the YP/YN pull-down
  and pull-up were equal, so the least swing rested on the mirrors' mismatch of strength. Fix: a
  pull-down of 1.25 times the pull-up and the stronger inverter: 367.6 mVppd extracted at
  ss_cold_rclow (`signoff run signoff/lshift.toml`), 21.8% under the row's 470 (80% of the Q2 swing
  that div45 delivers at its worst corner).
- **The level shifter's current (finding).** 0.542 mA at tt extracted against its 0.50 mA
  allocation (0.494 on the schematic; lshift_delay): the 650 MHz switching of about 50 fF of wire.
  Within 0.5 mA costs about 15 ps and 25 mVppd of least Q2.
- **DRC and LVS on the redrawn level shifter.** For L = 0.15 the generator contacts a two-finger
  PMOS's second finger above the diffusion whatever topc and botc say: the outer source stripe,
  drawn up to the VDD rail, ran through that contact (LVS: VDD on pfet gates); it now joins its
  neighbour's source over the diffusion. That contact's pad was under the least metal1 area (met1.6;
  grown to 0.29 x 0.295). A via1 pad and a diode's gate contact met at a corner with a notch under
  0.14 um (met1.1; one piece of metal1 now).
- **div45_sens passed a core that never divided.** Its scan set the figure to -1 before the first
  step and printed it whatever happened, so a core that failed at 600 mVppd would have read -1
  mVppd, under the row's bound. Found while shortening the scan; the deck now prints no figure then,
  and a row with no figure fails (an ngspice check of the condition: -1 is not printed, 50 is).
- **The electrical tables called a window a count.** `benches/electrical_table.py` wrote "exact
  count" for every row with both bounds, so the buffer's 80 to 125 ohm and the bias's -5 to 5%
  read as counts. Now only a row in cycles is a count; a window gives the distance inside its nearer
  bound in its unit (test `test_worst_values_margins_and_sources`: 82 ohm is 2 ohm inside 80).
- **What drawing the front end moved in the whole prescaler (the clean-clone run of 0af70fe, four
  blocks extracted, against 96b695f, the core alone).** mc_settle 3.04 at ss_hot (3.01) and
  mc_settle_margin 3.10 (3.07): the level shifter's extraction, after its re-sizing. ripple_shift
  45.3 ps at ss_cold_rclow (55.1). model_agreement 0.22 at worst (0.59; the buffer's and the level
  shifter's extractions now in every fit and in the transistors' bisection alike). startup_time
  72.4 ns at ss_cold (64.4). pd_wake_time 106.9 ns at ss_cold (95.8), 14% under its 125 ns bound, a
  finding: the wake waits for the bias to charge VBCK and VCMI again and for the core to lock, and
  the drawn blocks add to both; not mended. The supply current 3.72 mA (3.75).
- **CI took 44.6 minutes (the clean-clone run of 0af70fe), over its 30-minute aim; 35.8 with the
  div45 configuration's scan at 2.6 GHz only (d938bb4).** The
  extraction writes every finger of a drawn device as a transistor of its own (the buffer 154, the
  core 99, the bias 56, the level shifter 27), where a schematic instance with nf fingers is one:
  a whole-circuit divide run at tt took 1.08 core-minutes against 0.72, and each of the ripple
  bench's five runs 19 minutes; the husdiv configuration's spec check took 2408 s against 1201.
  KLU in place of ngspice's default solver took a divide run from 60.8 to 57.9 s (one run, tt), not
  worth a change. The div45 configuration's scan now runs at the row's 2.6 GHz only (its
  configuration 286 s in place of 809). Not mended further: the next step is the project's own
  extraction with each device's parallel fingers joined, through signoff's `extracted` key.
