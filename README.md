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
of commit e65e9ab with an empty HOME, held to two cores of this machine
(`taskset -c 0,1`) as a 2-core machine of this kind would run it, in which `dco_core` is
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
| Model against transistors (`loop.model_error_pct`) | ≤ 20% | extracted and model | 1.72% | 2.04% | 3.43% |
| Analog power in lock (`loop.power_mw`) | ≤ 45 mW | extracted | 8.01 mW | 6.06 mW | 10.52 mW |
| DCO lowest frequency, −40 / 125 °C (GHz) | ≤ 2.50 | extracted | 2.3012 / 2.2811 | 2.1802 / 2.1520 | 2.4101 / 2.4025 |
| DCO highest frequency, −40 / 125 °C (GHz) | ≥ 2.62 | extracted | 2.9376 / 2.9089 | 2.8690 / 2.8276 | 3.0022 / 2.9895 |
| Acquisition overlap across a PVT step, −40 / 125 °C | ≥ 1 code | extracted | 60 / 59 | 60 / 60 | 59 / 59 |
| Largest tracking step, −40 / 125 °C (kHz) | 10 to 100 | extracted | 66.8 / 60.6 | 72.3 / 65.2 | 63.5 / 59.6 |
| Tracking span in acquisition steps, −40 / 125 °C | ≥ 2 | extracted | 2.42 / 2.24 | 2.41 / 2.27 | 2.47 / 2.34 |
| Acquisition half range over the drift (`dco.drift_cover`) | ≥ 1.25 | extracted | 2.18 | 1.50 | 5.10 |
| Centre drift, −40 to 125 °C (no row) | | extracted | −21.2 MHz | −34.1 MHz | −8.5 MHz |
| Integrated jitter, 10 kHz to 40 MHz at 1.28 GHz, the larger of the two below (`model.jitter_ps`) | ≤ 2.0 ps (stretch 1.5) | model | 0.340 ps | 0.259 ps | 0.563 ps |
| Integrated jitter of the loop linearised about its bang-bang gain (no row) | | model | 0.333 ps | 0.259 ps | 0.495 ps |
| Integrated jitter of the noisy time-domain loop, output edges added (no row) | | model | 0.340 ps | 0.259 ps | 0.563 ps |
| Reference spur | ≤ −40 dBc | model | −147.2 dBc | −148.1 dBc | −145.5 dBc |
| Loop bandwidth in gear 2 (peaking) | 0.5 to 2.0 MHz | model | 1.54 MHz (1.99 dB) | 1.35 MHz (2.06 dB) | 0.93 MHz (1.94 dB) |
| Cold-start lock, band search included, 192 lanes at the corner and both ends | ≤ 100 µs | model | 51.3 µs | 47.3 µs | 60.1 µs |
| Cold-start lanes in which `locked` falls once asserted (`model.lock_drops`) | 0 | model | 0 | 0 | 0 |
| Cycle slips through the ramp | 0 | model | 0 | 0 | 0 |
| Peak phase error through the ramp | ≤ 100 ps | model | 8.5 ps | 27.1 ps | 14.0 ps |
| Falls of `locked` over the six ramps (`model.ramp_lock_drops`) | 0 | model | 0 | 0 | 0 |
| Longest run of equal decisions in the cold starts and ramps, and the loss test's 640 over it (no row) | | model | 201 (3.18) | 220 (2.91) | 333 (1.92) |
| Mean time between falls of `locked` on a held lock, 95% lower bound (`model.false_loss_years`) | ≥ 10 years | model | 4.9 × 10⁻⁷ years | 9.7 × 10⁻⁹ years | 8.0 × 10⁻⁸ years |
| Longest run of the held lock, against half the test's 640 (no row) | | model | 368 | 45 | 634 |
| Output duty cycle, 16 mismatch samples | 45 to 55% | schematic | 48.90 to 50.34% | 49.62 to 51.81% | 48.68 to 49.70% |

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
| A stuck detector to the fall of `locked`, 9 lanes (`logic.stuck_detect_us`, no row) | | RTL | 8.04 µs |
| A sudden frequency error of 0.1 / 0.2 / 0.3% to the fall of `locked` (`logic.loss_us_*`, no row) | | RTL | 6.30 / 3.16 / 2.13 µs |
| Setup slack at the slow corner (`flow.setup_slack_slow_ns`) | ≥ 0 | routed | 0.786 ns |
| Hold slack at the slow corner (`flow.hold_slack_slow_ns`) | ≥ 0 | routed | 0.276 ns |
| Setup slack at the fast corner (`flow.setup_slack_fast_ns`) | ≥ 0 | routed | 4.467 ns |
| Hold slack at the fast corner (`flow.hold_slack_fast_ns`) | ≥ 0 | routed | 0.090 ns |
| Router and antenna violations (`flow.route_violations`) | 0 | routed | 0 |
| Logic power in lock at tt (`flow.power_mw`) | ≤ 5 mW | routed | 3.32 mW (6.55 mW under OpenSTA's default activity, no row) |

The stretch rows are printed with their figures: the integrated jitter of
0.563 ps at ff meets `jitter_stretch` (1.5 ps) and misses `jitter_goal`
(0.5 ps), which gates nothing.

In the model's cold starts (192 lanes a corner) and its six ramps,
`locked` stayed asserted through ratio calibration, re-centring and the
specified temperature ramp at every corner. The lock detector loses lock on
640 equal decisions of the detector in a row. The longest run in those cold
starts and ramps was 333 at ff, 1.92 times under the test, and a stuck
detector deasserts `locked` within 8.04 µs in the logic bench. Held in lock
for 5.0 s at the corner's temperature and at both ends of the range, the
model's gear-2 loop made runs of up to 634 decisions at ff, 368 at tt and 45
at ss, and the 95% lower bound on the mean time between falls of `locked` on
a locked loop is far under the 10 years of row `false_loss` at every corner
(`doc/model.rst`, False loss of lock). So `locked` can fall on a locked loop,
most of all at ff, where a run of 634 came within 6 of the test in 5 s of
lock, and the row stays pending until the faster gear and a DCO quieter at
low frequency make the tail of the runs steep. At ss the held lock's tail is
too short to fit a slope past its longest run, so its figure is the method's
floor rather than a property of the loop. The register refuses a LOSS_RUN
below its reset value. The monitor takes the feedback count on the
reference's falling edge and flags a slip of one count, which catches a
frequency error that the loop can't follow: in the logic bench a sudden
error of 0.1% lowered `locked` within 6.30 µs, and one of 0.5% raised the
flag within 1.28 µs.

The largest shares of the linearised jitter at tt are the DCO tail (0.26 ps), the limit
cycle (0.10 ps), the sigma-delta (0.10 ps), the reference (0.10 ps) and the
bias mirror's noise near dc through its gate filter (0.07 ps). At ff the
tail (0.44 ps) and the bias mirror (0.14 ps) lead. The model reads every
device's noise from 1 kHz to 1 MHz from `.noise`, so the bias mirror's
noise keeps its gate filter's shape there
(`doc/failures/dco_bias-flicker-below-filter-pole.rst`). The spur figure covers the pattern of code updates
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
| Largest tracking step at the tank, −40 / 125 °C (`core.fine_step_af`) | 15 to 150 aF | extracted | 123.1 / 112.5 aF | 143.3 / 116.7 aF | 97.9 / 94.2 aF |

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
`signoff run signoff/dco_core.toml` and `signoff run signoff/pucon.toml`,
each with as many bench runs at a time as `nproc` gives cores, prints the
output of each once it ends, and each sign-off prints its own verdict:

    make check

## The loop bench

The whole transistor deck, with the extracted core and on KLU, costs 15.2,
16.3 and 16.2 s of ngspice's transient analysis time a reference cycle at
tt, ss and ff (the loop bench's `seconds_per_cycle` in the run of the
results above, with the other benches sharing the two cores), so the loop bench uses the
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

## Processor time

The whole `.ci/run` of the results above, held to two cores, took
77.5 minutes from its start and 144.4 processor-minutes, summed over every
process that it started and waited for, as it prints on its last line. The
run before it, of dab2a8e, took 73.9 and 137.6. No bench reads another
bench's runs or a stored result, so every bench simulates its own DCO
tables. The budget is 150 processor-minutes on this machine, the most that
a 2-core machine of this kind turns into a sign-off of about 75 minutes, and
this run is 4% under it. A machine twice as slow with two cores would take
about 155 minutes, past CI's 120.

| Job | Runs | Processor time | Budget | Wall time of one run |
|---|---|---|---|---|
| `model`, tt / ss / ff | 3 | 835 / 781 / 831 s | 27 min | 813 / 800 / 673 s |
| `model` under `dco_series_cap_units`, tt / ss / ff | 3 | 499 / 533 / 595 s | 27 min | |
| `loop`, tt / ss / ff | 3 | 554 / 453 / 565 s | 42 min | 716 / 476 / 544 s |
| `dco`, three corners at −40 and 125 °C | 6 | 186 to 258 s each | 9 min | 196 to 332 s |
| `flow` | 1 | 1,028 s | 15 min | about 740 s |
| `logic` and its planted fault | 2 | 182 / 136 s | 8 min | about 160 s |
| `duty` and its planted fault | 96 | about 1.3 s each | 6 min | |
| the tests (pytest, the RTL testbenches, lint and synthesis) | | | 5 min | 346 s for pytest |
| `signoff/dco_core.toml` (DRC, LVS, extraction, its row and fault) | 1 | | 2 min | about 63 s |

The bench figures are each bench's own `processor_s`, with the other
benches sharing the two cores, and the wall times of the flow, the logic
bench and `signoff/dco_core.toml` are read from their files' times and
the check times that signoff prints. A bench's processor time on this
machine varies with more than its own work: in the run of b1368df the same
dco bench took up to 40% less. The model bench takes 122 to 125 s of its
time in the model itself and 62 to 77 s in the held lock of the false-loss
estimate, and the rest in its ngspice runs, of which the DCO's kicked noise
transients, its noise analyses at 32 operating points (now a second sweep
from 1 kHz to 1 MHz at each) and its two tuning tables are the largest. The
loop bench's transistor run costs 15 to 16 s a reference cycle, and its
settling run about 0.09 s a cycle with the tracking code passed to the
behavioural oscillator as a 7-bit count. The flow spends most of its time
in detailed routing on two threads. The dco bench runs 65 ns of transient at
200 fixed points a tank cycle (its own temperature's anchors, the worst
overlap and both temperatures' centres and acquisition ends), which sets its
time. A shorter growth or read window moved the anchors by 6 to 500 ppm and
was not taken (`pucon/dco.py`). The model bench, the dco bench and the flow
are over their shares of the budget, and the total is under it because the
loop bench and the tests are under theirs.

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
| proportional path's sign flipped in the RTL | `tests/faults/logic_kp_sign.patch` | `logic_bench` | 301 failed checks |
| the NMOS of the second out_buffer stage entered as 28.5 µm for 2.85 µm | `tests/faults/duty_out_buffer.patch` | `duty` | 60.3 to 78.5% |
| tracking divider series capacitors entered as 5.5 µm for 11.0 µm, in the schematic and the drawing | `tests/faults/dco_series_cap_units.patch` | `bandwidth` | 0.29 / 0.56 / 0.06 MHz at tt / ss / ff |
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
`signoff/pending`, which CI prints. Every row of the specification is met.
The list holds the work that follows it: the false-loss row, whose figure
is printed at every corner and misses 10 years by orders of magnitude until
the faster gear and a quieter DCO steepen the tail of the runs, the
supply-step row, the DCO's phase-noise row, the 640 MHz output (`div4` and
its duty and skew rows), loss of reference, and the drawn acquisition and
PVT banks with their own configurations.
