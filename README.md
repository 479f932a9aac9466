# seigm

seigm is a transconductor IP for IHP SG13G2 whose transconductance is set by a 6-bit code,
Gm = KT·(IX − IC) with IX = code·IU. It is built on the 3.3 V sg13_hv devices and serves the synchronous demodulator and AGC loop of a
resolver and LVDT interface. The main figure is Gm linear in code over codes 2 to 63, within 2 % of full scale,
from −40 to 125 C and from 3.0 to 3.6 V.

A source-coupled NMOS pair turns the input voltage into a current im. Two PMOS square-law current squarers
take IX + im and IX − im, and 1:2 output mirrors deliver twice the difference of their outputs, IX·im/IY, to
the loads. The input range is therefore set by IY and does not move with the code. The gain cell follows
K. Kaewdang and W. Surakampontorn, "A Novel Widely Linear Current-Tunable CMOS Transconductor", ISPACS 2009,
Section II.

## Code law

| Quantity | Value |
|---|---|
| IU | IREF/15, 0.667 µA at IREF = 10 µA (0.6475 µA measured at tt, see below) |
| IX | code·IU, 42 µA at code 63 |
| IC | 0.8·IU, sourced into each squarer input from the DAC's reference |
| IY | 2·IREF, 20 µA |
| gm1 | 119 µS at tt, set by the input pair |
| Gm | gm1·(IX − IC)/IY = KT·(code − 0.8)·IU |

IC centres the code-independent part of Gm at −0.8 of a code step, so that the random part that the pair's
mirrors leave (about 0.2 step sigma) cannot pull Gm(63)/Gm(2) below 28. Code 0 therefore has a small
inverted Gm of about −0.8 step (−3 µS at tt), and code 1 about +0.2 step. IX, IC and IY come from one
reference, so the law does not depend on IREF.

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

The figures come from the whole sign-off run of commit 84fdd9c on 2026-12-25 (`.ci/run` in a clean clone, which ran
`signoff run signoff/seigm.toml` in 4 min 49 s on 8 cores). Every figure is from transistors with the
schematic netlist. The gain cell is not drawn yet and the model is not built yet, so nothing is from an
extracted layout or from the model. The verdict was SIGNOFF OPEN: the rows that failed are on the pending list.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| function_tt, tracking of codes 32 and 8 against 63 | at most 4 % FS | 0.40 % FS | tt | schematic |
| function, the same at every corner | at most 4 % FS | 0.55 % FS | ss_hot | schematic |
| linearity, Gm deviation from the best-fit line, codes 2 to 63 | at most 2 % FS | 0.51 % FS | ss_hot, mismatch sample 1 | schematic |
| ratio, Gm(63)/Gm(2) | at least 28 | 30.9 | ss_cold | schematic |
| gm_fs, full-scale Gm | 162.5 to 337.5 µS | 216.8 to 300.0 µS | ss_hot, ff_cold | schematic |
| thd_code16, 100 mV peak, 10 kHz | at most −40 dB | −49.8 dB | ff_cold | schematic (extracted core not drawn yet) |
| thd_code63, 100 mV peak, 10 kHz | at most −40 dB | −49.5 dB | ff_cold | schematic (extracted core not drawn yet) |
| bandwidth, −3 dB at code 63 | at least 10 MHz | 15.2 MHz | ss_hot | schematic (extracted core not drawn yet) |
| offset, mean and 3 sigma at code 32 | ±15 mV | −11.2 to 11.1 mV | tt, 30 samples | schematic |
| power at 3.3 V | at most 6 mW | 1.89 mW | tt | schematic |
| model_agreement | at most 3 % | not measured | | model not built yet |
| cmrr (stretch) | at least 60 dB | 69.1 dB | tt, mismatch sample 4 | schematic |
| thd_model, area (stretch) | | not measured | | model and layout not built yet |
| ratio_mismatch (own row) | at least 28 | 24.4 | ss_cold, mismatch sample 4 | schematic, unmet |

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

The project needs signoff (the sign-off command installed on this machine), ngspice 45, Magic, the IHP
SG13G2 kit under `$PDK_ROOT` and Python 3 with NumPy and KLayout's Python module. `make test` installs
pytest, NumPy and klayout from PyPI.

```
make          # the whole channel at the typical corner, with its results table
make test     # the tests, the drawn core from its script, then signoff run on both configurations
```

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, which also holds every part of the specification not built yet.
`.ci/run` runs `make test` and prints that list. `signoff/seigm_core.toml` judges the drawn gain cell alone
(DRC, LVS, extraction and its bandwidth with the other blocks as schematics), and `signoff/seigm.toml` every
row of the specification, with the extracted core in every bench.

`make crossings` runs each block's bench at the crossings of the supply, temperature and passive ranges,
outside CI. Its results are in doc/crossings.rst.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block: seigm_bias, seigm_pair, seigm_dac, seigm_core, and the top cell seigm |
| cells/seigm_dac.py | writes cells/seigm_dac.spice, whose drivers, switches and unit sinks repeat by bit |
| benches/ | ngspice decks: channel, gmcode, g0, thd16, thd63, ac, poles, offset, power, cmrr, and the block benches pair, core, dac, bias |
| measure/ | Gm against code, harmonic analysis, device stress and operating-point fallbacks, run after the decks |
| layout/seigm_core.tcl | the Magic script that draws the gain cell from the kit's device generators |
| layout/extblock.py | adds the EXTBlock layer over the resistors of the GDS that Magic writes |
| layout/rules.py | own measurement of LU.b and the wide-metal spacing rules on the GDS |
| tests/ | tests of measure/ and layout/rules.py, own inputs in tests/cases, planted faults in tests/faults |
| signoff/ | both configurations, the locked limits and the pending list |
| crossings/ | the configuration of `make crossings` |
| doc/ | design review, design failures and crossings |
