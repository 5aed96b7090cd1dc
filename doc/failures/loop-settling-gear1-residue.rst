Loop bench: gear 1's residue in the settling run
================================================

Symptom
-------

With the settling run in the shipping sequence (a warm start in gear 1,
gear 2 from the window test, the step once gear 2 has held a lock window),
the loop bench at tt gave ``model_error_pct`` 20.5% against the row's 20%:
the recovery times agreed within 9%, but the rms difference of the two
phase trajectories over the recovery was 2.8 ps. Before the step the
settling run stood at −0.15 ps and the model at −6 ps, still taking up a
residue of −11 ps that the model's gear 1 had left at the hand-over, where
the settling run's had left −2.7 ps. At ff, with the step placed from a
model run started at 20 ps, the settling run started at 20.14 ps held only 3
sign changes in the 64 cycles before the step, and ``locked`` was 0.

Cause
-----

Gear 1 (KP 4 codes, KI 1/8 code) runs a limit cycle, and it hands over to
gear 2 at the end of the first good window with I wherever the cycle left
it, up to about 0.4 code (23 kHz at tt) from the mean. Gear 2's integral
slews 1/256 code a cycle, so it takes 300 to 500 cycles to take up the
difference, with 5 to 12 ps of phase error on the way. Where in the cycle
the hand-over falls depends on the start within a fraction of a
picosecond: in the noiseless model at tt the residue was 12 ps from 20 ps,
2 to 4 ps from 15, 18, 23 and 25 ps. So the model and the settling run
hand over differently, and so does the model from the plan's nominal start.

Fix
---

- Gear 2 starts from the mean of I over gear 1's last eight cycles of the
  window that hands over (``gear1_mean`` in ``rtl/pucon_ctrl.sv``, the same
  in the twin), summed in the re-centring sum register, which is idle in
  gear 1. In the noiseless model at tt over nine start errors from 18 to
  22 ps the largest residue fell from 12.4 to 5.1 ps. A mean over the
  whole window was worse (up to 28 ps), because it takes in gear 1's own
  settling.
- The plan waits for gear 2 to settle within ±2 ps over a window, not
  ±10 ps, and takes the latest settling and the longest time from the step
  to the window after it over start errors from 18 to 22 ps in 0.5 ps steps,
  each with its margin. Planned with the loop benches' measured gains and
  decision points, the runs take 1,011, 1,094 and 1,120 cycles at tt, ss
  and ff.

The settling runs with the mean hand-over and a plan from the 20 ps start
alone, outside CI, gave ``locked`` 1 and ``model_error_pct`` 5.7% at tt and
6.3% at ss, in 913 and 1,043 cycles, and at ff the failure above with a
``model_error_pct`` of 2.7%, which led to the plan over nine starts.
