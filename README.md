# seigm

seigm is a transconductor IP for IHP SG13G2 whose transconductance is set by a 6-bit code,
Gm = KT·(IX − IC) with IX = code·IU. It is built on the 3.3 V sg13_hv devices and serves the synchronous demodulator and AGC loop of a
resolver and LVDT interface. The main figure is Gm linear in code over codes 2 to 63, within 2 % of full scale,
from −40 to 125 C and from 3.0 to 3.6 V.

An NMOS pair with a resistor between its two sources turns the input voltage into a current im. Two PMOS
square-law current squarers take IX + im and IX − im, and 1:2 output mirrors deliver twice the difference
of their outputs, IX·im/IY, to the loads. The input range is therefore set by IY and does not move with the
code. The gain cell follows K. Kaewdang and W. Surakampontorn, "A Novel Widely Linear Current-Tunable
CMOS Transconductor", ISPACS 2009, Section II.

## Code law

| Quantity | Value |
|---|---|
| IU | IREF/15, 0.667 µA at IREF = 10 µA (0.6468 µA at tt, DAC bench of the run below) |
| IX | code·IU, 42 µA at code 63 |
| IC | 0.8·IU, sourced into each squarer input from the DAC's reference |
| IY | 2·IREF, 20 µA |
| gm1 | 119 µS at tt (model parameter GM1 of the run below), set by the input pair |
| Gm | gm1·(IX − IC)/IY = KT·(code − 0.8)·IU |

IC centres the code-independent part of Gm at −0.8 of a code step, so that the random part that the pair's
mirrors leave (about 0.2 step sigma) cannot pull Gm(63)/Gm(2) below 28. Code 0 therefore has a small
inverted Gm of about −0.8 step (−3.8 µS at tt, from the model of the run below), and code 1 about +0.2
step. IX, IC and IY come from one reference, so the law does not depend on IREF.

```
             iref   en                     gm5..gm0
               |     |                        |
        +------v-----v------+          +------v-------+
        |    seigm_bias     |--------->|  seigm_dac   |--IX-IC--> sqa
        | bias bus from     |          | 2 x 63 units,|--IX-IC--> sqb
        | iref, cascodes    |          | IC sources   |
        |                   |          +--------------+
        +-------------------+
          | vbn vbp vcp en enb                +---------------------+
  inp --->+-----------------+                 |     seigm_core      |
  inn --->|   seigm_pair    |--(+im)--> sqa ->| squarers A and B,   |---> outp
          | NMOS pair,      |--(-im)--> sqb ->| IY stack, pedestal  |---> outn
          | mirrored outputs|                 | sinks, 1:2 mirrors  |
          +-----------------+                 +---------------------+
```

## Results

The figures come from `.ci/run` on commit 203d969, 2026-12-26, in a clean clone with an empty HOME: 55 min
0 s on 8 cores (334 CPU-minutes), which is over the 30 minutes and 150 CPU-minutes that CI is held to (see
`signoff/pending`). All four blocks are drawn, and every row of `signoff/seigm.toml` simulated the four
extracted netlists (capacitance only), joined by the estimated wire loads of cells/seigm.spice, marked
"extracted" below. signoff's own table calls these rows "met". A block bench holds only its block and the
bias, both extracted. The offset row ran the kit's mismatch models on the extracted cells. The model rows
come from the model bench, which builds the model from the block benches of the same run and corner
(marked "model"). All five configurations gave SIGNOFF PASS. The datasheet (doc/datasheet.rst) gives every
row with its minimum, typical and maximum.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| function_tt, tracking of codes 32 and 8 against 63 | at most 4 % FS | 0.96 % FS | tt | extracted |
| function, the same at every corner | at most 4 % FS | 1.05 % FS | ff_cold | extracted |
| linearity, Gm deviation from the best-fit line, codes 2 to 63 | at most 2 % FS | 0.80 % FS | ss_hot, mismatch sample 5 | extracted |
| ratio, Gm(63)/Gm(2) | at least 28 | 51.3 | ss_cold | extracted |
| gm_fs, full-scale Gm | 162.5 to 337.5 µS | 213.0 to 278.4 µS | ss_hot, ff_cold | extracted |
| thd_code16, 100 mV peak, 10 kHz | at most −40 dB | −56.6 dB | ff_cold | extracted |
| thd_code63, 100 mV peak, 10 kHz | at most −40 dB | −55.3 dB | ff_cold | extracted |
| bandwidth, −3 dB at code 63 | at least 10 MHz | 12.58 MHz | ss_hot | extracted |
| offset, mean and 3 sigma at code 32 | ±15 mV | −13.8 to 13.5 mV | tt, 30 samples | extracted, with mismatch |
| power at 3.3 V | at most 6 mW | 1.88 mW | tt | extracted |
| model_agreement, model Gm against transistors at codes 8, 32, 63 | at most 3 % | 0.22 % (0.19, 0.22, 0.16, 0.18) | ss_hot (tt, ss_hot, ss_cold, ff_cold) | model against extracted |
| thd_model (stretch), 150 mV peak, all 64 codes | at most −46 dB | −47.6 dB (−49.0, −50.0, −49.5, −47.6) | ff_cold (tt, ss_hot, ss_cold, ff_cold) | model |
| cmrr (stretch) | at least 60 dB | 84.7 dB | tt, mismatch sample 4 | extracted |
| area (reported) | | 17 728 µm² | bounding box | drawn gain cell |

Rows of the leaf configurations, each on the whole channel with that leaf extracted and the other three
blocks as schematics:

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| bandwidth_drawn, in `signoff/seigm_core.toml` | at least 10 MHz | 13.37 MHz | ss_hot | extracted gain cell |
| offset_pair_drawn, in `signoff/seigm_pair.toml` | ±15 mV | −11.6 to 11.6 mV | tt, 30 samples | extracted pair, with mismatch |
| linearity_dac_drawn, in `signoff/seigm_dac.toml` | at most 2 % FS | 0.93 % FS | ss_hot, mismatch sample 5 | extracted DAC, with mismatch |
| gm_fs_bias_drawn, in `signoff/seigm_bias.toml` | 162.5 to 337.5 µS | 213.0 to 278.4 µS | ss_hot, ff_cold | extracted bias |

Own rows, in `signoff/seigm.toml`:

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| ratio_mismatch, Gm(63)/Gm(2) on each sample | at least 28 | 53.6 | ss_hot, sample 2 | extracted, with mismatch |
| intercept, chord through codes 2 and 63 | −0.95 to −0.65 step | −0.851 to −0.787 step | ff_cold, ss_cold | extracted |
| g0_sigma, sigma of that intercept | at most 0.35 step | 0.211 step | tt, 30 samples | extracted, with mismatch |
| margin_core, smallest Vds − Vdsat of the gain cell | at least 100 mV | 129.3 mV | ss_hot | extracted |
| margin_pair, smallest Vds − Vdsat of the input pair | at least 100 mV | 110.2 mV | ss_hot | extracted |
| off_stress, largest device voltage with enable low less the supply | at most 0 mV | 0 mV | every corner | extracted |
| off_op, disabled operating points found only by the transient fallback | 0 | 0 | every corner | extracted |
| wake_wrong, output excursion against its final polarity after enable | at most 1 % of final | 0.135 % | ss_cold | extracted |
| wake_settle (reported), settling within 1 % after enable | | 3.29 to 3.86 µs | ff_cold, ss_hot | extracted |
| tie_reach (LU.b), nw_spacing (NW.b1), centroid, wide_metal1, wide_metal2_5, wide_metal10, wide_topmetal2 | 0 each | 0 each | | drawn cells, layout/rules.py |
| cap_match, A-to-B difference of the gain cell's net capacitance | at most 10 % | 3.36 % | ss_hot | extracted gain cell |
| pole_sqa, pole_sum (stretch) | at least 25 MHz | 26.9, 25.5 MHz | ss_hot | extracted |
| pole_da, pole_na (stretch) | at least 38 MHz | 36.9 (unmet), 40.2 MHz | ss_hot | extracted |
| pole_cross (stretch) | at least 60 MHz | 71.5 MHz | ss_hot | extracted |
| budget_pair, budget_squarer, budget_mirror (stretch) | at most 0.2, 1.0, 1.0 % FS | 0.011, 0.555, 0.310 % FS | ss_hot | pair bench, core bench, extracted |
| budget_bow, squarers and mirrors together (stretch) | at most 1.0 % FS | 0.865 % FS | ss_hot | core bench, extracted |
| budget_dac, budget_dac_nominal (stretch) | at most 0.5 % FS | 0.045 % FS (sample 1), 0.0002 % FS | ss_hot | DAC bench, extracted |

The four planted faults were caught in that run. The stacked loop devices' wells tied to vdd and an IC
copy of twice its width in the DAC each move the intercept out of its window (−2.00 and −1.26 steps), a
tap ring of the gain cell without its vss strap leaves 30 N+ areas out of a tie's reach (row tie_reach),
and a crossed output-mirror finger fails the gain cell's LVS. The pole of the pair's diode nodes misses
its stretch row, as recorded in doc/failures.rst, and `signoff/pending` lists it. The crossings of the
supply, temperature and passive ranges are recorded in doc/crossings.rst, and the margins that fall below
100 mV there are listed in `signoff/pending`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | differential voltage at 1.65 V common mode, 150 mV peak at most |
| outp, outn | output | differential current, each into 10 kΩ and 0.5 pF to 1.65 V |
| iref | input | 10 µA sunk by the IP |
| en | input | 3.3 V CMOS, high enables |
| gm5..gm0 | input | 3.3 V CMOS static code, gm5 the MSB |

## Set-up

The project needs signoff (the sign-off command installed on this machine), ngspice 45, Magic, Verilator 5,
the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with its venv module (Debian's python3-venv, which
`.ci/run` installs where it is missing). make builds a virtual environment under build/venv, installs
pytest, NumPy, klayout and matplotlib into it from PyPI, and runs every Python step from it, signoff's post
scripts included.

```
make          # the drawn cells, then the whole channel at the typical corner, with its results table
make test     # the tests, then signoff run on each drawn leaf and on the whole channel
```

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, which also holds every part of the specification not built yet.
`.ci/run` runs `make`, then `make test`, and prints that list. Each drawn leaf has a configuration of its
own, which judges its DRC, LVS and extraction and one row on the whole channel with the other blocks as
schematics: `signoff/seigm_core.toml` (bandwidth), `signoff/seigm_pair.toml` (offset),
`signoff/seigm_dac.toml` (linearity) and `signoff/seigm_bias.toml` (full-scale Gm). `signoff/seigm.toml`
judges every row of the specification with all four leaves extracted in every bench.

`make crossings` runs each block's bench at the crossings of the supply, temperature and passive ranges,
outside CI. Its results are in doc/crossings.rst. `make records` runs the model bench at every corner and
leaves the model's Gm over all 64 codes and its THD against code and amplitude in each corner's run folder.
`make datasheet RUN='...'` writes the datasheet's curves and tables from a whole run's spec folder, and the
table of the drawn cells' sizes from the run's GDS and signoff reports.

## Logic

seigm has no synthesised logic. Its code pins are static and drive transistor-level NOR gates and inverters
in the DAC. In the bias block, en drives the enable inverter and, together with the ready detector, the gate
that raises the gain cell's second enable enc, which drives the encb inverter. All of these are simulated
as transistors in every bench. The function rows, the wake rows and the code law over all 64 codes take the
place of a logic bench, and there is no Verilog view other than the real-number model.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block: seigm_bias, seigm_pair, seigm_dac, seigm_core, and the top cell seigm |
| cells/seigm_dac.py | writes cells/seigm_dac.spice, whose drivers, switches and unit sinks repeat by bit |
| benches/ | ngspice decks: channel, gmcode, gmfs, g0, chord, thd16, thd63, ac, poles, offset, power, cmrr, wake, and the block benches pair, core, dac, bias |
| model/ | the real-number model seigm.sv and its Verilator testbench, params.py (parameters from the block benches) and bench.py (the model bench) |
| measure/ | Gm against code, harmonic analysis, device stress, capacitance match, settling after enable and operating-point fallbacks, run after the decks |
| layout/NAME.tcl | the Magic script that draws each leaf from the kit's device generators |
| layout/matching/NAME.toml | each drawn leaf's matched sets, whose centroids layout/rules.py measures |
| layout/extblock.py | adds the EXTBlock layer over the resistors of the GDS that Magic writes |
| layout/rules.py | own measurement on the GDS of LU.b, NW.b1, the wide-metal spacings and the matched sets' centroids |
| tests/ | tests of measure/, model/, doc/ scripts and layout/rules.py, own inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the configurations of the whole channel and of each drawn leaf, the locked limits and the pending list |
| crossings/ | the configuration of `make crossings` |
| doc/ | datasheet with its curves (doc/plots) and generated tables, the scripts that write them, design review, design failures and crossings |
