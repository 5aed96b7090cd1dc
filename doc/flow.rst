Logic flow
==========

``pucon_ctrl`` is taken from its RTL (``rtl/*.sv``) to a routed layout by
the stock OpenROAD-flow-scripts flow on sky130hd. ``flow/run.py`` runs the
flow in a folder of its own (``orfs/`` under the bench's run folder, or
``build/flow/orfs`` from ``make flow``), reads the flow's reports and logs,
and prints the figures of the bench ``flow`` of ``signoff/pucon.toml``. The
configuration is ``flow/config.mk`` and the constraints are
``flow/pucon_ctrl.sdc``. Hooks run inside the flow: ``flow/fastroute.tcl``
sets the global router's layer adjustments, ``flow/pre_global_route.tcl``
asks one access point a pin in the global router's pin access,
``flow/post_cts.tcl`` repairs timing after the clock tree on the SDC as
written, ``flow/post_global_route.tcl`` repairs antennas on the global
routes with a margin, and ``flow/final_corners.tcl`` reports the worst slack
of each corner after the final report. ``flow/power.tcl`` is an OpenROAD
step of the script's own, and ``flow/activity.py`` makes the activity that
it reads.

Corners and constraints
-----------------------

The flow repairs and times the logic at two library corners at once, with a
hold margin of 0.1 ns and a 5% derate on cells and nets, early and late.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty of ``sky130_fd_sc_hd``
     - Rows
   * - slow
     - ``ss_100C_1v60``
     - setup and hold slack
   * - fast
     - ``ff_n40C_1v95``
     - setup and hold slack
   * - typical
     - ``tt_025C_1v80``
     - power of the routed logic

Both clocks are 80 MHz on their ports, ``clk_ref`` and ``fb_clk``. The SDC is
handed to SoC teams as the logic's SDC (``make views``), so every delay in
it is a fraction of the period with the assumption it stands for.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget
     - Assumption
   * - ``psel``, ``penable``, ``pwrite``, ``paddr``, ``pwdata``
     - input, 40% of the period
     - the APB requester is a register on ``clk_ref``
   * - ``prdata``, ``pready``, ``pslverr``
     - output, 40% of the period
     - the SoC captures them on ``clk_ref``
   * - ``early``
     - input, 0.05 to 0.4 ns after the falling edge
     - the phase detector's last stage is a latch open while the reference
       is low, clocked from the net that drives ``clk_ref``
   * - ``pvt``, ``acq``, ``trk``, ``ibias``, ``dco_en``, flags
     - output, 40% of the period
     - a new code settles within 60% of the period, ahead of the next
       phase decision
   * - ``rst_n``
     - at most 40% of the period, no removal check
     - asserted asynchronously, released through two flops on ``clk_ref``

Every minimum delay but that of ``early`` is zero. Inputs are driven by ``buf_2`` and outputs
load 20 fF. Setup uncertainty is 0.2 ns and hold uncertainty 0.05 ns.

Only the feedback counter runs on ``fb_clk``. Its count crosses to
``clk_ref`` as a Gray count through two flops of the monitor
(``monitor.gray_meta`` on the falling edge, ``monitor.gray_sync`` on the
rising one), its loss flag through ``monitor.lost_sync``, and bit 2 of the
reference count crosses back through ``feedback.phase_sync``. Each crossing
keeps a maximum delay of 40% of the period with clock latency ignored, and
its hold check is removed. The Gray bits are bounded rather than cut: when
every bit lands within 40% of a period, one bit at most is in flight at a
sample, so a synchronised count is the count or its neighbour. The
synchroniser cells are named as the flow flattens them
(``feedback.phase_sync[0]``), and an integrator whose netlist names them
differently must rename them.

Synthesis keeps adders in gates (``ADDER_MAP_FILE`` empty, ``ABC_AREA = 1``,
``SYNTH_ARGS = -noabc``), because the kit's full-adder cells and ABC's speed
script leave ripple carries (``doc/failures/flow-ripple-adders.rst``).

Once the clock tree is built, the budgets of the bus and bank ports count
from the clock pin of a register that takes or gives the port (``state[0]``
for the APB inputs, ``pready`` for its outputs and ``trk[0]`` for the bank
outputs), as the SoC's registers beside the same tree would see it. Counted
from the clock's root, an input's hold check gains the whole latency of the
tree. ``early`` is the exception: the detector's latch is clocked at the
root, so its budget counts from the falling edge there, and the logic keeps
half a period less the latch delay and plus the tree's latency. The
tracking filter and the lock detector take ``early`` through the flop
``early_held``, and the acquisition gear's sequencer is built for both
values of ``early``, which selects one next state at the registers
(``doc/failures/ctrl-early-half-period.rst``). The loop and model benches
stop when the detector's measured latch delay leaves the SDC's window.

The register groups of ``pucon_ctrl`` sit behind 21 integrated clock gates
(``pucon_clock_gate``, the kit's ``dlclkp_1`` under
``PUCON_CLOCK_GATE_CELL``), each enabled in every cycle in which a register
of its group can change.

Repair and routing
------------------

Timing is repaired with a setup margin of 0.8 ns and a hold margin of
0.1 ns twice: after the clock tree (``flow/post_cts.tcl``, at most 400
passes, the worst 10% of failing endpoints) and on the global routes (the
stock incremental repair). The margin covers what the routed wires cost
against the estimates that the repairs work on, about 0.6 ns on the worst
path at the slow corner. Detailed routing takes one access point a pin,
the core has a margin of 3 µm to the die's edge so that the pins stay clear
of the power grid's last stripe, and antennas are repaired on the global
routes with a margin of 50% on the ratio. The core is 40% utilised, and
the cells are placed at a density of 0.50.

The flow has a fixed seed. The detailed router runs on 2 threads and every
other step on one, because the layout does not depend on the thread count
and the idle threads of the other steps cost processor time. On one thread
and on four, the placement and the clock tree gave identical databases,
the global-route stage wrote the same DEF, and the detailed router counted
the same violations after each of the ten passes compared. The global-route
stage took 449 s of processor on four threads and 265 s on one, and the
clock tree 84 s and 43 s. The stock flow's metric reports between the
steps are skipped (``SKIP_REPORT_METRICS``), since the bench reads only
those of the final report, which still runs them.

Figures
-------

``flow/run.py`` prints the worst setup and hold slack of each corner from
the corner report, ``route_violations`` as the detailed router's count after
its last pass plus the nets that fail the final antenna check (both from the
route log), and ``power_mw``. A missing report or an unread line fails the
bench without its figure.

The stock flow reports power at its slow and fast corners only, so the
power comes from ``flow/power.tcl``: the final database, its SPEF and its
SDC with the typical Liberty (``tt_025C_1v80``) and propagated clocks.
``power_mw`` is the power in lock. ``flow/activity.py`` runs the model's
cold start at the typical corner (fixed seed) with the twin as controller
until the loop is locked and calibrated in tracking gear 2, and 4,096
cycles more, and replays the levels that the twin saw on the routed
netlist in Icarus with the kit's cell models (functional, one unit of delay
a cell). The netlist's outputs must equal the twin's in every cycle, or the
bench fails. The toggle rate and duty of every net over the 4,096 cycles
are set on the pin that drives it, and at least 95% of the nets must be
annotated. ``power_vectorless_mw`` is printed beside it, under OpenSTA's
default activity (inputs toggle at 0.1 of the clock rate, and the rest
follows), which counts every register group as running; it is no row.

Results
-------

Three runs of the flow bench, each with figures from the routed layout with
its extracted parasitics. The first is that of the whole sign-off of
7d94104, at a placement density of 0.60 on 4 threads, sharing the machine
with every other bench of the spec check (bench time 1,752 s, 2,966 s of
processor). The second is the configuration as committed on the controller
of 070c96b, run alone on two cores by ``signoff sim signoff/pucon.toml
flow`` (bench time 888 s, 1,092 s of processor). The third is that of the
whole sign-off of b1368df held to two cores, on the controller with
calibration at a rail and the lock detector's carry (bench time 885 s,
1,230 s of processor).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - 7d94104, density 0.60
     - density 0.50
     - b1368df, density 0.50
   * - ``setup_slack_slow_ns``
     - ≥ 0
     - 0.545
     - 0.592
     - 0.786
   * - ``hold_slack_slow_ns``
     - ≥ 0
     - 0.290
     - 0.258
     - 0.276
   * - ``setup_slack_fast_ns``
     - ≥ 0
     - 4.474
     - 4.476
     - 4.467
   * - ``hold_slack_fast_ns``
     - ≥ 0
     - 0.099
     - 0.083
     - 0.090
   * - ``route_violations`` (router and antenna)
     - 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - ``power_mw``, in lock (sequential, combinational, clock)
     - ≤ 5
     - 3.43 (0.95, 0.84, 1.65)
     - 3.33 (0.94, 0.77, 1.62)
     - 3.32 (0.95, 0.82, 1.55)
   * - ``power_vectorless_mw``
     -
     - 5.10
     - 4.90
     - 6.55
   * - cell area without fill and tap cells (µm²)
     -
     - 84,325
     - 80,875
     - 82,691
   * - instances, fill and taps included
     -
     - 14,467
     - 13,760
     - 14,519
   * - die area (µm²)
     -
     - 171,901
     - 171,901
     - 176,845
   * - nets annotated by the simulation
     -
     - 12,046 of 12,048
     - 11,416 of 11,418
     - 12,102 of 12,104

The flow's total instance area leaves the fill cells out, so the cell area
is the sum of every instance class but the fill and tap cells. The figure
printed before 8966803 subtracted the fill a second time and understated
the area about fourfold (17,912 µm² at e3cc7fe, where the classes give about
77,900 µm²).

Processor time
--------------

Each step's processor time from the flow's own logs, in seconds, for two
runs of ``signoff sim signoff/pucon.toml flow`` alone on two cores: the
configuration of 070c96b (density 0.60, 4 threads in every step) and the
configuration as committed. The bench's ``processor_s`` adds the flow's
make, the activity simulation and the power step.

.. list-table::
   :header-rows: 1

   * - Step
     - 070c96b
     - committed
   * - synthesis
     - 25
     - 20
   * - floorplan
     - 11
     - 7
   * - placement
     - 66
     - 37
   * - clock tree and its repair
     - 84
     - 32
   * - global routes and their repair
     - 449
     - 230
   * - detailed routing, with the reroute after its antenna repair
     - 1,005
     - 696
   * - fill and final report
     - 29
     - 25
   * - ``processor_s`` of the bench
     - 1,720
     - 1,092
   * - bench time
     - 1,009
     - 888

Detailed routing is most of what is left. Its first four passes took
434 s of processor, and the stock antenna check after it found 10 nets,
whose diodes and reroute, with pin access found again, took 136 s. The
repair on the global routes ran 1,200 passes in 118 s, and left a worst
slack of +0.238 ns on the global routes' estimates.

The rest follows from the size of the controller. Mapped by Yosys's
generic synthesis onto the tt Liberty, with its hierarchy kept and the
clock gates left as logic, ``pucon_ctrl`` has about 6,700 cells and 810
flip-flops. Its top module holds 5,933 of the cells and 699 of the
flip-flops, the monitor 340 cells, the lock detector 231 and the feedback
counter 113.

Attempts
--------

Each run below is one whole run of ``python3 flow/run.py`` with the RTL as
it then stood, on 2 threads where the row names no other count. The controller's RTL was restructured for the slow
corner first (``doc/failures/ctrl-next-state-depth.rst``).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Configuration
     - Setup, slow (ns)
     - Route
     - Outcome
   * - first RTL, the kit's adder map and ABC's speed script
     - −17.5 at the floorplan
     - not reached
     - ``doc/failures/flow-ripple-adders.rst``
   * - first RTL, adders in gates, no repair after global routing
     - −5.40 after global routing
     - stopped
     - ``doc/failures/ctrl-next-state-depth.rst``
   * - restructured RTL with clock gates, no setup margin, no repair after
       global routing
     - −0.65
     - 0
     - setup missed; power 3.26 mW in lock
   * - the same with port budgets from the register clock pins and the
       measurement's sums split; core margin 1 µm
     - −0.48 (+0.12 after the tree's repair)
     - 0 after 16 stubborn passes, 24 min
     - setup missed: the routed wires cost 0.6 ns; three shorts between
       pins and the grid's met3 pads held the router for minutes
   * - core margin 3 µm
     - −0.57
     - 0, 17 min in all
     - setup missed
   * - setup margin 0.8 ns after the tree, no repair after global routing
     - not reached
     - global router stopped (GRT-0183, heap underflow in its maze router
       on a clock net, in the stock antenna repair)
     - tool failure on that placement
   * - repair after global routing, no setup margin
     - +0.135
     - 0
     - every row met, with 0.135 ns to spare
   * - repair after global routing, setup margin 0.8 ns
     - +0.783
     - 0
     - every row met
   * - the same on the RTL of 070c96b, 4 threads
     - +0.545
     - 0
     - every row met; 1,720 s of processor alone on two cores
   * - antenna repair on the global routes with a margin of 80%, rerun
       from the clock tree of the row above
     - not reached
     - global router stopped (GRT-0183 on ``clk_ref_regs``) after 1,324
       diodes for 486 nets
     - tool failure
   * - placement density 0.50, 1 thread
     - +0.592
     - 0
     - every row met; 1,207 s of processor, sharing its core
   * - the same with detailed routing on 2 threads (as committed)
     - +0.592
     - 0
     - the same figures; 1,092 s of processor alone on two cores
   * - placement density 0.45, 1 thread
     - +0.103
     - 0
     - every row met, with less setup slack; 1,202 s of processor
   * - density 0.50 with the worst path alone repaired
       (``TNS_END_PERCENT = 0``), 1 thread
     - +0.551
     - 0
     - every row met; 1,088 s of processor, no gain on the row above for
       0.04 ns less slack
