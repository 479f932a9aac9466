* supplies, reference, input network and loads around one seigm

.include cells/seigm_bias.spice
.include cells/seigm_pair.spice
.include cells/seigm_dac.spice
.include cells/seigm_core.spice
.include cells/seigm.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vcmout cmo 0 1.65
vcmin cmi 0 1.65

* reference: 10 uA with 10 Mohm and 1 pF
ireference 0 iref 10u
rreference iref vss 10meg
creference iref vss 1p

* differential input: the deck drives inp_src against cmi, inn_src mirrors it
einn inn_src cmi inp_src cmi -1
xrinp inp_src inp vss rppd w=1u l=3.62u
xrinn inn_src inn vss rppd w=1u l=3.62u

* code pins and enable through 10 kohm
xrgm5 gm5_src gm5 vss rppd w=0.5u l=19.41u
xrgm4 gm4_src gm4 vss rppd w=0.5u l=19.41u
xrgm3 gm3_src gm3 vss rppd w=0.5u l=19.41u
xrgm2 gm2_src gm2 vss rppd w=0.5u l=19.41u
xrgm1 gm1_src gm1 vss rppd w=0.5u l=19.41u
xrgm0 gm0_src gm0 vss rppd w=0.5u l=19.41u
xren en_src en vss rppd w=0.5u l=19.41u

* loads: 10 kohm and 0.5 pF to 1.65 V, each read by a 0 V source
vloadp outp loadp 0
xrloadp loadp cmo vss rppd w=1u l=38.64u
xcloadp loadp cmo cap_cmim w=18.2u l=18.2u
vloadn outn loadn 0
xrloadn loadn cmo vss rppd w=1u l=38.64u
xcloadn loadn cmo cap_cmim w=18.2u l=18.2u

xdut vdd vss inp inn outp outn iref en gm5 gm4 gm3 gm2 gm1 gm0 seigm
