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

## Whole circuit

- **Counts read from the wrong input edge.** The first divide runs measured `mc_settle` and the
  OUT delay from the input's rising zero crossing, but div45 switches on CKP falling, which is in
  phase with the input's falling crossing. The divide bench's post now takes the falling crossing
  as the launching edge; the figures fell by half an input period.
