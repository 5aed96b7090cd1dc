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

Every figure below was made by one whole sign-off, `.ci/run` on a clean clone
of commit 7d94104 with an empty HOME, on this machine, in which `dco_core` is
Magic's capacitance-only extraction of its drawing and every other block is its
schematic. "Extracted" in the table marks the rows whose benches hold the
drawn core, "schematic" those that hold none of it, and "model" the
phase-domain model's, which takes the DCO's gains and noise from the
extracted core. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high
resistors and capacitors) and ff (1.89 V, −40 °C, low resistors and
capacitors). The DCO rows hold at −40 and 125 °C of each corner.

Jitter, spur and bandwidth are estimates from simulated sensitivities and
device noise (ngspice has no periodic noise analysis and its devices are
silent in transient). They are not measurements of random jitter on
transistors.

| Row | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| Loop locks on transistors (`loop.locked`) | 1 | extracted | 1 | 1 | 1 |
| Model against transistors (`loop.model_error_pct`) | ≤ 20% | extracted and model | 1.37% | 5.98% | 2.50% |
| Analog power in lock (`loop.power_mw`) | ≤ 45 mW | extracted | 8.04 mW | 6.20 mW | 10.47 mW |
| DCO lowest frequency, −40 / 125 °C (GHz) | ≤ 2.50 | extracted | 2.3010 / 2.2803 | 2.1800 / 2.1518 | 2.4110 / 2.4022 |
| DCO highest frequency, −40 / 125 °C (GHz) | ≥ 2.62 | extracted | 2.9378 / 2.9070 | 2.8672 / 2.8244 | 3.0047 / 2.9893 |
| Acquisition overlap across a PVT step, −40 / 125 °C | ≥ 1 code | extracted | 60 / 59 | 60 / 60 | 59 / 59 |
| Largest tracking step, −40 / 125 °C (kHz) | 10 to 100 | extracted | 66.9 / 60.3 | 71.7 / 63.7 | 63.2 / 59.4 |
| Tracking span in acquisition steps, −40 / 125 °C | ≥ 2 | extracted | 2.42 / 2.23 | 2.40 / 2.23 | 2.45 / 2.34 |
| Acquisition half range over the drift (`dco.drift_cover`) | ≥ 1.25 | extracted | 2.05 | 1.49 | 4.18 |
| Centre drift, −40 to 125 °C (no row) | | extracted | −22.5 MHz | −34.1 MHz | −10.3 MHz |
| Integrated jitter, 10 kHz to 40 MHz at 1.28 GHz, the larger of the two below (`model.jitter_ps`) | ≤ 2.0 ps (stretch 1.5) | model | 0.387 ps | 0.260 ps | 0.760 ps |
| Integrated jitter of the loop linearised about its bang-bang gain (no row) | | model | 0.377 ps | 0.260 ps | 0.648 ps |
| Integrated jitter of the noisy time-domain loop, output edges added (no row) | | model | 0.387 ps | 0.259 ps | 0.760 ps |
| Reference spur | ≤ −40 dBc | model | −147.2 dBc | −148.2 dBc | −150.5 dBc |
| Loop bandwidth in gear 2 (peaking) | 0.5 to 2.0 MHz | model | 1.31 MHz (2.13 dB) | 1.36 MHz (2.08 dB) | 0.82 MHz (2.19 dB) |
| Cold-start lock, band search included, 192 lanes at the corner and both ends | ≤ 100 µs | model | 51.3 µs | 45.7 µs | 60.9 µs |
| Cold-start lanes in which `locked` falls once asserted (`model.lock_drops`) | 0 | model | 0 | 0 | 0 |
| Cycle slips through the ramp | 0 | model | 0 | 0 | 0 |
| Peak phase error through the ramp | ≤ 100 ps | model | 17.1 ps | 30.8 ps | 15.6 ps |
| Falls of `locked` over the six ramps (`model.ramp_lock_drops`) | 0 | model | 0 | 0 | 0 |
| Longest run of equal decisions while locked, and the loss test's 640 over it (no row) | | model | 312 (2.05) | 229 (2.79) | 322 (1.99) |
| Output duty cycle, 16 mismatch samples | 45 to 55% | schematic | 48.90 to 50.35% | 49.62 to 51.81% | 48.69 to 49.71% |

The logic rows come from the logic bench (`benches/logic.py`, no corner),
which steps `pucon_ctrl` in Verilator against the model's typical plant, and
from the logic's run through the kit's stock OpenROAD flow (`flow/run.py`,
`doc/flow.rst`), both in the same sign-off. The flow's slack is that of the
routed layout with its extracted parasitics at the library corners
`ss_100C_1v60` and `ff_n40C_1v95` with a 5% derate, and its power is OpenSTA's
at `tt_025C_1v80` under the activity of the routed netlist simulated in lock.

| Row | Limit | Source | Figure |
|---|---|---|---|
| Failed checks (`logic.failures`) | 0 | RTL | 0 |
| Monitor flags a 0.5% frequency error (`logic.monitor_detect_us`) | ≤ 10 µs | RTL | 1.28 µs |
| Monitor flags on a locked loop (`logic.monitor_false_flags`) | 0 | RTL | 0 |
| Outputs unknown after reset (`logic.reset_unknowns`) | 0 | RTL | 0 |
| A stuck detector to the fall of `locked`, 8 lanes (`logic.stuck_detect_us`, no row) | | RTL | 8.03 µs |
| A sudden frequency error of 0.1 / 0.2 / 0.3% to the fall of `locked` (`logic.loss_us_*`, no row) | | RTL | 6.30 / 3.16 / 2.13 µs |
| Setup slack at the slow corner (`flow.setup_slack_slow_ns`) | ≥ 0 | routed | 0.545 ns |
| Hold slack at the slow corner (`flow.hold_slack_slow_ns`) | ≥ 0 | routed | 0.290 ns |
| Setup slack at the fast corner (`flow.setup_slack_fast_ns`) | ≥ 0 | routed | 4.474 ns |
| Hold slack at the fast corner (`flow.hold_slack_fast_ns`) | ≥ 0 | routed | 0.099 ns |
| Router and antenna violations (`flow.route_violations`) | 0 | routed | 0 |
| Logic power in lock at tt (`flow.power_mw`) | ≤ 5 mW | routed | 3.43 mW (5.10 mW under OpenSTA's default activity, no row) |

The stretch rows are printed with their figures: the integrated jitter of
0.760 ps at ff meets `jitter_stretch` (1.5 ps) and misses `jitter_goal`
(0.5 ps), which gates nothing.

`locked` stays asserted through ratio calibration, re-centring and the
specified temperature ramp at every corner, and falls only on a real loss.
The lock detector loses lock on 640 equal decisions of the detector in a
row, 1.99 times the longest run that a locked loop made in the model at ff
and more at tt and ss, so a stuck detector deasserts `locked` within
8.03 µs. The monitor takes the feedback count on the reference's falling
edge and flags a slip of one count, which catches a frequency error that
the loop can't follow: in the logic bench a sudden error of 0.1% lowered
`locked` within 6.30 µs, and one of 0.5% raised the flag within 1.28 µs.

The largest shares of the linearised jitter at tt are the DCO tail (0.28 ps), the bias
mirror's noise near dc through its gate filter (0.16 ps), the limit cycle
(0.10 ps), the sigma-delta (0.10 ps) and the reference (0.09 ps). At ff the
tail (0.53 ps) and the bias mirror (0.32 ps) lead. The spur figure covers the pattern of code updates
alone, because the model holds no supply or substrate coupling. The gains of
tracking gear 2 (KP 1.25 · 2^−3, KI 2^−8) are the model's choice over the
three corners, listed in `doc/gear2_gains.txt`. Once the bias noise near dc
was counted, no power-of-two pair kept the peaking under the plan's 3 dB at
ff, so KP has a quarter bit (`doc/failures/ctrl-gear2-peaking-at-ff.rst`).

Outside CI the blocks were also run at the crossings that the specification's
ranges allow. Every DCO and clock-path row held there, as `doc/corners.rst`
records with the command of each run.

## Layout

Only `dco_core` is drawn: the cross-coupled pairs, the tail, the centring
capacitor and the tracking bank with its divider. `layout/dco_core.py`
writes it with gdstk into `build/dco_core.gds` (`make layout`). Each device is
drawn once, and the 64 tracking units are placed as 32 mirrored columns on
each side of the cell's axis, even units on the left (`tap_p`) and odd ones
on the right (`tap_n`), with the tap buses along their top. Above the bank
sit the series and centring capacitors, the tail, the NMOS pair and the PMOS
pair, symmetric about the axis apart from the centring capacitor's two plates
and the crossing of the gate wires. `outp` and `outn` leave through the top
edge on metal4, where the coil's pi model connects outside the cell. The code
pins `trk0` to `trk63` are on metal2 along the bottom edge, `tail_gate` is on
metal2 at the left edge, and `vdd` and `vss` are on the metal3 straps at
both ends. The cell is 184.1 × 180.0 µm (33,138 µm²).

![dco_core, drawn by doc/layout_plot.py from build/dco_core.gds](doc/dco_core_layout.png)

`signoff run signoff/dco_core.toml` checks the drawing with Magic's and the
kit's KLayout DRC, netgen's LVS against `spice/dco_core.spice` (394 devices
and 69 ports), and the core's own row, the largest tracking step as
differential capacitance at the tank (`benches/core.py`: an operating point
and an AC analysis at 2.56 GHz over all 65 tracking codes, at −40 and
125 °C). Every bench of `signoff/pucon.toml` that lists `dco_core`
simulates Magic's capacitance-only extraction of the drawing, and the model
takes its DCO gains from those runs.

In the same `.ci/run`, `signoff run signoff/dco_core.toml` found no
DRC violation and an LVS match, LVS caught the planted missing via, and the
row reads:

| Row | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| Largest tracking step at the tank, −40 / 125 °C (`core.fine_step_af`) | 15 to 150 aF | extracted | 123.1 / 112.5 aF | 143.2 / 116.6 aF | 97.9 / 94.1 aF |

## Set-up

The project needs the `signoff` command of this machine, ngspice 45 with its
d_cosim shim for Icarus (`ivlng.so`), Icarus Verilog 13, Verilator, Yosys with
`read_slang`, OpenROAD with OpenROAD-flow-scripts (its `flow` folder in
`$FLOW_HOME`, by default `/opt/orfs/flow`), Magic, netgen, Python 3.11, and
the SKY130 PDK under `$PDK_ROOT`. The Python packages (NumPy, SciPy,
Matplotlib, pytest, cocotb, gdstk) are listed in `requirements.txt`, and
every command below installs them first and builds what it uses. `signoff`
is the project's sign-off. Its last line is its verdict, and only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

The closed loop at the typical corner, with the drawn core built first:

    make loop

The drawn core, written into `build/`:

    make layout

The views that a SoC needs to place the IP, written into `build/views`
(`doc/views.rst`):

    make views

The logic through the kit's stock OpenROAD flow, in `build/flow`
(`doc/flow.rst`), and the logic bench's temperature ramp alone:

    make flow
    make logic-ramp

The tests and the whole sign-off, as CI runs them. It runs the tests beside
`signoff run -j 24 signoff/dco_core.toml` and `signoff run -j 24
signoff/pucon.toml`, prints the output of each once it ends, and each
sign-off prints its own verdict:

    make check

## The loop bench

The whole transistor deck, with the extracted core and on KLU, costs 12.1,
11.3 and 13.2 s of ngspice's transient analysis time a reference cycle at
tt, ss and ff (the loop bench's `seconds_per_cycle` in the run of the
results above, with the other benches sharing the machine), so the loop bench uses the
two-run form that the specification allows, and each of its figures names
its run. Both runs start
from the preset codes that the bench finds from its own DCO runs at the
corner, and they run side by side.

1. The settling run places a behavioural oscillator and dividers, fitted at
   the corner, around the transistor `ref_buffer` and `bbpd` and the RTL of
   `pucon_ctrl` through d_cosim, and follows the sequence that ships. It
   warm-starts in tracking gear 1 with the feedback 20 ps late, goes on to
   gear 2 on gear 1's window test, steps the reference by 20 ps once gear 2
   has held a lock window, and ends once the step is recovered and a window
   is held again. The step's cycle and the run's length come from the
   model's noiseless run of the same sequence at the corner, each with a
   margin of a quarter of the cycles before it and at least 64, and the run
   holds at most 1,280 reference cycles (`settle_cycles`). `locked` requires,
   over the last 64 cycles before the step and the last 64 at the end, a
   phase error at the BBPD within ±10 ps of the detector's decision point,
   at least 8 sign changes of its decisions, and equal reference and
   feedback counts. The controller runs with its shipping lock detector.
2. The transistor run takes every analog block as transistors with the RTL in
   the loop, started in lock 20 ps late in tracking gear 1. Over ten
   reference cycles it must count ten feedback edges, and the loop must
   correct in the right direction (tracking code down, DCO frequency up,
   phase error smaller).

The model then runs the same plan from the settling run's own start error,
noiseless, with the tracking gain, decision point and loop delay that the
bench measured.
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

Wall and processor times in that whole sign-off, on this machine's 8
cores. The whole `.ci/run` took 39.8 minutes (2,385 s) from its start and
277.2 minutes (16,634 s) of processor time, summed over every process that
it started and waited for, as it prints on its last line: about a minute to
install and build, the sign-off's spec check 1,794 s and its faults check
544 s. The tests ran beside the sign-off (pytest 791 s, sharing the cores).
Each bench prints its own processor time (`processor_s`). The `.ci/run` of
7b92668, run on a clean clone on this machine with nothing else running
and timed by `/usr/bin/time`, took 49.3 minutes and 350.2 minutes of
processor time, with every bench and fault run (it ended in a failed lock
check, since the locked limits changed after it); the 244 minutes quoted for
it in the architecture's section on the settling run came from another
machine. That of 8966803 took 383.3 minutes here, and that of a29aa75, which
made the same figures as this one, 286.3. The cut comes from sessions
that the build now simulates once (`pucon/reuse.py`): an ngspice session
whose deck, as ngspice reads it (includes expanded, comments and the title
left out, the last `.temp`, only the subcircuits that it instantiates), and
whose simulator and start-up file equal an earlier one's, gets that run's
files and log. The model bench's DCO sessions at −40 and 125 °C are the dco
bench's own, the loop bench's preset sweep is the dco bench's at ss and ff,
the detector's offset sweep is shared by the model and loop benches, the
dco bench takes the other temperature's centre from that temperature's own
sweep, and under the planted DCO fault the block sessions, which do not
instantiate the DCO, are the clean run's. The duty deck steps 2 ps, 195 a
tank cycle, where it stepped 0.5 ps (the 48 duties moved by at most
0.013%). Every figure of this run equals that of 8966803 except those 48
duties and `drift_cover` at 125 °C (2.04666 to 2.04661 at tt). The aim of
150 minutes is not reached: on a machine of this kind with 2 cores the same
processor time needs more than CI's 120 minutes, so it stays open
(`ci-processor-time` in `signoff/pending`, finding R25 of
`doc/design_review.rst`). Every run of the spec check shares the cores with
all the others, so a bench's wall time here is two to five times its time
alone, and a bench's processor time under that load about one and a half
times its time alone (the model bench at tt took 606 s of processor alone in `signoff sim
signoff/pucon.toml model --corner tt` on the tree of a29aa75, with the DCO
sessions stored, and 950 s here).

| Bench | Wall time | Processor time | Share of its `minutes` | What dominates |
|---|---|---|---|---|
| `loop` (`seconds`), tt / ss / ff | 1,416 / 1,398 / 1,544 s | 1,127 / 927 / 1,058 s | 26% of 100 | the DCO runs for the preset codes, beside the detector's, then the settling run's 1,044 / 1,113 / 1,185 cycles (369 / 344 / 356 s) beside the transistor run's ten cycles (635 / 529 / 595 s) |
| `model` (`seconds`), tt / ss / ff | 917 / 933 / 905 s | 950 / 958 / 1,114 s | 26% of 60 | the noise estimate's kicked transients of the extracted core, the model itself (229 to 235 s of processor), and the wait for the dco bench's sessions at both temperatures where they are still running |
| `dco`, one temperature (`seconds`) | 980 to 982 s | 294 to 402 s | 36% of 45 | the anchoring transients and the AC sweep at its temperature, and waiting for the run at the other temperature, whose sessions it reads |
| `flow` (`bench time`) | 1,752 s | 2,966 s | 32% of 90 | detailed routing on 4 threads and the timing repair on the global routes |
| `logic` (`bench time`) | 697 s | 520 s | 39% of 30 | the Verilator builds (598 s summed over the steps), the temperature ramp and the 64-lane cold start |
| the three planted faults of `signoff/pucon.toml`, after the benches | 544 s | | | the model bench again at three corners (519 to 532 s, 1,085 to 1,226 s of processor each), beside the faulted logic bench (526 s) |

The dco bench took 36% of its allowance and the logic bench 39%, more than
the third that leaves room for a machine twice as slow under the same load.
A Verilator build of the controller in the settling run's d_cosim was tried
outside CI on 100 cycles at tt: 32 s of processor against Icarus's 35 s,
though its codes did not follow the Icarus run's and that was not pursued.
The transistor reference buffer and detector set the time step, so the
settling run keeps Icarus.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the parents `dco` and `pucon_analog` |
| `layout/` | the gdstk drawing of `dco_core` and the writer and checks of the integration views |
| `benches/` | sign-off benches (`dco.py`, `core.py`, `pll.py`, `logic.py`, `duty.sp`), the logic bench's cocotb cases, crossing runs, block check decks, the behavioural loop, d_cosim wrappers |
| `rtl/` | `pucon_ctrl`, its lock detector, monitor and feedback counter, the bank decoders and its clock gate |
| `flow/` | the logic's run through the stock OpenROAD flow: script, configuration, SDC, hooks, and the activity and power step |
| `tb/` | self-checking Icarus testbenches of the controller, its reset test, the replay bench for the twin and the routed netlist's activity bench |
| `pucon/` | measurement code and the bench libraries |
| `model/` | the phase-domain model, the bit-true twins of the controller and of its lock detector and monitor, and cycle models of the plan's cases |
| `sizing/` | gm/ID and delay tables, DCO sizing |
| `signoff/` | the configurations of the IP and of the drawn core, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the logic, its flow, the model, corners and crossings, the integration views, the plot scripts and plots, and a note for each design failure |
| `tests/` | pytest tests, with the inputs the project writes in `tests/cases/` and the planted faults in `tests/faults/` |

## Planted faults

| Fault | Patch | Caught by | In the run above |
|---|---|---|---|
| proportional path's sign flipped in the RTL | `tests/faults/logic_kp_sign.patch` | `logic_bench` | 288 failed checks |
| the NMOS of the second out_buffer stage entered as 28.5 µm for 2.85 µm | `tests/faults/duty_out_buffer.patch` | `duty` | 60.3 to 78.5% |
| tracking divider series capacitors entered as 5.5 µm for 11.0 µm, in the schematic and the drawing | `tests/faults/dco_series_cap_units.patch` | `bandwidth` | 0.26 / 0.56 / 0.08 MHz at tt / ss / ff |
| the via from `trk21` to its switch gate left out of the drawing | `tests/faults/layout_switch_via.patch` | LVS of `signoff/dco_core.toml` | `trk21` lacks one nfet_01v8 gate |

## Datasheet

`doc/datasheet.rst` is the IP's reference manual: what it is, the block
diagram, the pins of both parts, the registers, operation, operating
conditions, the electrical characteristics of the run above with the source
of each figure, the plots, the integration views and what is not verified.
Its plots are drawn by `doc/tuning_plot.py`, `doc/plots.py`,
`doc/phase_noise_plot.py` and `doc/layout_plot.py` from that run's folders.

## Open items

Everything not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints. Every row of the specification is met;
the list holds the work that follows it: the supply-step row, the 640 MHz
output (`div4` and its duty and skew rows), loss of reference, and the drawn
acquisition and PVT banks with their own configurations.
