# PUCON

PUCON is a 1.28 GHz fabric clock IP for a network-switch ASIC on SKY130. It
multiplies an 80 MHz reference by 16 with a bang-bang digital PLL built around
a varactorless LC DCO at 2.56 GHz. The DCO tunes only through switched
`cap_mim_m3_1` banks (PVT, acquisition and a fine tracking bank that reaches
the tank through a capacitive divider). A TSPC divide-by-2 gives the output,
a TSPC divide-by-16 returns 80 MHz to a TSPC flip-flop phase detector, and
SystemVerilog logic on the reference clock closes the loop through a PI
filter with power-of-two gains. The supply is 1.8 V ±5% and the range is
−40 to 125 °C.

```
 ref_in ─► ref_buffer ─► ref_clk ─────────────┬───────────► logic clock
                                              │
              ┌────────────── bbpd ◄──────────┘
              │  (d = fb_clk, ck = ref_clk)
              ▼ early
 ┌──────────────────────────┐  pvt[7:0] acq[63:0] trk[63:0]  ┌────────────────────────────┐
 │ pucon_dlf (SystemVerilog) │ ─────────────────────────────► │ DCO 2.56 GHz                │
 │ PI filter, gears 1 and 2, │                                │ coil (pi, Q 10)             │
 │ warm start, manual mode   │                                │ dco_core (pair, tail, trk)  │
 └──────────────────────────┘                                 │ dco_pvt_bank, dco_acq_bank  │
                                                              │ dco_bias (res_high_po)      │
                                                              └──────────────┬─────────────┘
                                  div16 ◄──┬── div2 ◄── tank_buffer ◄────────┘ outp/outn
                                  80 MHz   │   1.28 GHz ─► out_buffer ─► clk_out
```

## Results

Figures are from the schematic (no layout is drawn yet), made on this
machine with the committed netlists. The loop rows come from
`signoff sim signoff/pucon.toml loop --corner C`, one corner at a time. The
DCO rows come from the `dco` bench inside a whole `signoff run` made by
`.ci/run` on a clean clone. The loop runs at each corner's own temperature
(tt 27 °C, ss 1.71 V and 125 °C, ff 1.89 V and −40 °C), and the DCO rows at
−40 and 125 °C of each corner.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Loop locks on transistors (`loop.locked`) | 1 | 1 | 1 | 1 |
| Analog power in lock (`loop.power_mw`) | ≤ 45 mW | 7.78 mW | 6.21 mW | 9.81 mW |
| DCO lowest frequency, −40 / 125 °C | ≤ 2.50 GHz | 2.342 / 2.316 | 2.219 / 2.190 | 2.459 / 2.439 |
| DCO highest frequency, −40 / 125 °C | ≥ 2.62 GHz | 2.913 / 2.868 | 2.823 / 2.776 | 2.998 / 2.963 |
| Acquisition overlap across a PVT step | ≥ 1 code | 45 / 43 | 45 / 46 | 45 / 44 |
| Largest tracking step (kHz) | 10 to 100 | 23.3 / 20.8 | 23.6 / 20.3 | 21.5 / 20.4 |
| Tracking span in acquisition steps | ≥ 2 | 3.38 / 3.19 | 3.10 / 2.93 | 3.46 / 3.41 |
| Centre drift, −40 to 125 °C (no row) | | −38.4 MHz | −41.9 MHz | −28.1 MHz |

Jitter, spur, lock time and the temperature ramp need the phase-domain model,
and duty cycle needs its mismatch bench. Neither is built yet, so those rows
are open and listed in `signoff/pending`. Any jitter figure will be an
estimate from simulated sensitivities and device noise.

The centre frequency drifts by more than the half range of the acquisition
bank (10 to 15 MHz) over the temperature range, so the temperature ramp will
need a PVT step during re-centring or coarser banks. This is listed as
`dco-drift`.

## Set-up

The project needs the `signoff` command of this machine, ngspice 45 with its
d_cosim shim for Icarus (`ivlng.so`), Icarus Verilog 13, Verilator, Yosys with
`read_slang`, Python 3.11 with NumPy and pytest, and the SKY130 PDK under
`$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is its
verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

The closed loop at the typical corner:

    make loop

The tests and the whole sign-off, as CI runs them:

    make check

## The loop bench

A single transient of the whole transistor deck costs 37 s (tt and ss alike, run alone) of
ngspice CPU time a reference cycle, so the 256 cycles that the lock test needs
would take about 160 minutes a corner. The loop bench therefore
uses the two-run form that the specification allows, and each of its figures
names its run:

1. The settling run places a behavioural oscillator and dividers, fitted at
   the corner, around the transistor `ref_buffer` and `bbpd` and the RTL of
   the loop filter through d_cosim. It warm-starts in tracking gear 1 with the
   feedback 20 ps late, holds for 128 cycles, steps the reference by 20 ps and
   holds for 128 more. `locked` requires, over the last 64 cycles before the
   step and the last 64 at the end, a phase error at the BBPD within ±10 ps of
   the detector's decision point, at least 8 sign changes of its decisions,
   and equal reference and feedback counts.
2. The transistor run takes every analog block as transistors with the RTL in
   the loop, started in lock 20 ps late. Over ten reference cycles it must
   count ten feedback edges, and the loop must correct in the right direction
   (tracking code down, DCO frequency up, phase error smaller).

The preset codes come from the bench's own DCO runs at its corner. The
detector's decision point comes from a short sweep of the transistor `bbpd`
at the corner. `power_mw` is the average supply power of the analog blocks in
the transistor run, with `clk_out` driving 250 fF.

Wall times of the benches on this 8-core machine:

| Bench | alone, tt | in the whole sign-off, tt | What dominates |
|---|---|---|---|
| `loop` (`seconds`) | 1,898 s | 2,184 s | the two transistor passes |
| `dco`, one temperature (`seconds`) | 375 s | 501 s | the anchoring transients |
| behavioural loop (`make loop-behavioural`) | 182 s | | |

In the whole sign-off the nine bench runs share the cores, and the loop bench
at ff needs the longest, so the loop bench is allowed 60 minutes a corner.

`seconds_per_cycle` is ngspice's transient CPU time of the transistor run
divided by the reference cycles it simulates (about 16).

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the parents `dco` and `pucon_analog` |
| `benches/` | sign-off benches (`dco.py`, `loop.py`), block check decks, the behavioural loop, d_cosim wrappers |
| `rtl/` | the loop filter (`pucon_dlf`, `pucon_pi`, decoders) |
| `tb/` | self-checking Icarus testbench of the loop filter |
| `pucon/` | measurement code and the bench libraries |
| `model/` | cycle models of the plan's cases; the phase-domain model is not built yet |
| `sizing/` | gm/ID and delay tables, DCO sizing |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review, the logic, and a note for each design failure |
| `tests/` | pytest tests, with the inputs the project writes in `tests/cases/` |

## Open items

Everything not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints.
