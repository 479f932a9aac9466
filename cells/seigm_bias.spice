.subckt seigm_bias vdd vss iref en enb enc encb vbn vcn vbp vcp vbu vcu vcout

* enable
xeninvn enb en vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xeninvp enb en vdd vdd sg13_hv_pmos w=2u l=0.5u    $ logic, rated length

* reference diode
xref iref iref vss vss sg13_hv_nmos w=5u l=2u ng=2    $ nmos unit as diode, 10 uA at about 0.9 V keeps the iref pin low, two fingers for the common centroid
xoffpass iref en vbn vss sg13_hv_nmos w=1u l=0.6u    $ switch, rated length, passes a gate voltage only
xoffvbn vbn enb vss vss sg13_hv_nmos w=1u l=0.6u    $ switch, rated length

* helper current for the cascode gate generators
* the helper mirror is uncascoded so that vcn never depends on itself, which leaves no loop to start
xhelpn helper vbn vss vss sg13_hv_nmos w=5u l=2u ng=2    $ nmos unit, 10 uA, two fingers
xhelpp helper helper vdd vdd sg13_hv_pmos w=10u l=2u ng=2    $ pmos unit as diode, 10 uA, two fingers for the common centroid
xoffhelp helper en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ switch, rated length

* each bias resistor is written as the series of equal strips that the layout draws, one row of 0.5 um strips
* at one pitch for all four; every total length is kept, and the strips' heads add about 1 % to each

* nmos cascode gate
xvcnsrc vcn helper vdd vdd sg13_hv_pmos w=10u l=2u ng=2    $ pmos unit, 10 uA, two fingers
xvcnrep vcn vcn vcnres vss sg13_hv_nmos w=5u l=1u ng=2    $ replica of the nmos cascode at 10 uA, same source level, two fingers
xvcnres1 vcnres vcnres1 vss rppd w=0.5u l=18.68u    $ 93.4 um in five strips, 10 uA sets the unit drain near 0.5 V
xvcnres2 vcnres1 vcnres2 vss rppd w=0.5u l=18.68u
xvcnres3 vcnres2 vcnres3 vss rppd w=0.5u l=18.68u
xvcnres4 vcnres3 vcnres4 vss rppd w=0.5u l=18.68u
xvcnres5 vcnres4 vss vss rppd w=0.5u l=18.68u
xoffvcn vcn enb vss vss sg13_hv_nmos w=1u l=0.6u    $ switch, rated length

* pmos cascode gate
xvcpres1 vdd vcpres1 vss rppd w=0.5u l=19.12u    $ 95.6 um in five strips, 10 uA sets the unit drain near vdd - 0.5 V
xvcpres2 vcpres1 vcpres2 vss rppd w=0.5u l=19.12u
xvcpres3 vcpres2 vcpres3 vss rppd w=0.5u l=19.12u
xvcpres4 vcpres3 vcpres4 vss rppd w=0.5u l=19.12u
xvcpres5 vcpres4 vcpres vss rppd w=0.5u l=19.12u
xvcprep vcp vcp vcpres vdd sg13_hv_pmos w=10u l=1u ng=2    $ replica of the pmos cascode at 10 uA, same source level, two fingers
xvcpsnk vcp vbn vss vss sg13_hv_nmos w=5u l=2u ng=2    $ nmos unit, 10 uA, two fingers
xoffvcp vcp en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ switch, rated length

* pmos unit reference
xvbptop vbpmid vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2    $ pmos unit, two fingers
xvbpcas vbp vcp vbpmid vdd sg13_hv_pmos w=10u l=1u ng=2    $ pmos unit cascode, two fingers
xvbpcsn vbp vcn vbpsnk vss sg13_hv_nmos w=5u l=1u ng=2    $ nmos unit cascode, two fingers
xvbpsnk vbpsnk vbn vss vss sg13_hv_nmos w=5u l=2u ng=2    $ nmos unit, 10 uA, two fingers
xoffvbp vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ switch, rated length
xoffvbpmid vbpmid en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ clamp, rated length
xoffvbpsnk vbpsnk enb vss vss sg13_hv_nmos w=1u l=0.6u    $ clamp, rated length

* dac unit reference, 15 units from one 10 uA pmos unit
xvbutop vbumid vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2    $ pmos unit, two fingers
xvbucas vbu vcp vbumid vdd sg13_hv_pmos w=10u l=1u ng=2    $ pmos unit cascode, two fingers
xvbucsn vbu vcu vbusnk vss sg13_hv_nmos w=2u l=1u m=15    $ 15 dac unit cascodes
xvbusnk vbusnk vbu vss vss sg13_hv_nmos w=2.5u l=20u m=15    $ 15 dac units, 0.667 uA each
xoffvbu vbu enb vss vss sg13_hv_nmos w=1u l=0.6u    $ switch, rated length
xoffvbumid vbumid en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ clamp, rated length
xoffvbusnk vbusnk enb vss vss sg13_hv_nmos w=1u l=0.6u    $ clamp, rated length

* dac unit cascode gate
xvcusrc vcu helper vdd vdd sg13_hv_pmos w=10u l=2u ng=2    $ pmos unit, 10 uA, two fingers
xvcurep vcu vcu vcures vss sg13_hv_nmos w=2u l=1u m=15    $ replica of 15 dac unit cascodes
xvcures1 vcures vcures1 vss rppd w=0.5u l=21u    $ 105 um in five strips, 10 uA sets the dac unit drain near 0.55 V
xvcures2 vcures1 vcures2 vss rppd w=0.5u l=21u
xvcures3 vcures2 vcures3 vss rppd w=0.5u l=21u
xvcures4 vcures3 vcures4 vss rppd w=0.5u l=21u
xvcures5 vcures4 vss vss rppd w=0.5u l=21u
xoffvcu vcu enb vss vss sg13_hv_nmos w=1u l=0.6u    $ switch, rated length

* dac output cascode gate
xvcoutsrc vcout helper vdd vdd sg13_hv_pmos w=10u l=2u ng=2    $ pmos unit, 10 uA, two fingers
xvcoutrep vcout vcout vcoutres vss sg13_hv_nmos w=6u l=1u    $ current density of the output cascode at full scale, 42 uA in 25u
xvcoutres1 vcoutres vcoutres1 vss rppd w=0.5u l=20.625u    $ 165 um in eight strips, 10 uA puts the switch side of the output cascode near 0.87 V
xvcoutres2 vcoutres1 vcoutres2 vss rppd w=0.5u l=20.625u
xvcoutres3 vcoutres2 vcoutres3 vss rppd w=0.5u l=20.625u
xvcoutres4 vcoutres3 vcoutres4 vss rppd w=0.5u l=20.625u
xvcoutres5 vcoutres4 vcoutres5 vss rppd w=0.5u l=20.625u
xvcoutres6 vcoutres5 vcoutres6 vss rppd w=0.5u l=20.625u
xvcoutres7 vcoutres6 vcoutres7 vss rppd w=0.5u l=20.625u
xvcoutres8 vcoutres7 vss vss rppd w=0.5u l=20.625u
xoffvcout vcout enb vss vss sg13_hv_nmos w=1u l=0.6u    $ switch, rated length

* gain cell enable
* the gain cell wakes only once a dac unit carries half its current, because the squarers turned on with ix near
* zero give the output the wrong sign while the pair's common current settles
xrdyunit rdymid vbu vss vss sg13_hv_nmos w=2.5u l=20u    $ dac unit replica, 0.667 uA when vbu has settled
xrdycas ready vcu rdymid vss sg13_hv_nmos w=1u l=0.6u    $ cascode at the rated length, which takes the output swing
xrdysrc rdytop vbp vdd vdd sg13_hv_pmos w=1u l=15u    $ about 0.33 uA from a vbp unit, so ready falls at half a unit
xrdypcas ready vcp rdytop vdd sg13_hv_pmos w=1u l=0.5u    $ cascode at the rated length, which takes the output swing
xoffrdy ready en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ clamp, rated length
xoffrdytop rdytop en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ clamp, rated length
xoffrdymid rdymid enb vss vss sg13_hv_nmos w=1u l=0.6u    $ clamp, rated length
xencp1 encmid enb vdd vdd sg13_hv_pmos w=2u l=0.5u    $ logic, rated length
xencp2 enc ready encmid vdd sg13_hv_pmos w=2u l=0.5u    $ logic, rated length
xencn1 enc ready vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xencn2 enc enb vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xoffencmid encmid enb vss vss sg13_hv_nmos w=0.5u l=0.6u    $ clamp, rated length
xencbp encb enc vdd vdd sg13_hv_pmos w=2u l=0.5u    $ logic, rated length
xencbn encb enc vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length

.ends
