Crossings
=========

The sign-off corners pair slow devices with worst-case passives and fast devices with best-case
passives, each at one end of the supply range. The crossings below were run once, outside CI, by
``make crossings``, whose configuration is ``crossings/crossings.toml``. Every block ran its own block
bench, and the whole channel ran the short g0 bench. The gain cell is the extracted drawn core.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 48

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 3.0 V
     - 125 C
     - bcs
   * - ss_cold_high
     - ss
     - 3.6 V
     - −40 C
     - wcs
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 125 C
     - bcs, against the transistors
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - −40 C
     - wcs, against the transistors

Results
-------

Figures from ``make crossings`` on the tree of commit 0b9f84e, 2026-12-25. Margins are the smallest
Vds − Vdsat of the block's conducting devices, at the 150 mV input peaks for the pair and the core and
with the DAC's outputs at vdd − 1.7 V.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - ff_hot_low
     - ss_cold_high
     - ss_hot_bcs
     - ff_cold_wcs
   * - chord intercept, whole channel (steps)
     - −0.820
     - −0.836
     - −0.798
     - −0.858
   * - Gm(63), whole channel (µS)
     - 212.7
     - 263.9
     - 198.5
     - 281.7
   * - pair gm1 (µS)
     - 102.6
     - 130.6
     - 95.6
     - 139.8
   * - pair margin (mV)
     - 61.6
     - 172.2
     - 53.3
     - 66.2
   * - pair poles da and na (MHz)
     - 40.9, 41.7
     - 54.6, 56.6
     - 40.5, 41.2
     - 55.3, 57.3
   * - core margin at code 63 (mV)
     - 82.3
     - 181.6
     - 79.2
     - 184.4
   * - core margin at code 0, no input (mV)
     - 80.8
     - 181.0
     - 77.9
     - 183.7
   * - core poles sqa and S (MHz)
     - 31.0, 26.6
     - 42.9, 35.8
     - 30.7, 25.9
     - 43.4, 36.8
   * - core bow (% FS)
     - 0.85
     - 0.35
     - 0.77
     - 0.40
   * - core THD at codes 16 and 63 (dB)
     - −66.5, −64.4
     - −68.6, −66.3
     - −67.0, −64.9
     - −67.8, −65.8
   * - DAC unit IU (µA)
     - 0.649
     - 0.646
     - 0.645
     - 0.650
   * - IC/IU
     - 0.801
     - 0.800
     - 0.801
     - 0.801
   * - DAC margin (mV)
     - 116.0
     - 237.1
     - 109.8
     - 180.5
   * - bias unit current (µA)
     - 9.73
     - 9.69
     - 9.68
     - 9.74
   * - largest device voltage with enable low, every block (V)
     - 3.0
     - 3.6
     - 3.0
     - 3.6

Every block works at every crossing, and the intercept stays inside its window of −0.95 to −0.65.

Margins short of 100 mV
-----------------------

Two margins fall below the 100 mV that the sign-off corners hold, both where hot devices meet
best-case resistors. The table above is from the earlier commit; the pair's figures below are newer.

The gain cell's pedestal sinks keep 79.2 mV at ss_hot_bcs and 82.3 mV at ff_hot_low (margin_core holds
138 mV at ss_hot with worst-case resistors). The sink's drain is set by a 10 µA unit current through the
cascode bias resistor and its source by the degeneration resistor, so its Vds follows the rppd sheet
resistance, about ±31 mV between the two passive corners, while its Vdsat does not. Below node S the
sink and its cascode share about 0.45 V at code 0, so moving the split toward the sink costs the
cascode the same at ss_hot. The case is listed in signoff/pending.

The pair's NMOS cross mirror and its cascode share a window of about Vt less the cascode's Vdsat, and
their bias resistor moves the split the same way. In the first run the diode had 15.1 mV at ss_hot_bcs
and 23.6 mV at ff_hot_low, with the bias resistor at 108 µm. At 116 µm the worst of eight corners is
53.3 mV (ss_hot_bcs) and ss_hot keeps 72.9 mV. A bias from a MOS replica (a diode of a quarter to a
third of the mirror's W/L) was tried at four widths, and each left one corner at 27 mV or less
(ff_hot_low at 0.7 and 6.2 mV for two of them), because at 125 C on fast devices the window itself
shrinks.

Once the pair bench took its bias from the bias block, whose unit currents are about 3 % low, the cascode
kept 84.2 mV at ss_hot, a sign-off corner, and the channel bench now prints the pair's margin beside the
core's. The resistor was set back to 112 µm so that the sign-off corners hold 100 mV, and the row
margin_pair judges it at ss_hot and ss_cold. The pair bench at 112 µm (signoff sim of that bench alone at
each corner, 2026-12-25) gives 133.5 mV at tt, 106.3 at ss_hot, 208.9 at ss_cold and 107.8 at ff_cold,
and at the crossings 22.7 mV at ss_hot_bcs, 33.1 at ff_hot_low, 208.9 at ss_cold_high and 100.3 at
ff_cold_wcs. At 110, 113 and 116 µm the same runs gave 117.4, 100.8 and 84.2 mV at ss_hot and 13.4, 27.4
and 41.3 mV at ss_hot_bcs. The case is listed in signoff/pending.
