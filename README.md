# seigm

seigm is a transconductor IP for IHP SG13G2 whose transconductance is set by a 6-bit code, Gm = KT·IX with
IX = code·IU. It is built on the 3.3 V sg13_hv devices and serves the synchronous demodulator and AGC loop of a
resolver and LVDT interface. The main figure is Gm linear in code over codes 2 to 63, within 2 % of full scale,
from −40 to 125 C and from 3.0 to 3.6 V.

A source-coupled NMOS pair turns the input voltage into a current im. Two PMOS square-law current squarers
take IX + im and IX − im, and 1:2 output mirrors deliver twice the difference of their outputs, IX·im/IY, to
the loads. The input range is therefore set by IY and does not move with the code. The gain cell follows
K. Kaewdang and W. Surakampontorn, "A Novel Widely Linear Current-Tunable CMOS Transconductor", ISPACS 2009,
Section II.

```
             iref   en                     gm5..gm0
               |     |                        |
        +------v-----v------+          +------v-------+
        |    seigm_bias     |--------->|  seigm_dac   |--IX--> sqa
        | bias bus from     |          | 2 x 63 units |--IX--> sqb
        | iref, cascodes    |          +--------------+
        +-------------------+
          | vbn vcn vbp vcp                   +---------------------+
  inp --->+-----------------+                 |     seigm_core      |
  inn --->|   seigm_pair    |--(+im)--> sqa ->| squarers A and B,   |---> outp
          | NMOS pair,      |--(-im)--> sqb ->| IY stack, pedestal  |---> outn
          | mirrored outputs|                 | sinks, 1:2 mirrors  |
          +-----------------+                 +---------------------+
```

## Results

RESULTS_TABLE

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

The project needs signoff (the sign-off command installed on this machine), ngspice 45, the IHP SG13G2 kit
under `$PDK_ROOT` and Python 3 with NumPy. `make test` installs pytest and NumPy from PyPI.

```
make          # the whole channel at the typical corner, with its results table
make test     # the measurement tests, then signoff run signoff/seigm.toml
```

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, which also holds every part of the specification not built yet.
`.ci/run` runs `make test` and prints that list.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block: seigm_bias, seigm_pair, seigm_dac, seigm_core, and the top cell seigm |
| cells/seigm_dac.py | writes cells/seigm_dac.spice, whose drivers, switches and unit sinks repeat by bit |
| benches/ | ngspice decks: channel, gmcode, thd16, thd63, ac, poles, offset, power, cmrr, and the block benches pair, core, dac, bias |
| measure/ | Gm against code, harmonic analysis and device stress, run after the decks |
| tests/ | tests of measure/, with own inputs in tests/cases |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
