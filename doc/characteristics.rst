.. This table was written by doc/characteristics.py from the whole run of commit 203d969 (.ci/run in a clean clone, 2026-12-26) (build/signoff/seigm/spec/values.csv).

Typical values are at tt (3.3 V, 27 °C). Minimum and maximum are taken over the corners tt (3.3 V, 27 °C), ss_hot (3.0 V, 125 °C), ss_cold (3.0 V, −40 °C) and ff_cold (3.6 V, −40 °C), unless the conditions name fewer.
A row measured on mismatch samples gives the worst sample at each corner, or the statistic that its conditions name. A row measured at one corner other than the typical one is given in the column of its corner's process, slow as minimum and fast as maximum.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 12 24 24 7 7 7 6 9 10

   * - Row
     - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - ``function_tt``
     - Tracking of codes 32 and 8 against code 63
     - whole channel after enable, 100 mV peak, 10 kHz, tt (3.3 V, 27 °C) only
     -
     - 0.9636
     -
     - % FS
     - ≤ 4
     - extracted
   * - ``function``
     - Tracking of codes 32 and 8 against code 63
     - whole channel after enable, 100 mV peak, 10 kHz
     - 0.8629
     - 0.9636
     - 1.045
     - % FS
     - ≤ 4
     - extracted
   * - ``linearity``
     - Gm deviation from its best-fit line
     - codes 2 to 63, 50 mV DC input, worst of 5 mismatch samples at each corner
     - 0.4365
     - 0.5862
     - 0.8
     - % FS
     - ≤ 2
     - extracted
   * - ``ratio``
     - Gm(63)/Gm(2)
     - 50 mV DC input
     - 51.27
     - 53
     - 54.1
     -
     - ≥ 28
     - extracted
   * - ``gm_fs``
     - Full-scale Gm, Gm(63)
     - 50 mV DC input, untrimmed
     - 213
     - 248.4
     - 278.4
     - µS
     - 162.5 to 337.5
     - extracted
   * - ``thd_code16``
     - THD of the output current
     - code 16, 100 mV peak, 10 kHz
     - −60.31
     - −58.31
     - −56.59
     - dB
     - ≤ −40
     - extracted
   * - ``thd_code63``
     - THD of the output current
     - code 63, 100 mV peak, 10 kHz
     - −57.65
     - −56.56
     - −55.29
     - dB
     - ≤ −40
     - extracted
   * - ``bandwidth``
     - −3 dB bandwidth of the output current
     - code 63, ss\_hot (3.0 V, 125 °C) only
     - 12.58
     -
     -
     - MHz
     - ≥ 10
     - extracted
   * - ``offset``
     - Input-referred offset
     - code 32, no trim, mean and ±3σ of 30 mismatch samples, tt (3.3 V, 27 °C) only
     - −13.79
     - −0.1199
     - 13.55
     - mV
     - −15 to 15
     - extracted
   * - ``power``
     - Supply power
     - code 63, 100 mV peak, tt (3.3 V, 27 °C) only
     -
     - 1.884
     -
     - mW
     - ≤ 6
     - extracted
   * - ``model_agreement``
     - Model Gm against transistors
     - codes 8, 32 and 63, parameters from block runs
     - 0.1623
     - 0.1866
     - 0.2222
     - %
     - ≤ 3
     - model
   * - ``thd_model``
     - THD of the output current, largest over all codes
     - 150 mV peak
     - −49.98
     - −48.95
     - −47.63
     - dB
     - ≤ −46 (stretch)
     - model
   * - ``cmrr``
     - CMRR
     - DC, code 63, ±100 mV of common mode around 1.65 V, worst of 10 mismatch samples, tt (3.3 V, 27 °C) only
     -
     - 84.66
     -
     - dB
     - ≥ 60 (stretch)
     - extracted
   * - ``area``
     - Area of the drawn gain cell
     - bounding box
     -
     - 17728
     -
     - µm²
     - reported
     - drawn cells

.. list-table:: Own rows
   :header-rows: 1
   :widths: 12 24 24 7 7 7 6 9 10

   * - Row
     - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - ``ratio_mismatch``
     - Gm(63)/Gm(2)
     - 50 mV DC input, worst of 5 mismatch samples at each corner
     - 53.55
     - 55.32
     - 57
     -
     - ≥ 28
     - extracted
   * - ``intercept``
     - Chord intercept of Gm through codes 2 and 63
     - 50 mV DC input
     - −0.8513
     - −0.8269
     - −0.7866
     - steps
     - −0.95 to −0.65
     - extracted
   * - ``g0_sigma``
     - Spread of the chord intercept of Gm
     - 50 mV DC input, σ of 30 mismatch samples, tt (3.3 V, 27 °C) only
     -
     - 0.211
     -
     - steps
     - ≤ 0.35
     - extracted
   * - ``margin_core``
     - Smallest Vds − Vdsat in the gain cell
     - code 63, at the 150 mV peaks, ss\_hot (3.0 V, 125 °C) and ss\_cold (3.0 V, −40 °C) only
     - 129.3
     -
     - 168.9
     - mV
     - ≥ 100
     - extracted
   * - ``margin_pair``
     - Smallest Vds − Vdsat in the input pair
     - code 63, at the 150 mV peaks, ss\_hot (3.0 V, 125 °C) and ss\_cold (3.0 V, −40 °C) only
     - 110.2
     -
     - 202.7
     - mV
     - ≥ 100
     - extracted
   * - ``off_stress``
     - Largest device voltage with enable low, less the supply
     - enable low
     - 0
     - 0
     - 0
     - mV
     - ≤ 0
     - extracted
   * - ``off_op``
     - Operating points found only by the transient fallback
     - enable low
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - extracted
   * - ``wake_wrong``
     - Output excursion against its final polarity after enable
     - code 63, 50 mV DC input
     - 0.02092
     - 0.02289
     - 0.1351
     - % of final
     - ≤ 1
     - extracted
   * - ``wake_settle``
     - Settling within 1 % after enable
     - code 63, 50 mV DC input
     - 3.294
     - 3.482
     - 3.864
     - us
     - reported
     - extracted
   * - ``tie_reach``
     - N+ areas farther than 20 µm from a substrate tie on vss (LU.b)
     - every drawn cell
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn cells
   * - ``nw_spacing``
     - Gaps under 1.8 µm between n-wells on different nets (NW.b1)
     - every drawn cell
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn cells
   * - ``centroid``
     - Matched sets whose centroids lie apart
     - every drawn cell, 0.1 µm unless reasoned
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn cells
   * - ``wide_metal1``
     - Gaps under 0.22 µm beside wide Metal1
     - width above 0.3 µm, run above 1 µm
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn cells
   * - ``wide_metal2_5``
     - Gaps under 0.24 µm beside wide Metal2 to Metal5
     - width above 0.39 µm, run above 1 µm
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn cells
   * - ``wide_metal10``
     - Gaps under 0.6 µm beside wide Metal1 to Metal5
     - width and run above 10 µm
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn cells
   * - ``wide_topmetal2``
     - Gaps under 5 µm beside wide TopMetal2
     - width above 5 µm, run above 50 µm
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn cells
   * - ``pole_sqa``
     - Pole of node sqa, the squarer inputs
     - code 63, driving-point impedance, ss\_hot (3.0 V, 125 °C) only
     - 26.92
     -
     -
     - MHz
     - ≥ 25 (stretch)
     - extracted
   * - ``pole_sum``
     - Pole of node S, the squarer outputs
     - code 63, driving-point impedance, ss\_hot (3.0 V, 125 °C) only
     - 25.53
     -
     -
     - MHz
     - ≥ 25 (stretch)
     - extracted
   * - ``pole_da``
     - Pole of the pair's PMOS diode nodes
     - code 63, driving-point impedance, ss\_hot (3.0 V, 125 °C) only
     - 36.9
     -
     -
     - MHz
     - ≥ 38 (stretch)
     - extracted
   * - ``pole_na``
     - Pole of the pair's NMOS cross-mirror nodes
     - code 63, driving-point impedance, ss\_hot (3.0 V, 125 °C) only
     - 40.19
     -
     -
     - MHz
     - ≥ 38 (stretch)
     - extracted
   * - ``pole_cross``
     - Pole of the cross-path PMOS diode
     - code 63, driving-point impedance, ss\_hot (3.0 V, 125 °C) only
     - 71.52
     -
     -
     - MHz
     - ≥ 60 (stretch)
     - extracted
   * - ``cap_match``
     - A-to-B difference of the gain cell's extracted net capacitance
     - squarer, mirror and pedestal nets, ss\_hot (3.0 V, 125 °C) only
     - 3.357
     -
     -
     - %
     - ≤ 10
     - extracted seigm_bias, seigm_core
   * - ``budget_pair``
     - Linearity share of the input pair
     - codes 2 to 63, 50 mV DC, pair bench, ss\_hot (3.0 V, 125 °C) only
     - 0.0108
     -
     -
     - % FS
     - ≤ 0.2 (stretch)
     - extracted seigm_bias, seigm_pair
   * - ``budget_dac``
     - Linearity share of the DAC
     - codes 2 to 63, DAC bench with mismatch, worst of 5 mismatch samples, ss\_hot (3.0 V, 125 °C) only
     - 0.04458
     -
     -
     - % FS
     - ≤ 0.5 (stretch)
     - extracted seigm_bias, seigm_dac
   * - ``budget_dac_nominal``
     - Linearity share of the DAC
     - codes 2 to 63, DAC bench without mismatch, ss\_hot (3.0 V, 125 °C) only
     - 0.0002057
     -
     -
     - % FS
     - ≤ 0.5 (stretch)
     - extracted seigm_bias, seigm_dac
   * - ``budget_bow``
     - Bow of the squarers and output mirrors together
     - codes 2 to 63, core bench, ss\_hot (3.0 V, 125 °C) only
     - 0.865
     -
     -
     - % FS
     - ≤ 1 (stretch)
     - extracted seigm_bias, seigm_core
   * - ``budget_squarer``
     - Linearity share of the squarers
     - codes 2 to 63, core bench, ss\_hot (3.0 V, 125 °C) only
     - 0.5549
     -
     -
     - % FS
     - ≤ 1 (stretch)
     - extracted seigm_bias, seigm_core
   * - ``budget_mirror``
     - Linearity share of the output mirrors
     - codes 2 to 63, core bench, ss\_hot (3.0 V, 125 °C) only
     - 0.3105
     -
     -
     - % FS
     - ≤ 1 (stretch)
     - extracted seigm_bias, seigm_core
