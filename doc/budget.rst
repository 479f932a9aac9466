.. Written by doc/budget.py from the whole run of commit 203d969 (.ci/run in a clean clone, 2026-12-26).

.. list-table:: Error budget of the linearity row, codes 2 to 63 at 50 mV DC
   :header-rows: 1

   * - Share
     - Plan (% FS)
     - Measured (% FS)
     - Bench
     - Corner
   * - Input pair
     - 0.2
     - 0.011
     - pair
     - ss_hot
   * - Squarers
     - part of 1.0
     - 0.555
     - core
     - ss_hot
   * - Output mirrors
     - part of 1.0
     - 0.310
     - core
     - ss_hot
   * - Squarers and mirrors together
     - 1.0
     - 0.865
     - core
     - ss_hot
   * - DAC, nominal
     - part of 0.5
     - 0.00021
     - dac
     - ss_hot
   * - DAC, worst of 5 mismatch samples
     - 0.5
     - 0.045
     - dac
     - ss_hot, sample 1
   * - Sum of the shares
     - 1.7
     - 0.920
     - pair, core, dac
     - ss_hot
   * - Whole channel, nominal
     - 2.0
     - 0.794
     - gmcode
     - ss_hot
   * - Whole channel, worst of 5 mismatch samples
     - 2.0
     - 0.800
     - gmcode
     - ss_hot, sample 5

Each share is the deviation that its block alone puts on an otherwise ideal code law. The sum adds the
pair, the squarers and mirrors together, and the worst DAC sample. The pair and core shares are taken
without mismatch, so a mismatch sample of the whole channel can lie above the sum, and bows that peak at
different codes can partly cancel below it.
