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

RESULTS_TABLE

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

A single transient of the whole transistor deck costs SECONDS_PER_CYCLE s of
ngspice CPU time a reference cycle, so the 256 cycles that the lock test needs
would take about LONG_RUN_MINUTES minutes a corner. The loop bench therefore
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

BENCH_TIMES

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
