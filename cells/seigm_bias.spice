.subckt seigm_bias vdd vss iref en enb enc encb vbn vcn vbp vcp vbu vcu vcout

* enable
xeninvn enb en vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xeninvp enb en vdd vdd sg13_hv_pmos w=2u l=0.5u    $ logic, rated length

* reference diode
xref iref iref vss vss sg13_hv_nmos w=5u l=2u    $ nmos unit as diode, 10 uA at about 0.9 V keeps the iref pin low
xoffpass iref en vbn vss sg13_hv_nmos w=1u l=0.6u    $ switch, rated length, passes a gate voltage only
xoffvbn vbn enb vss vss sg13_hv_nmos w=1u l=0.6u    $ switch, rated length

* helper current for the cascode gate generators
* the helper mirror is uncascoded so that vcn never depends on itself, which leaves no loop to start
xhelpn helper vbn vss vss sg13_hv_nmos w=5u l=2u    $ nmos unit, 10 uA
xhelpp helper helper vdd vdd sg13_hv_pmos w=10u l=2u    $ pmos unit as diode, 10 uA
xoffhelp helper en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ switch, rated length

* nmos cascode gate
xvcnsrc vcn helper vdd vdd sg13_hv_pmos w=10u l=2u    $ pmos unit, 10 uA
xvcnrep vcn vcn vcnres vss sg13_hv_nmos w=5u l=1u    $ replica of the nmos cascode at 10 uA, same source level
xvcnres vcnres vss vss rppd w=0.5u l=93.4u    $ 10 uA sets the unit drain near 0.5 V
xoffvcn vcn enb vss vss sg13_hv_nmos w=1u l=0.6u    $ switch, rated length

* pmos cascode gate
xvcpres vdd vcpres vss rppd w=0.5u l=95.6u    $ 10 uA sets the unit drain near vdd - 0.5 V
xvcprep vcp vcp vcpres vdd sg13_hv_pmos w=10u l=1u    $ replica of the pmos cascode at 10 uA, same source level
xvcpsnk vcp vbn vss vss sg13_hv_nmos w=5u l=2u    $ nmos unit, 10 uA
xoffvcp vcp en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ switch, rated length

* pmos unit reference
xvbptop vbpmid vbp vdd vdd sg13_hv_pmos w=10u l=2u    $ pmos unit
xvbpcas vbp vcp vbpmid vdd sg13_hv_pmos w=10u l=1u    $ pmos unit cascode
xvbpcsn vbp vcn vbpsnk vss sg13_hv_nmos w=5u l=1u    $ nmos unit cascode
xvbpsnk vbpsnk vbn vss vss sg13_hv_nmos w=5u l=2u    $ nmos unit, 10 uA
xoffvbp vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ switch, rated length
xoffvbpmid vbpmid en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ clamp, rated length
xoffvbpsnk vbpsnk enb vss vss sg13_hv_nmos w=1u l=0.6u    $ clamp, rated length

* dac unit reference, 15 units from one 10 uA pmos unit
xvbutop vbumid vbp vdd vdd sg13_hv_pmos w=10u l=2u    $ pmos unit
xvbucas vbu vcp vbumid vdd sg13_hv_pmos w=10u l=1u    $ pmos unit cascode
xvbucsn vbu vcu vbusnk vss sg13_hv_nmos w=2u l=1u m=15    $ 15 dac unit cascodes
xvbusnk vbusnk vbu vss vss sg13_hv_nmos w=2.5u l=20u m=15    $ 15 dac units, 0.667 uA each
xoffvbu vbu enb vss vss sg13_hv_nmos w=1u l=0.6u    $ switch, rated length
xoffvbumid vbumid en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ clamp, rated length
xoffvbusnk vbusnk enb vss vss sg13_hv_nmos w=1u l=0.6u    $ clamp, rated length

* dac unit cascode gate
xvcusrc vcu helper vdd vdd sg13_hv_pmos w=10u l=2u    $ pmos unit, 10 uA
xvcurep vcu vcu vcures vss sg13_hv_nmos w=2u l=1u m=15    $ replica of 15 dac unit cascodes
xvcures vcures vss vss rppd w=0.5u l=105u    $ 10 uA sets the dac unit drain near 0.55 V
xoffvcu vcu enb vss vss sg13_hv_nmos w=1u l=0.6u    $ switch, rated length

* dac output cascode gate
xvcoutsrc vcout helper vdd vdd sg13_hv_pmos w=10u l=2u    $ pmos unit, 10 uA
xvcoutrep vcout vcout vcoutres vss sg13_hv_nmos w=6u l=1u    $ current density of the output cascode at full scale, 42 uA in 25u
xvcoutres vcoutres vss vss rppd w=0.5u l=165u    $ 10 uA puts the switch side of the output cascode near 0.87 V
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

* bus routing
xwire_vbn vbn vss cparasitic c=100f    $ wire load estimate
xwire_vcn vcn vss cparasitic c=100f    $ wire load estimate
xwire_vbp vbp vss cparasitic c=100f    $ wire load estimate
xwire_vcp vcp vss cparasitic c=100f    $ wire load estimate
xwire_vbu vbu vss cparasitic c=50f    $ wire load estimate
xwire_vcu vcu vss cparasitic c=50f    $ wire load estimate
xwire_vcout vcout vss cparasitic c=50f    $ wire load estimate

.ends
