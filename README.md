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
the buffer's common mode or the rail.

## Block diagram

```
 INP,INN ─► [inbuf] ══CK══► [div45: MCML ÷4/5, tailless, gates merged] ══Q2══► [lshift] ══LCK══► [div8: DCVSL ÷8]
            100R, AC in       ▲  MC5P/MC5N (CMOS pair)                                 A,B,C ripple │   │ C
            AC out to CK      └──────── static OR(A,B,C,/MCQ), two levels, both rails ◄─────────────┘   ▼
                                                                           retime DFF on LCK ─► driver ─► OUT
 IREF ─► [bias] ─► VBN (tails), VBCK (clock-pair gate bias), VCMI (input pair gate bias)
 MC ─► [modulus register, D flip-flop on OUT rising, cleared by RSTN] ─► MCQ
```

## Results

Every figure below is from `signoff run signoff/husdiv.toml` on this repository's schematics
(xschem leaves with junction areas and estimated wire loads; nothing is extracted yet), at the
specification's corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and
ff_cold (1.98 V, -40 C). CI runs the same command on every landing and prints its own table.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| func_tt_div32, func_tt_div33 | 32 and 33 at 2.5 GHz, 400 mVppd | 32, 33 | tt | met, schematic |
| band_div32, band_div33 | 32 and 33, 2.0/2.3/2.6 GHz, 400 mVppd | 32, 33 | every corner | met on the schematic; the extracted core is pending |
| mc_settle | at most 4 input periods, 2.6 GHz | 3.26 | ss_hot | met, schematic |
| sens150_div32, sens150_div33 | 32 and 33 at 150 mVppd | 32, 33 | tt | met, schematic |
| supply_current | at most 7 mA | 3.45 mA | tt | met, schematic |
| ripple_shift | at most 80 ps | 53.6 ps | ss_cold | met, schematic |
| ripple_count | 33 under the ripple | 33 | every corner | met, schematic |
| mismatch_div32, mismatch_div33 | 32 and 33 in every sample, 2.6 GHz | 32, 33 (10 samples) | ss_hot, ss_cold | met, schematic |
| startup | 33 after the supply ramp | 33 | every corner | met, schematic |
| model_agreement | at most 1 | not built | | pending |
| logic_bench, logic_reset, flow_* | 0 failures, unknowns, violations; slack at least 0 | not built | | pending |
| stretch_2g8_div32, stretch_2g8_div33 | 32 and 33 at 2.8 GHz | 32, 33 | every corner | met, schematic (stretch) |
| stretch_phase_noise | at most -145 dBc/Hz | not built | | pending (stretch) |

The project adds two rows of its own, mc_first_div33 and mc_first_div32: the first output period
after each change of the MC pin must already count for the new modulus. Both read 33 and 32 at
every corner. `make sweep-fine`, run once here on the schematics, swept fin from 2.0 to 2.8 GHz in
25 MHz steps at ff_cold and ss_cold: all 462 counted periods were right (`docs/sweep-fine.csv`).
What is not built yet, and every row not yet met, is listed in `signoff/pending`.

## Running it

The tools are the ones on a `chip` machine: ngspice, xschem and the sky130A kit under `PDK_ROOT`,
Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every
failing item is on the pending list.

```
make          # netlists, then the divide bench at tt, 2.5 GHz, 400 mVppd: counts and current
make test     # the project's tests, then signoff run on every configuration, with wall times
```

`.ci/run` installs the Python packages and calls `make test`. Other targets: `make budget` prints
the error budget, `make budget-measure` refreshes its measured column from the block benches,
`make sweep-fine` runs the fine frequency sweep into `docs/sweep-fine.csv`, and `make schematics`
types the leaf schematics out again from `xschem/leaves.py`.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ripple included | one rail for every block |
| INP, INN | input | AC-coupled, 100 ohm differential termination | VCO sine; ain is the Vppd that a matched load receives |
| IREF | input | 0.8 to 0.9 V | 50 uA reference current sunk into an NMOS diode |
| MC | input | CMOS | modulus: 0 divides by 32, 1 by 33; sampled on OUT's rising edge |
| RSTN | input | CMOS | clears the modulus register; the dividers need no reset |
| OUT | output | CMOS | fin/32 or fin/33; drives sky130_fd_sc_hd clock pins |

The modulus applies from the output period that the OUT rising edge opens: MC must be stable around
that edge for the register's setup and hold.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and symbols, typed out by `leaves.py` from its device lists |
| `spice/` | hand-written levels: `div45.spice`, `div8.spice`, `husdiv.spice` (top) |
| `benches/` | ngspice decks `divide`, `ripple`, `startup`, the counting code `count.py`, block benches in `blocks/` |
| `budget/` | the error budget and its measured figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests and planted faults |
| `docs/` | design notes, the review table and the fine sweep |
| `doc/` | the design review record |
