.. written by doc/model_table.py from the model bench of the whole run of commit 203d969 (.ci/run in a clean clone, 2026-12-26)

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - GM1, pair transconductance
     - µS
     - 119
     - 101.1
     - 116.6
     - 135
   * - KT, core gain per IX
     - 1/mA
     - 51.83
     - 51.96
     - 53.21
     - 51.49
   * - IC, tracking current
     - µA
     - 0.5178
     - 0.5204
     - 0.5158
     - 0.516
   * - I0, code-independent current
     - nA
     - 83.67
     - 131.9
     - 94.53
     - 45.6
   * - B, bow
     - 1
     - -0.0358
     - -0.04794
     - -0.03031
     - -0.02729
   * - a3, cubic term
     - 1/V²
     - 0.6273
     - 0.558
     - 0.587
     - 0.7298
   * - fp, pole
     - MHz
     - 15.53
     - 12.74
     - 17.03
     - 17.82
   * - W0, weight of the LSB (IU)
     - µA
     - 0.6468
     - 0.6499
     - 0.6445
     - 0.6443
   * - W5, weight of the MSB
     - µA
     - 20.7
     - 20.8
     - 20.63
     - 20.62
   * - Gm at code 0 (model)
     - µS
     - -3.813
     - -3.347
     - -3.579
     - -4.239
   * - Gm at code 63 (model)
     - µS
     - 248.2
     - 212.9
     - 249
     - 278.3
   * - Gm error against the transistors, codes 8, 32, 63 (model)
     - %
     - 0.187
     - 0.222
     - 0.162
     - 0.181
   * - THD at 150 mV peak, worst of 64 codes (model)
     - dB
     - -49
     - -50
     - -49.5
     - -47.6
   * - deviation from the best-fit line, codes 2 to 63 (model)
     - % FS
     - 0.553
     - 0.738
     - 0.469
     - 0.423
   * - Gm(63)/Gm(2) (model)
     -
     - 55.6
     - 55.5
     - 53.3
     - 56
   * - chord intercept through codes 2 and 63 (model)
     - steps
     - -0.883
     - -0.881
     - -0.833
     - -0.892
