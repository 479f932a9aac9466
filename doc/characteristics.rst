.. This table was written by doc/characteristics.py from the whole run of commit 2ec541f (.ci/run in a clean clone, 2026-12-25) (build/signoff/seigm/spec/values.csv).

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
     - 0.9712
     -
     - % FS
     - ≤ 4
     - extracted core
   * - ``function``
     - Tracking of codes 32 and 8 against code 63
     - whole channel after enable, 100 mV peak, 10 kHz
     - 0.8594
     - 0.9712
     - 1.065
     - % FS
     - ≤ 4
     - extracted core
   * - ``linearity``
     - Gm deviation from its best-fit line
     - codes 2 to 63, 50 mV DC input, worst of 5 mismatch samples at each corner
     - 0.526
     - 0.7027
     - 0.9413
     - % FS
     - ≤ 2
     - extracted core
   * - ``ratio``
     - Gm(63)/Gm(2)
     - 50 mV DC input
     - 51.34
     - 53.08
     - 54.28
     -
     - ≥ 28
     - extracted core
   * - ``gm_fs``
     - Full-scale Gm, Gm(63)
     - 50 mV DC input, untrimmed
     - 200.3
     - 245.8
     - 278.9
     - µS
     - 162.5 to 337.5
     - extracted core
   * - ``thd_code16``
     - THD of the output current
     - code 16, 100 mV peak, 10 kHz
     - −57.78
     - −53.99
     - −51.46
     - dB
     - ≤ −40
     - extracted core
   * - ``thd_code63``
     - THD of the output current
     - code 63, 100 mV peak, 10 kHz
     - −55.99
     - −52.94
     - −50.72
     - dB
     - ≤ −40
     - extracted core
   * - ``bandwidth``
     - −3 dB bandwidth of the output current
     - code 63, ss\_hot (3.0 V, 125 °C) only
     - 13.46
     -
     -
     - MHz
     - ≥ 10
     - extracted core
   * - ``offset``
     - Input-referred offset
     - code 32, no trim, mean and ±3σ of 30 mismatch samples, tt (3.3 V, 27 °C) only
     - −10.62
     - −0.8021
     - 9.013
     - mV
     - −15 to 15
     - extracted core
   * - ``power``
     - Supply power
     - code 63, 100 mV peak, tt (3.3 V, 27 °C) only
     -
     - 1.875
     -
     - mW
     - ≤ 6
     - extracted core
   * - ``model_agreement``
     - Model Gm against transistors
     - codes 8, 32 and 63, parameters from block runs
     - 0.1463
     - 0.1773
     - 0.2077
     - %
     - ≤ 3
     - model
   * - ``thd_model``
     - THD of the output current, largest over all codes
     - 150 mV peak
     - −48.53
     - −45.52
     - −43.28
     - dB
     - ≤ −46 (stretch)
     - model
   * - ``cmrr``
     - CMRR
     - DC, code 63, ±100 mV of common mode around 1.65 V, worst of 10 mismatch samples, tt (3.3 V, 27 °C) only
     -
     - 79.74
     -
     - dB
     - ≥ 60 (stretch)
     - extracted core
   * - ``area``
     - Area of the drawn gain cell
     - bounding box
     -
     - 25892
     -
     - µm²
     - reported
     - drawn core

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
     - 41.14
     - 43.06
     - 44.07
     -
     - ≥ 28
     - extracted core
   * - ``intercept``
     - Chord intercept of Gm through codes 2 and 63
     - 50 mV DC input
     - −0.8551
     - −0.8287
     - −0.7883
     - steps
     - −0.95 to −0.65
     - extracted core
   * - ``g0_sigma``
     - Spread of the chord intercept of Gm
     - 50 mV DC input, σ of 30 mismatch samples, tt (3.3 V, 27 °C) only
     -
     - 0.1881
     -
     - steps
     - ≤ 0.35
     - extracted core
   * - ``margin_core``
     - Smallest Vds − Vdsat in the gain cell
     - code 63, at the 150 mV peaks, ss\_hot (3.0 V, 125 °C) and ss\_cold (3.0 V, −40 °C) only
     - 131.6
     -
     - 172.5
     - mV
     - ≥ 100
     - extracted core
   * - ``margin_pair``
     - Smallest Vds − Vdsat in the input pair
     - code 63, at the 150 mV peaks, ss\_hot (3.0 V, 125 °C) and ss\_cold (3.0 V, −40 °C) only
     - 106.3
     -
     - 208.9
     - mV
     - ≥ 100
     - extracted core
   * - ``off_stress``
     - Largest device voltage with enable low, less the supply
     - enable low
     - 0
     - 0
     - 0
     - mV
     - ≤ 0
     - extracted core
   * - ``off_op``
     - Operating points found only by the transient fallback
     - enable low
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - extracted core
   * - ``tie_reach``
     - N+ areas farther than 20 µm from a substrate tie (LU.b)
     - drawn gain cell
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn core
   * - ``wide_metal1``
     - Gaps under 0.22 µm beside wide Metal1
     - width above 0.3 µm, run above 1 µm
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn core
   * - ``wide_metal2_5``
     - Gaps under 0.24 µm beside wide Metal2 to Metal5
     - width above 0.39 µm, run above 1 µm
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn core
   * - ``wide_metal10``
     - Gaps under 0.6 µm beside wide Metal1 to Metal5
     - width and run above 10 µm
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn core
   * - ``wide_topmetal2``
     - Gaps under 5 µm beside wide TopMetal2
     - width above 5 µm, run above 50 µm
     - 0
     - 0
     - 0
     -
     - ≤ 0
     - drawn core
   * - ``pole_sqa``
     - Pole of node sqa, the squarer inputs
     - code 63, driving-point impedance, ss\_hot (3.0 V, 125 °C) only
     - 29.85
     -
     -
     - MHz
     - ≥ 25 (stretch)
     - extracted core
   * - ``pole_sum``
     - Pole of node S, the squarer outputs
     - code 63, driving-point impedance, ss\_hot (3.0 V, 125 °C) only
     - 25.18
     -
     -
     - MHz
     - ≥ 25 (stretch)
     - extracted core
   * - ``pole_da``
     - Pole of the pair's PMOS diode nodes
     - code 63, driving-point impedance, ss\_hot (3.0 V, 125 °C) only
     - 39.33
     -
     -
     - MHz
     - ≥ 38 (stretch)
     - extracted core
   * - ``pole_na``
     - Pole of the pair's NMOS cross-mirror nodes
     - code 63, driving-point impedance, ss\_hot (3.0 V, 125 °C) only
     - 40.58
     -
     -
     - MHz
     - ≥ 38 (stretch)
     - extracted core
   * - ``pole_cross``
     - Pole of the cross-path PMOS diode
     - code 63, driving-point impedance, ss\_hot (3.0 V, 125 °C) only
     - 83.87
     -
     -
     - MHz
     - ≥ 60 (stretch)
     - extracted core
   * - ``budget_pair``
     - Linearity share of the input pair
     - codes 2 to 63, 50 mV DC, pair bench, ss\_hot (3.0 V, 125 °C) only
     - 0.0108
     -
     -
     - % FS
     - ≤ 0.2 (stretch)
     - schematic
   * - ``budget_dac``
     - Linearity share of the DAC
     - codes 2 to 63, DAC bench with mismatch, worst of 5 mismatch samples, ss\_hot (3.0 V, 125 °C) only
     - 0.06085
     -
     -
     - % FS
     - ≤ 0.5 (stretch)
     - schematic
   * - ``budget_dac_nominal``
     - Linearity share of the DAC
     - codes 2 to 63, DAC bench without mismatch, ss\_hot (3.0 V, 125 °C) only
     - 0.0002193
     -
     -
     - % FS
     - ≤ 0.5 (stretch)
     - schematic
   * - ``budget_bow``
     - Bow of the squarers and output mirrors together
     - codes 2 to 63, core bench, ss\_hot (3.0 V, 125 °C) only
     - 0.8824
     -
     -
     - % FS
     - ≤ 1 (stretch)
     - extracted core
   * - ``budget_squarer``
     - Linearity share of the squarers
     - codes 2 to 63, core bench, ss\_hot (3.0 V, 125 °C) only
     - 0.6166
     -
     -
     - % FS
     - ≤ 1 (stretch)
     - extracted core
   * - ``budget_mirror``
     - Linearity share of the output mirrors
     - codes 2 to 63, core bench, ss\_hot (3.0 V, 125 °C) only
     - 0.2661
     -
     -
     - % FS
     - ≤ 1 (stretch)
     - extracted core
