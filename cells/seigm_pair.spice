.subckt seigm_pair vdd vss en enb inp inn qa qb vbn vbp

* tails
* a vbp unit feeds a local diode at half the vbn unit density, so the tails keep 100 mV above vdsat at ss_hot
* one tail a side, so that the degeneration resistor carries no dc current
xtail_src tail_gate vbp vdd vdd sg13_hv_pmos w=10u l=2u $ one vbp unit, 10 uA
xtail_ref tail_gate tail_gate vss vss sg13_hv_nmos w=20u l=4u $ twice the vbn unit density, long for tail match
xtail_a src_a tail_gate vss vss sg13_hv_nmos w=60u l=4u ng=3 $ three times xtail_ref, 30 uA; their mismatch reaches the output divided by 1 + gm*R/2
xtail_b src_b tail_gate vss vss sg13_hv_nmos w=60u l=4u ng=3 $ matches xtail_a

* input pair, degenerated
* gm*R/2 = 0.74 halves the compression at 150 mV, and W/L 16 puts the device gm at 205 uS, so that gm1 stays at 119 uS
xm1 da inp src_a vss sg13_hv_nmos w=48u l=3u ng=2 $ 144 um2, about 0.8 mV of pair offset
xm2 db inn src_b vss sg13_hv_nmos w=48u l=3u ng=2 $ matches xm1
xdegen src_a src_b vss rppd w=1u l=28u $ 7.2 kohm

* pmos diode loads, two replica units each
xp1 da da vdd vdd sg13_hv_pmos w=10u l=2.1u ng=2 $ 20 uA near 0.5 V overdrive, area capped by the da pole
xp2 db db vdd vdd sg13_hv_pmos w=10u l=2.1u ng=2 $ matches xp1

* bleed
* a third of each side's current bypasses the mirrors, and its error cancels in the current common to qa and qb
xbleed_a da vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 $ vbp unit W/L at twice the length, 10 uA, 80 um2 keeps it out of the offset; two fingers, so that the pair shares a centroid
xbleed_b db vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 $ matches xbleed_a

* uncascoded copies into qa and qb
xp1b qb da vdd vdd sg13_hv_pmos w=10u l=2.1u ng=2 $ copy of xp1 into qb, drain at the loop level
xp2a qa db vdd vdd sg13_hv_pmos w=10u l=2.1u ng=2 $ copy of xp2 into qa, drain at the loop level

* cascoded copies into the nmos cross-mirror diodes
xp1n y1n da vdd vdd sg13_hv_pmos w=10u l=2.1u ng=2 $ copy of xp1
xpc1n na vcq y1n y1n sg13_hv_pmos w=20u l=1u ng=2 $ two cascode units in their own well, y1n held at the diode level by the replica
xp2n y2n db vdd vdd sg13_hv_pmos w=10u l=2.1u ng=2 $ copy of xp2
xpc2n nb vcq y2n y2n sg13_hv_pmos w=20u l=1u ng=2 $ matches xpc1n

* replica for the pmos cascode gate
xrep_load rep rep vdd vdd sg13_hv_pmos w=5u l=2.1u $ one load unit at 10 uA, same density as xp1
xrep_cas vcq vcq rep rep sg13_hv_pmos w=10u l=1u $ one cascode unit as diode, own well as in xpc1n
xrep_sink vcq vbn vss vss sg13_hv_nmos w=5u l=2u $ one vbn unit, 10 uA

* nmos cross mirrors
xn1d z1 na vss vss sg13_hv_nmos w=11u l=4.8u ng=2 $ 20 uA near 0.45 V overdrive, area capped by the na pole
xnc1 na vcx z1 vss sg13_hv_nmos w=20u l=1u ng=4 $ two replica cascode units, wide for a low vdsat
xn1a z1a na vss vss sg13_hv_nmos w=11u l=4.8u ng=2 $ copy of xn1d, sinks I1 from qa
xnc1a qa vcx z1a vss sg13_hv_nmos w=20u l=1u ng=4 $ matches xnc1, so z1a tracks z1
xn2d z2 nb vss vss sg13_hv_nmos w=11u l=4.8u ng=2 $ matches xn1d
xnc2 nb vcx z2 vss sg13_hv_nmos w=20u l=1u ng=4 $ matches xnc1
xn2b z2b nb vss vss sg13_hv_nmos w=11u l=4.8u ng=2 $ copy of xn2d, sinks I2 from qb
xnc2b qb vcx z2b vss sg13_hv_nmos w=20u l=1u ng=4 $ matches xnc1

* cross-mirror cascode gate
* z1 must sit between the mirror's vdsat and na less the cascode's vdsat at every corner, about 0.6 V
xcx_src vcx vbp vdd vdd sg13_hv_pmos w=10u l=2u $ one vbp unit, 10 uA
xcx_rep vcx vcx cxs vss sg13_hv_nmos w=10u l=1u $ half of xnc1 as diode, 10 uA
xcx_res cxs vss vss rppd w=0.5u l=112u $ sets vcx so that diode and cascode both keep 100 mV at ss_hot and ss_cold; best-case rppd at 125 C leaves the diode 23 mV

* off-state clamps
* src goes to vdd so that the pair stays off with its inputs at 1.65 V.
* na and nb go to vdd so that the mirror devices hold z1, z1a, z2 and z2b at vss.
xoff_src_a src_a en vdd vdd sg13_hv_pmos w=1u l=0.5u $ switch, rated length
xoff_src_b src_b en vdd vdd sg13_hv_pmos w=1u l=0.5u $ switch, rated length
xoff_da da en vdd vdd sg13_hv_pmos w=1u l=0.5u $ switch, rated length
xoff_db db en vdd vdd sg13_hv_pmos w=1u l=0.5u $ switch, rated length
xoff_y1n y1n en vdd vdd sg13_hv_pmos w=1u l=0.5u $ switch, rated length
xoff_y2n y2n en vdd vdd sg13_hv_pmos w=1u l=0.5u $ switch, rated length
xoff_na na en vdd vdd sg13_hv_pmos w=1u l=0.5u $ switch, rated length
xoff_nb nb en vdd vdd sg13_hv_pmos w=1u l=0.5u $ switch, rated length
xoff_rep rep en vdd vdd sg13_hv_pmos w=1u l=0.5u $ switch, rated length
xoff_vcq vcq en vdd vdd sg13_hv_pmos w=1u l=0.5u $ switch, rated length
xoff_vcx vcx enb vss vss sg13_hv_nmos w=1u l=0.6u $ switch, rated length
xoff_tail tail_gate enb vss vss sg13_hv_nmos w=1u l=0.6u $ switch, rated length

.ends
