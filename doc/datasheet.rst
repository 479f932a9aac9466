seigm datasheet
===============

seigm is a transconductor for IHP SG13G2 whose transconductance is set by a 6-bit code. It is built on the
3.3 V sg13_hv devices and serves the synchronous demodulator and the AGC loop of a resolver and LVDT
interface, where the loop sets its gain by code.
Gm is linear in code over codes 2 to 63 within 2 % of full scale, from −40 to 125 C and from 3.0 to 3.6 V.

Every figure on this page comes from one run unless its text names another: the whole run of commit 203d969
(.ci/run in a clean clone with an empty HOME, 2026-12-26, 55 min 0 s on 8 cores, SIGNOFF PASS for all five
configurations). Each figure is marked by what was simulated. *extracted* means all four drawn cells
(seigm_bias, seigm_pair, seigm_dac and seigm_core), each extracted with its wiring capacitance, joined by the
estimated wire loads of the top-level netlist cells/seigm.spice. A block bench holds only its own block and
the bias, and is marked *extracted* with the names of those two cells. *drawn cells* marks a figure
measured on the GDS, and *model* one from the real-number model of `Model`_, whose parameters came from the
block benches of the same run and corner.

Operation
---------

An NMOS pair with a resistor between its two sources turns the input voltage into a current im = gm1·vin.
Two PMOS square-law current squarers take IX + im and IX − im, where IX is the current of a 6-bit binary
DAC. 1:2 output mirrors deliver twice the difference of the squarers' outputs to outp and outn, which is
IX·im/IY. The input range is set by IY and does not move with the code. All currents come from one
reference at pin iref, so the code law does not depend on IREF. The gain cell follows K. Kaewdang and
W. Surakampontorn, "A Novel Widely Linear Current-Tunable CMOS Transconductor", ISPACS 2009, Section II.

::

                 iref   en                     gm5..gm0
                   |     |                        |
            +------v-----v------+          +------v-------+
            |    seigm_bias     |--------->|  seigm_dac   |--IX-IC--> sqa
            | bias bus from     |          | 2 x 63 units,|--IX-IC--> sqb
            | iref, cascodes    |          | IC sources   |
            +-------------------+          +--------------+
              | vbn vbp vcp en enb                +---------------------+
      inp --->+-----------------+                 |     seigm_core      |
      inn --->|   seigm_pair    |--(+im)--> sqa ->| squarers A and B,   |---> outp
              | NMOS pair,      |--(-im)--> sqb ->| IY stack, pedestal  |---> outn
              | mirrored outputs|                 | sinks, 1:2 mirrors  |
              +-----------------+                 +---------------------+

With en low every bias gate goes to its off rail, every branch is off, the DAC steers to its dump and the
outputs float to the load's common mode. No inner node floats and no device sees more than the supply. When
en rises, the bias, the pair, the DAC and the gain cell's pedestal sinks start at once. The squarers and
output mirrors wait for a second enable, enc, which the bias block raises once a replica of a DAC unit
carries half its current. The squarers therefore never act on the pair's turn-on current while IX is still
near zero, which would pulse the output the wrong way (rows wake_wrong and wake_settle). The block has no
clock, no stored state, no self-biased loop and no feedback amplifier, so it needs no start-up circuit and
has no stability condition.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - inp, inn
     - input
     - differential voltage at 1.65 V common mode, 150 mV peak at most
   * - outp, outn
     - output
     - differential current; outp sources Gm·(v(inp) − v(inn)) into its load and outn sinks it
   * - iref
     - input
     - 10 µA sunk by the IP
   * - en
     - input
     - 3.3 V CMOS, high enables
   * - gm5..gm0
     - input
     - 3.3 V CMOS static code, gm5 the MSB

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Simulated as
   * - Supply
     - 3.0 to 3.6 V
     - 3.0 V at ss, 3.3 V at tt, 3.6 V at ff
   * - Junction temperature
     - −40 to 125 C
     - 125 C at ss_hot, −40 C at ss_cold and ff_cold, 27 C at tt
   * - Reference current
     - 10 µA into iref
     - from a source of 10 MΩ and 1 pF
   * - Input common mode
     - 1.65 V
     - each input through 1 kΩ of rppd
   * - Output load
     - 10 kΩ and 0.5 pF to 1.65 V on each output
     - kit rppd and cmim
   * - Code and enable pins
     - static CMOS levels, 0 or vdd
     - through 10 kΩ of rppd, 10 ns edges where they move

The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C), ss_cold (3.0 V, −40 C) and ff_cold (3.6 V,
−40 C), with the kit's worst-case resistors and capacitors at the slow corners and best-case ones at the fast
corner.

Code law
--------

.. math::

   G_m(\mathrm{code}) = K_T\,\bigl(I_X(\mathrm{code}) - I_C\bigr), \qquad
   I_X = \mathrm{code}\cdot I_U, \qquad I_U = I_\mathrm{REF}/15, \qquad I_C = 0.8\,I_U

KT is about gm1/IY, with IY = 2·IREF and gm1 the pair's transconductance. IC is a small tracking
current into each squarer input. It centres the code-independent part of Gm, G0, at about −0.8 of a code
step, so that the random part that the pair's mirrors leave (0.21 step sigma) cannot pull Gm(63)/Gm(2)
below 28. Code 0 therefore has a small inverted Gm of about −0.8 step, and code 1 one of about +0.2 step.
Written with G0 in code steps, Gm(code) = k·(code + G0).

In that run IU, the DAC's weight of the LSB, is 0.644 to 0.650 µA over the corners, about 3 % under
IREF/15 because the reference diode is uncascoded. IX, IC and IY share that error and Gm follows their
ratio, so the error reaches Gm only through the pair's tail current and gm1. The chord intercept through
codes 2 and 63 lies between −0.851 and −0.787 step (row intercept, extracted), and Gm(0) between −3.3 and
−4.2 µS (model). The model's parameters at each corner are in the table of `Model`_.

Electrical characteristics
--------------------------

The table below is written by doc/characteristics.py from signoff's values of the run. Minimum and maximum are
taken over the four corners, and typical is the tt figure. Rows judged on mismatch samples give the worst
sample at each corner. The offset row gives mean ± 3 sigma of 30 samples.

.. include:: characteristics.rst

Main curves
-----------

The curves are drawn by doc/plots.py (make datasheet) from the data files that the run's benches wrote.

Gm against code at each corner, from the whole channel's transistors (gmcode bench, 50 mV DC, extracted, no
mismatch):

.. image:: plots/gm_code.png

Deviation of Gm from its least-squares line over codes 2 to 63, in % of full scale, from the same runs. The
smooth bow is that of the squarers and mirrors (see `Error budget`_).

.. image:: plots/gm_deviation.png

Output current per input volt against frequency at code 63 (ac bench, extracted):

.. image:: plots/ac.png

THD of the output current from the model at 10 kHz, against code at 150 mV peak and against amplitude at
codes 8, 32 and 63:

.. image:: plots/thd_model.png

The model's THD at 150 mV peak, worst over the 64 codes, is −49.0 dB at tt, −50.0 dB at ss_hot, −49.5 dB at
ss_cold and −47.6 dB at ff_cold, so the stretch row thd_model (−46 dB) is met at every corner. At 100 mV
peak and code 63 the model gives −56.1, −57.1, −56.6 and −54.7 dB at the four corners, against −56.6, −57.6,
−57.3 and −55.3 dB from the extracted channel (row thd_code63), so the model reads 0.5 to 0.7 dB high. Its
cubic term is that of code 63, and the channel is 1.3 to 2.7 dB better at code 16 (row thd_code16), so the
model's flat curve against code is pessimistic at low codes.

Drawn cells
-----------

Each block is drawn by a Magic script, layout/NAME.tcl, that places the kit's sg13g2 MOS and rppd generators
and wires them on metal2 to metal5. Each cell passes the kit's DRC and LVS in a configuration of its own
(signoff/NAME.toml). layout/rules.py measures on the GDS the tie reach of LU.b, the well spacing of NW.b1,
the wide-metal spacings and the centroids of the matched sets that layout/matching/NAME.toml declares (rows
tie_reach, nw_spacing, centroid and the wide-metal rows).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Cell
     - Placement
   * - seigm_core
     - The 16 loop units of squarers A and B and the IY stack in a common-centroid array, each unit in its
       own n-well tied to its source. The output mirrors, the cross-path mirrors and the pedestal sinks with
       their replica in rows whose plan maps onto itself under a half turn, and the pedestal resistors in
       one row, placed so that A, B and the replica share one centroid. Every tap ring is strapped to vss.
   * - seigm_pair
     - The input devices in a cross-quad with the degeneration strip between their sources, and the tails
       around their reference. The loads with their copies, the bleeds, the cross mirrors and their
       cascodes in rows of fingers placed symmetrically about each row's middle. The PMOS cascodes each in
       a well of its own.
   * - seigm_dac
     - The units of both sides, the tracking source and the dump's spare unit in a grid of 11 columns by
       12 rows, whose places pair up through its centre, inside a ring of dummy units.
   * - seigm_bias
     - The vbn units, the vbp units, the PMOS and NMOS cascode replicas and the 15 DAC unit references
       each in a common-centroid group. The ready detector and the enc gates in a band of their own, and
       the bias resistors in one row of equal strips with no metal over their bodies.

The sizes below are the bounding boxes of the run's GDS, whose areas signoff's LVS check reports. The top
cell seigm, which joins the four, is not drawn.

.. include:: drawn.rst

.. image:: plots/layout.png

Model
-----

model/seigm.sv is a real-number SystemVerilog model with the IP's ports (real input voltages, real output
currents, the code and en). It carries the code law, a cubic compression of the input and one pole:

.. math::

   I_X &= \sum_{k=0}^{5} \mathrm{gm}_k\,W_k \\
   G_m &= G_{M1}\,K_T\,\Bigl(I_X - I_C + I_0 + B\,\frac{(I_X - I_{X8})(I_X - I_{X63})}{I_{X63}}\Bigr) \\
   i_\infty &= G_m\,(v_\mathrm{in} - a_3\,v_\mathrm{in}^3) \\
   \tau\,\frac{di}{dt} &= i_\infty - i, \qquad \tau = 1/(2\pi f_p)

with vin = v(inp) − v(inn), outp = i and outn = −i, and i = 0 with en low. The parameters are written by
model/params.py into seigm_params.svh, one file a corner, from figures that the block benches print at that
corner:

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Parameter
     - Meaning
     - Taken from
   * - GM1, a3 (CUBIC)
     - pair transconductance and the cubic term
     - pair bench: chords at 50 and 150 mV (gm1_us, lin150_pct), plus the core's compression at the 150 mV
       level (core bench, lin_fs_pct) referred to the input
   * - W0..W5, IC
     - the DAC's bit weights and tracking current, both sides averaged
     - DAC bench with the bias block: output current at code 0 and at each single bit
   * - KT, I0
     - the core's gain per ampere of IX and the code-independent current
     - core bench: the chord through codes 8 and 63, not a least-squares fit, with its own stand-in IC
       removed; plus the pair bench's common current into sqa and sqb at the loop's code-0 level
   * - B (BOW)
     - the squarers' and mirrors' bow, zero at codes 8 and 63
     - core bench: its gain at code 32 against the chord through 8 and 63
   * - fp (POLE_HZ)
     - one pole
     - the −3 dB frequency of the pair bench's and the core bench's output poles in cascade

The pair and core benches take their bias nets from the bias block, so the model carries the bias block's
own error (its unit currents are about 3 % low at tt). Nothing in the model is set by hand.

A chip simulation instantiates the module with its ports as in the table of `Pins`_, puts the folder of the
chosen corner's seigm_params.svh on its include path, and runs with a time unit of 1 ns: the model steps its
pole every nanosecond, exactly for an input held over each step. With Verilator:

::

    verilator --binary --timing -Ibuild/signoff/seigm/spec/model/tt top.sv model/seigm.sv

The model bench (`python3 -m model.bench`, the bench model in signoff/seigm.toml) simulates the pair, DAC and
core benches through signoff's corner header and netlist, runs the whole channel's transistors at codes 8,
32 and 63 at ±50 mV DC, builds the model with Verilator and drives it as the transistor benches drive the
channel. It prints the largest error of the model's Gm against the transistors' at those codes, the model's
THD at 150 mV over all 64 codes, and the model's linearity, ratio and chord intercept over all codes.
`make records` reruns it at every corner and leaves model_gm.dat and model_thd.dat in each corner's run
folder.

The table below is written by doc/model_table.py from the run's model bench at each corner.

.. include:: model.rst

The model has no noise, no mismatch and no offset, does not follow the supply or the input common mode, and
has an ideal output current with no output resistance or compliance limit. Its cubic term is that of code 63;
the core's compression is slightly smaller at low codes. en acts at once.

Error budget
------------

The linearity error (Gm deviation from the least-squares line over codes 2 to 63) is split among the input
pair, the squarers, the mirrors and the DAC. Each share is the deviation that block alone puts on an
otherwise ideal code law, measured on its own block bench at ss_hot, the worst corner of the linearity
row, and printed by that bench in the run. The table is written by doc/budget.py from the run.

.. include:: budget.rst

No share is over its plan. The bow of the squarers and mirrors is the largest, 0.865 % FS of its 1.0 %, and
it is largest at ss_hot: the whole channel's nominal deviation is 0.79 % FS there against 0.44 to 0.59 % FS
at the other corners (the curves above). The pair's share is small because its chord im changes by only
0.08 % between the loop levels of codes 0 and 63 (code_chord_pct, pair bench), and the DAC's because each
unit is cascoded and 50 µm² in area. The pair and core shares are taken without mismatch, so they do not
cover the mismatch part of the whole channel's worst sample (0.80 % FS against 0.79 % FS nominal).

Devices that see the whole supply
---------------------------------

The kit rates the gate of its 3.3 V devices at 3.3 V, at L ≥ 0.6 µm (NMOS) or 0.5 µm (PMOS), and the
specification runs to 3.6 V. Analog devices keep their terminal voltages within 3.3 V where cascodes can
share the supply. The 254 devices below have their gates driven rail to rail by design, so at 3.6 V their
gate oxide sees up to 3.6 V. All of them are drawn at the rated lengths. This is an exception to the kit's
rating, recorded here for the chip team's reliability review.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Devices
     - Count
   * - seigm_bias
     - enable inverter (xeninvn, xeninvp), the enable switches and clamps of the bias nets (xoff…), the
       ready detector's clamps (xoffrdy, xoffrdytop, xoffrdymid, xoffencmid), the gate that raises enc
       (xencp1, xencp2, xencn1, xencn2) and the encb inverter (xencbp, xencbn)
     - 25
   * - seigm_pair
     - enable clamps of the pair's two source nodes and of the load, copy, cross-mirror, cascode-bias and
       tail-gate nodes (xoff…)
     - 12
   * - seigm_dac
     - bit drivers (two NOR gates and an inverter a bit), steering and shunt switches of each group, the
       clamp in each of the 131 units, and the clamps of the NOR stacks, cascode sources, dump and IC gate
     - 201
   * - seigm_core
     - enable clamps of the loop, stack, mirror, replica and pedestal nodes (xoff…)
     - 16

The channel bench read the devices drawn longer than the rated lengths, which are all the analog devices
but the ready detector's two output cascodes, at the 150 mV peaks at code 63. Over the four corners they
see at most 1.46 V between gate and source (the copy of squarer A into copy_a at ss_hot), 2.84 V between
drain and source and 1.86 V between gate and drain (the pair's tail reference source, xtail_src, at
ff_cold). The two cascodes, xrdycas and xrdypcas, are drawn at the rated lengths to take the swing of the
detector's output. Their entries in the same device listings of the run show at most 2.91 V between drain
and source and 2.06 V between gate and drain (xrdypcas at ff_cold, with ready low once the bias has
settled). With enable low no device sees more than the supply (row off_stress).

Logic
-----

seigm has no synthesised logic. Its code pins are static and drive transistor-level NOR gates and inverters
in seigm_dac. In seigm_bias, en drives the enable inverter and, together with the ready detector, the gate
that raises enc, which drives the encb inverter. Those gates are simulated as transistors in every bench.
The function rows (codes 8, 32 and 63 against each other after enable), the wake rows and the code law
over all 64 codes take the place of a logic bench.

What was not simulated
----------------------

- Noise. No noise analysis was run, and ngspice's devices are silent in transient.
- Mismatch beyond the rows that name it: linearity and ratio on five fixed-seed samples at each corner,
  offset and the intercept's sigma on 30 samples at tt, CMRR on 10 samples at tt. The DAC share of the
  budget is taken on five samples at ss_hot.
- Wire resistance. All four drawn cells are extracted with capacitance only. The top cell is not drawn, so
  the wiring between the cells is only the estimated capacitance of cells/seigm.spice.
- PSRR, input common-mode range, output compliance and loads other than 10 kΩ and 0.5 pF to 1.65 V.
- Code changes while the output is in use: the code is static, and the benches step it with the output
  settled.
- The crossings of supply, temperature and passive corners beyond the four sign-off corners are a separate
  record (doc/crossings.rst), run outside CI on an earlier commit.
- Ageing, ESD and latch-up beyond the tie-distance rule.
