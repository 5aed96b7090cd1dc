# PUCON

PUCON is a 1.28 GHz fabric clock IP for a network-switch ASIC on SKY130. It
multiplies an 80 MHz reference by 16 with a bang-bang digital PLL built around
a varactorless LC DCO at 2.56 GHz. The DCO tunes only through switched
`cap_mim_m3_1` banks: a PVT bank, a thermometric acquisition bank that carries
temperature, and a fine tracking bank that reaches the tank through a
capacitive divider. A TSPC divide-by-2 gives the output, a TSPC divide-by-16
returns 80 MHz to a TSPC flip-flop phase detector, and the controller
`pucon_ctrl` on the reference clock searches the bands, closes the loop
through a PI filter with a sigma-delta on its fraction, re-centres the
tracking bank as temperature drifts, calibrates the ratio of the two banks,
detects lock and monitors the output frequency. The supply is 1.8 V ±5% and
the range is −40 to 125 °C.

```
 ref_in ─► ref_buffer ─► ref_clk ─────────────┬───────────► logic clock
                                              │
              ┌────────────── bbpd ◄──────────┘
              │  (d = fb_clk, ck = ref_clk)
              ▼ early
 ┌───────────────────────────┐  pvt[7:0] acq[63:0] trk[63:0]  ┌────────────────────────────┐
 │ pucon_ctrl (SystemVerilog)│ ─────────────────────────────► │ DCO 2.56 GHz               │
 │ sequencer, band search,   │  ibias[1:0] dco_en             │ coil (pi, Q 10)            │
 │ PI filter, re-centring,   │                                │ dco_core (pair, tail, trk) │
 │ lock detect, monitor, APB │ ◄── fb_clk ──┐                 │ dco_pvt_bank, dco_acq_bank │
 └───────────────────────────┘              │                 │ dco_bias (res_high_po)     │
                                            │                 └─────────────┬──────────────┘
                                  div16 ◄───┴── div2 ◄── tank_buffer ◄──────┘ outp/outn
                                  80 MHz       1.28 GHz ─► out_buffer ─► clk_out
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) or from
the phase-domain model, as the table says. All of them were made by one whole
sign-off, `.ci/run` on a clean clone of commit fcf5217 with an empty HOME, on
this machine. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high
resistors and capacitors) and ff (1.89 V, −40 °C, low resistors and
capacitors). The DCO rows hold at −40 and 125 °C of each corner.

Jitter, spur and bandwidth are estimates from simulated sensitivities and
device noise (ngspice has no periodic noise analysis and its devices are
silent in transient). They are not measurements of random jitter on
transistors.

| Row | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| Loop locks on transistors (`loop.locked`) | 1 | schematic | 1 | 1 | 1 |
| Model against transistors (`loop.model_error_pct`) | ≤ 20% | schematic and model | 5.39% | 4.62% | 2.11% |
| Analog power in lock (`loop.power_mw`) | ≤ 45 mW | schematic | 8.03 mW | 6.20 mW | 10.45 mW |
| DCO lowest frequency, −40 / 125 °C (GHz) | ≤ 2.50 | schematic | 2.3005 / 2.2791 | 2.1751 / 2.1463 | 2.4160 / 2.4062 |
| DCO highest frequency, −40 / 125 °C (GHz) | ≥ 2.62 | schematic | 2.9596 / 2.9269 | 2.8808 / 2.8363 | 3.0358 / 3.0185 |
| Acquisition overlap across a PVT step, −40 / 125 °C | ≥ 1 code | schematic | 60 / 60 | 60 / 60 | 59 / 60 |
| Largest tracking step, −40 / 125 °C (kHz) | 10 to 100 | schematic | 78.8 / 72.8 | 82.4 / 75.0 | 74.6 / 71.7 |
| Tracking span in acquisition steps, −40 / 125 °C | ≥ 2 | schematic | 2.42 / 2.30 | 2.34 / 2.25 | 2.48 / 2.42 |
| Acquisition half range over the drift (`dco.drift_cover`) | ≥ 1.25 | schematic | 2.26 | 1.66 | 4.36 |
| Centre drift, −40 to 125 °C (no row) | | schematic | −23.5 MHz | −34.9 MHz | −11.5 MHz |
| Integrated jitter, 10 kHz to 40 MHz at 1.28 GHz | ≤ 2.0 ps (stretch 1.5) | model | 0.345 ps | 0.259 ps | 0.550 ps |
| Reference spur | ≤ −40 dBc | model | −141.5 dBc | −140.3 dBc | −147.8 dBc |
| Loop bandwidth in gear 2 (peaking) | 0.5 to 2.0 MHz | model | 1.46 MHz (1.71 dB) | 1.44 MHz (1.72 dB) | 0.90 MHz (1.81 dB) |
| Cold-start lock, band search included | ≤ 100 µs | model | 48.9 µs | 42.5 µs | 52.1 µs |
| Cycle slips through the ramp | 0 | model | 0 | 0 | 0 |
| Peak phase error through the ramp | ≤ 100 ps | model | 7.3 ps | 7.3 ps | 39.6 ps |
| Output duty cycle, 16 mismatch samples | 45 to 55% | schematic | 48.90 to 50.34% | 49.63 to 51.82% | 48.68 to 49.70% |

The logic rows come from the logic bench (`benches/logic.py`, no corner) in
the same run, which steps `pucon_ctrl` in Icarus against the model's typical
plant.

| Row | Limit | Figure |
|---|---|---|
| Failed checks (`logic.failures`) | 0 | 0 |
| Monitor flags a 0.5% frequency error (`logic.monitor_detect_us`) | ≤ 10 µs | 5.04 µs |
| Monitor flags on a locked loop (`logic.monitor_false_flags`) | 0 | 0 |
| Outputs unknown after reset (`logic.reset_unknowns`) | 0 | 0 |

The largest shares of the jitter at tt are the DCO tail (0.24 ps), the bias
mirror's noise near dc through its gate filter (0.15 ps), the sigma-delta
(0.11 ps), the limit cycle (0.10 ps) and the reference (0.09 ps); at ff the
tail (0.44 ps) and the bias mirror (0.28 ps) lead. The spur figure covers the pattern of code updates
alone, because the model holds no supply or substrate coupling. The gains of
tracking gear 2 (KP 1.25 · 2^−3, KI 2^−8) are the model's choice over the
three corners, listed in `doc/gear2_gains.txt`. Once the bias noise near dc
was counted, no power-of-two pair kept the peaking under the plan's 3 dB at
ff, so KP gained a quarter bit
(`doc/failures/ctrl-gear2-peaking-at-ff.rst`), and the re-centring window
was mended for a ratio preset 40% low
(`doc/failures/ctrl-recentre-window-low-ratio.rst`).

Every PWL of the loop decks is written on one 10 fs grid, so reference
edges past 10 µs keep their place (`doc/failures/loop-reference-time-resolution.rst`).
In this run the settling run and the model differ by at most 0.67 ps from
one cycle to the next at tt, where an earlier run had a −3.0 ps jump at
cycle 795.

Outside CI the blocks were also run at the crossings that the specification's
ranges allow. Every DCO and clock-path row held there, as `doc/corners.rst`
records with the command of each run.

## Set-up

The project needs the `signoff` command of this machine, ngspice 45 with its
d_cosim shim for Icarus (`ivlng.so`), Icarus Verilog 13, Verilator, Yosys with
`read_slang`, Python 3.11, and the SKY130 PDK under `$PDK_ROOT`. The Python
packages (NumPy, SciPy, Matplotlib, pytest, cocotb) are listed in
`requirements.txt`, and both commands below install them first. `signoff` is
the project's sign-off. Its last line is its verdict, and only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

The closed loop at the typical corner:

    make loop

The tests and the whole sign-off, as CI runs them:

    make check

## The loop bench

The whole transistor deck costs about 16 to 18 s of ngspice CPU time a
reference cycle, so the loop bench uses the two-run form that the
specification allows, and each of its figures names its run. Both runs start
from the preset codes that the bench finds from its own DCO runs at the
corner, and they run side by side.

1. The settling run places a behavioural oscillator and dividers, fitted at
   the corner, around the transistor `ref_buffer` and `bbpd` and the RTL of
   `pucon_ctrl` through d_cosim. It warm-starts in tracking gear 2, the gear
   that ships, with the feedback 20 ps late, holds for 1,024 cycles, steps the
   reference by 20 ps and holds for 1,024 more. `locked` requires, over the
   last 64 cycles before the step and the last 64 at the end, a phase error
   at the BBPD within ±10 ps of the detector's decision point, at least 8
   sign changes of its decisions, and equal reference and feedback counts.
   Gear 2 needs 450 to 700 cycles to settle a 20 ps start into its limit
   cycle in a noiseless run, hence the hold. The controller's loss test is
   off in this run, because the recovery after the step is one-sided for
   longer than three windows.
2. The transistor run takes every analog block as transistors with the RTL in
   the loop, started in lock 20 ps late in tracking gear 1. Over ten
   reference cycles it must count ten feedback edges, and the loop must
   correct in the right direction (tracking code down, DCO frequency up,
   phase error smaller).

The model then runs the same step from the same start, noiseless, with the
tracking gain, decision point and loop delay that the bench measured.
`model_error_pct` is the larger of the difference in recovery time (cycles
from the step to the first cycle whose phase error is back on the side that
the step took it from) and the rms
difference of the two phase trajectories over that recovery, each as a
percentage of the settling run's own figure. The ten transistor cycles are
also held to the model's first ten, code for code, and any mismatch sets the
figure to 100% or more. `power_mw` is the average supply power of the analog
blocks in the transistor run, with `clk_out` driving 250 fF.

The model bench (`benches/pll.py model`) is the same script. It measures the
DCO's tuning at −40 and 125 °C, its phase noise from the impulse sensitivity
function and device noise, and the delay and jitter of the buffers, dividers
and detector, writes them into the run folder as the model's parameter file,
and runs the model (`doc/model.rst`).

Wall times of the benches in that whole sign-off (8 cores, every bench and
corner sharing them), which took 41 minutes (2,434 s) from the start of
`.ci/run`; the sign-off's spec check took 1,708 s and its faults check 633 s:

| Bench | Wall time | What dominates |
|---|---|---|
| `loop` (`seconds`), tt / ss / ff | 1,382 / 1,362 / 1,448 s | the settling run's 2,053 cycles (0.50 to 0.53 s a cycle at a 20 ps largest step) |
| `model` (`seconds`), tt / ss / ff | 624 / 651 / 654 s | the DCO noise estimate; the block runs go three at a time |
| `dco`, one temperature (`seconds`) | 222 to 251 s | the anchoring transients |
| `logic` | 836 s | the temperature ramp's 800,000 cycles in Icarus, beside the other cases |
| `duty`, one sample | about 13 s | |
| the three planted faults, after the benches | 633 s | the logic bench and the model bench again |

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the parents `dco` and `pucon_analog` |
| `benches/` | sign-off benches (`dco.py`, `pll.py`, `logic.py`, `duty.sp`), the logic bench's cocotb cases, crossing runs, block check decks, the behavioural loop, d_cosim wrappers |
| `rtl/` | `pucon_ctrl`, its feedback counter and the bank decoders |
| `tb/` | self-checking Icarus testbenches of the controller, its reset test and the replay bench for the twin |
| `pucon/` | measurement code and the bench libraries |
| `model/` | the phase-domain model, the controller's bit-true twin, and cycle models of the plan's cases |
| `sizing/` | gm/ID and delay tables, DCO sizing |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review, the logic, the model, corners and crossings, and a note for each design failure |
| `tests/` | pytest tests, with the inputs the project writes in `tests/cases/` and the planted faults in `tests/faults/` |

## Planted faults

| Fault | Patch | Caught by | In the run above |
|---|---|---|---|
| proportional path's sign flipped in the RTL | `tests/faults/logic_kp_sign.patch` | `logic_bench` | 139 failed checks |
| the NMOS of the second out_buffer stage entered as 28.5 µm for 2.85 µm | `tests/faults/duty_out_buffer.patch` | `duty` | 60.3 to 78.5% |
| tracking divider series capacitors entered as 4.95 µm for 9.9 µm | `tests/faults/dco_series_cap_units.patch` | `bandwidth` | 0.29 / 0.58 / 0.11 MHz at tt / ss / ff |

## Open items

Everything not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints: the layout of `dco_core` and its analog
configuration, the logic's flow through OpenROAD, and the layout fault.
