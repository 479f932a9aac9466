.. written by doc/drawn.py from the GDS files and signoff's LVS area figures of the whole run of commit 203d969 (.ci/run in a clean clone, 2026-12-26)

.. list-table:: Drawn cells, bounding boxes
   :header-rows: 1

   * - Cell
     - Width (µm)
     - Height (µm)
     - Area (µm²)
   * - seigm_core
     - 117.9
     - 150.3
     - 17,728
   * - seigm_pair
     - 127.9
     - 89.9
     - 11,502
   * - seigm_dac
     - 317.9
     - 130.1
     - 41,365
   * - seigm_bias
     - 122.7
     - 99.6
     - 12,222
   * - all drawn cells
     -
     -
     - 82,816
