.subckt seigm_core vdd vss sqa sqb outp outn vbn vcn vbp vcp

* iy bias stack
xstack_top stack_mid stack_mid vdd vdd sg13_hv_pmos w=26u l=3.2u ng=2 $ loop unit, 20 uA at about 0.4 V overdrive, length for vt match
xstack_bottom stack_gate stack_gate stack_mid stack_mid sg13_hv_pmos w=26u l=3.2u ng=2 $ loop unit in its own well
xstack_sink stack_gate vbn vss vss sg13_hv_nmos w=10u l=2u ng=2 $ two vbn units, 20 uA, no cascode because stack_gate falls to 0.7 V at ss_cold

* squarer a
xdiode_a sqa sqa vdd vdd sg13_hv_pmos w=26u l=3.2u ng=2 $ loop unit, carries i2
xstack_a sum_a stack_gate sqa sqa sg13_hv_pmos w=26u l=3.2u ng=2 $ loop unit, carries i1, own well
xcopy_a copy_a sqa vdd vdd sg13_hv_pmos w=26u l=3.2u ng=2 $ i2 copy, matched to the loop
xcopy_cas_a sum_a stack_gate copy_a copy_a sg13_hv_pmos w=104u l=3.2u ng=8 $ four loop units, so the copy drain tracks sqa to first order

* squarer b
xdiode_b sqb sqb vdd vdd sg13_hv_pmos w=26u l=3.2u ng=2 $ loop unit, carries i2
xstack_b sum_b stack_gate sqb sqb sg13_hv_pmos w=26u l=3.2u ng=2 $ loop unit, carries i1, own well
xcopy_b copy_b sqb vdd vdd sg13_hv_pmos w=26u l=3.2u ng=2 $ i2 copy, matched to the loop
xcopy_cas_b sum_b stack_gate copy_b copy_b sg13_hv_pmos w=104u l=3.2u ng=8 $ four loop units, so the copy drain tracks sqb to first order

* pedestal replica
xrep_source rep_top vbp vdd vdd sg13_hv_pmos w=10u l=2u $ one vbp unit, 10 uA
xrep_cascode rep_gate vcp rep_top vdd sg13_hv_pmos w=10u l=1u $ vcp cascode of the unit
xrep_diode rep_gate rep_gate rep_source vss sg13_hv_nmos w=30u l=3u ng=2 $ two sink fingers at 5 uA each
xrep_res rep_source vss vss rppd w=2u l=115u b=0 $ 0.15 V degeneration at 10 uA, the most that ss_hot headroom allows

* pedestal sinks, 35 uA each
xped_a ped_a rep_gate ped_source_a vss sg13_hv_nmos w=105u l=3u ng=7 $ seven replica fingers, area for vt match
xped_res_a ped_source_a vss vss rppd w=7u l=115u b=0 $ replica resistor at 3.5 times the width
xped_cas_a sum_a vcn ped_a vss sg13_hv_nmos w=20u l=1u ng=4 $ near vcn unit density, sink drain near 0.5 V splits the headroom at ss_hot
xped_b ped_b rep_gate ped_source_b vss sg13_hv_nmos w=105u l=3u ng=7 $ seven replica fingers, area for vt match
xped_res_b ped_source_b vss vss rppd w=7u l=115u b=0 $ replica resistor at 3.5 times the width
xped_cas_b sum_b vcn ped_b vss sg13_hv_nmos w=20u l=1u ng=4 $ near vcn unit density, sink drain near 0.5 V splits the headroom at ss_hot

* output mirror a
xsum_diode_a sum_a sum_a vss vss sg13_hv_nmos w=7u l=3.5u $ carries 5 to 27 uA, overdrive sized for headroom at ss_hot
xdirect_a outn sum_a vss vss sg13_hv_nmos w=14u l=3.5u ng=2 $ 1:2 copy, sinks from outn
xcross_a cross_a sum_a vss vss sg13_hv_nmos w=7u l=3.5u $ 1:1 copy into the cross path
xcross_diode_a cross_a cross_a vdd vdd sg13_hv_pmos w=10u l=1.2u $ short, so the pole stays above 60 MHz at ss_hot
xcross_copy_a outp cross_a vdd vdd sg13_hv_pmos w=20u l=1.2u ng=2 $ 1:2 copy, sources outp

* output mirror b
xsum_diode_b sum_b sum_b vss vss sg13_hv_nmos w=7u l=3.5u $ carries 5 to 27 uA, overdrive sized for headroom at ss_hot
xdirect_b outp sum_b vss vss sg13_hv_nmos w=14u l=3.5u ng=2 $ 1:2 copy, sinks from outp
xcross_b cross_b sum_b vss vss sg13_hv_nmos w=7u l=3.5u $ 1:1 copy into the cross path
xcross_diode_b cross_b cross_b vdd vdd sg13_hv_pmos w=10u l=1.2u $ short, so the pole stays above 60 MHz at ss_hot
xcross_copy_b outn cross_b vdd vdd sg13_hv_pmos w=20u l=1.2u ng=2 $ 1:2 copy, sources outn

* wire loads
xwire_sqa sqa vss cparasitic c=60f $ wire load estimate
xwire_sqb sqb vss cparasitic c=60f $ wire load estimate

.ends
