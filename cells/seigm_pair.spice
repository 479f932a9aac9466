.subckt seigm_pair vdd vss inp inn qa qb vbn vcn vbp vcp

* tail
xtail src vbn vss vss sg13_hv_nmos w=40u l=2u ng=8 $ eight vbn units, 80 uA

* input pair
xm1 da inp src vss sg13_hv_nmos w=19.5u l=5.4u ng=2 $ W/L 3.6 for gm1, 105 um2 for the 1 mV offset share
xm2 db inn src vss sg13_hv_nmos w=19.5u l=5.4u ng=2 $ matches xm1

* pmos loads
* the reference carries its own cascode so that ya sits at the copy drain level
xp1 ya da vdd vdd sg13_hv_pmos w=38u l=1.5u ng=4 $ 40 uA at 0.3 V overdrive, area capped by the da pole
xpc1 da vcp ya vdd sg13_hv_pmos w=40u l=1u ng=4 $ four vcp units at 40 uA, ya near vdd - 0.5 V
xp2 yb db vdd vdd sg13_hv_pmos w=38u l=1.5u ng=4 $ matches xp1
xpc2 db vcp yb vdd sg13_hv_pmos w=40u l=1u ng=4 $ matches xpc1

* copies of the inp side
xp1b y1b da vdd vdd sg13_hv_pmos w=38u l=1.5u ng=4 $ copy of xp1, sources I1 into qb
xpc1b qb vcp y1b vdd sg13_hv_pmos w=40u l=1u ng=4 $ same density as xpc1, so y1b tracks ya
xp1n y1n da vdd vdd sg13_hv_pmos w=38u l=1.5u ng=4 $ copy of xp1 into the nmos diode
xpc1n na vcp y1n vdd sg13_hv_pmos w=40u l=1u ng=4 $ same density as xpc1

* copies of the inn side
xp2a y2a db vdd vdd sg13_hv_pmos w=38u l=1.5u ng=4 $ copy of xp2, sources I2 into qa
xpc2a qa vcp y2a vdd sg13_hv_pmos w=40u l=1u ng=4 $ same density as xpc2, so y2a tracks yb
xp2n y2n db vdd vdd sg13_hv_pmos w=38u l=1.5u ng=4 $ copy of xp2 into the nmos diode
xpc2n nb vcp y2n vdd sg13_hv_pmos w=40u l=1u ng=4 $ same density as xpc2

* nmos cross mirrors
xn1d z1 na vss vss sg13_hv_nmos w=22u l=3.4u ng=2 $ 40 uA at 0.38 V overdrive, area capped by the na pole
xnc1 na vcn z1 vss sg13_hv_nmos w=30u l=1u ng=6 $ 1.5 times unit width lifts z1 for xn1d headroom at ss_hot
xn1a z1a na vss vss sg13_hv_nmos w=22u l=3.4u ng=2 $ copy of xn1d, sinks I1 from qa
xnc1a qa vcn z1a vss sg13_hv_nmos w=30u l=1u ng=6 $ same density as xnc1, so z1a tracks z1
xn2d z2 nb vss vss sg13_hv_nmos w=22u l=3.4u ng=2 $ matches xn1d
xnc2 nb vcn z2 vss sg13_hv_nmos w=30u l=1u ng=6 $ matches xnc1
xn2b z2b nb vss vss sg13_hv_nmos w=22u l=3.4u ng=2 $ copy of xn2d, sinks I2 from qb
xnc2b qb vcn z2b vss sg13_hv_nmos w=30u l=1u ng=6 $ same density as xnc2, so z2b tracks z2

* off-state clamps
* na and nb float once the cascodes are off, so these hold them near one threshold while vbn is at vss.
* in operation vbn sits within 0.2 V of na and they stay in deep subthreshold.
xcl1 vss vbn na na sg13_hv_pmos w=0.5u l=2u $ minimum current, long to keep leakage low, own well at na
xcl2 vss vbn nb nb sg13_hv_pmos w=0.5u l=2u $ matches xcl1

* wire loads
xwire_da da vss cparasitic c=20f $ wire load estimate
xwire_db db vss cparasitic c=20f $ wire load estimate
xwire_na na vss cparasitic c=20f $ wire load estimate
xwire_nb nb vss cparasitic c=20f $ wire load estimate

.ends
