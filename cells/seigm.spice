.subckt seigm vdd vss inp inn outp outn iref en gm5 gm4 gm3 gm2 gm1 gm0

xbias vdd vss iref en enb enc encb vbn vcn vbp vcp vbu vcu vcout seigm_bias
xpair vdd vss en enb inp inn sqa sqb vbn vbp seigm_pair
xdac vdd vss en enb gm5 gm4 gm3 gm2 gm1 gm0 sqa sqb vbu vcu vcout seigm_dac
xcore vdd vss en enb enc encb sqa sqb outp outn vbn vbp vcp seigm_core

* wiring between the blocks
xwire_sqa sqa vss cparasitic c=30f $ wire load estimate, pair and dac to core
xwire_sqb sqb vss cparasitic c=30f $ wire load estimate, pair and dac to core
xwire_outp outp vss cparasitic c=50f $ wire load estimate, core to pin
xwire_outn outn vss cparasitic c=50f $ wire load estimate, core to pin

.ends
