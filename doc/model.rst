.. written by doc/model_table.py from the model bench of the whole run of commit 2ec541f (.ci/run in a clean clone, 2026-12-25)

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
     - 118.2
     - 94.32
     - 128.1
     - 137.4
   * - KT, core gain per IX
     - 1/mA
     - 51.63
     - 52.34
     - 52.33
     - 50.67
   * - IC, tracking current
     - µA
     - 0.5184
     - 0.5208
     - 0.5165
     - 0.5167
   * - I0, code-independent current
     - nA
     - 79.9
     - 134
     - 84.77
     - 35.82
   * - B, bow
     - 1
     - -0.03481
     - -0.04894
     - -0.02739
     - -0.02467
   * - a3, cubic term
     - 1/V²
     - 0.9268
     - 0.6583
     - 1.134
     - 1.194
   * - fp, pole
     - MHz
     - 16.68
     - 13.59
     - 18.27
     - 19.29
   * - W0, weight of the LSB (IU)
     - µA
     - 0.6475
     - 0.6505
     - 0.6454
     - 0.6451
   * - W5, weight of the MSB
     - µA
     - 20.72
     - 20.81
     - 20.65
     - 20.64
   * - Gm at code 0 (model)
     - µS
     - -3.767
     - -3.161
     - -3.831
     - -4.222
   * - Gm at code 63 (model)
     - µS
     - 245.6
     - 200.1
     - 268.9
     - 278.8
   * - Gm error against the transistors, codes 8, 32, 63 (model)
     - %
     - 0.177
     - 0.208
     - 0.146
     - 0.178
   * - THD at 150 mV peak, worst of 64 codes (model)
     - dB
     - -45.5
     - -48.5
     - -43.7
     - -43.3
   * - deviation from the best-fit line, codes 2 to 63 (model)
     - % FS
     - 0.538
     - 0.754
     - 0.424
     - 0.382
   * - Gm(63)/Gm(2) (model)
     -
     - 55.6
     - 55.7
     - 53.2
     - 56
   * - chord intercept through codes 2 and 63 (model)
     - steps
     - -0.883
     - -0.884
     - -0.831
     - -0.891
