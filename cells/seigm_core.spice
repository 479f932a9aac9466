.subckt seigm_core vdd vss en enb enc encb sqa sqb outp outn vbn vbp vcp

* every loop device is two instances of one unit, w=12.2u l=3u, so that the layout can place units
* common-centroid and the length mismatch of each unit averages out

* iy bias stack
xstack_top1 stack_mid stack_mid vdd vdd sg13_hv_pmos w=12.2u l=3u $ loop unit, two carry 20 uA at about 0.4 V overdrive
xstack_top2 stack_mid stack_mid vdd vdd sg13_hv_pmos w=12.2u l=3u $ loop unit
xstack_bottom1 stack_gate stack_gate stack_mid stack_mid sg13_hv_pmos w=12.2u l=3u $ loop unit, own well
xstack_bottom2 stack_gate stack_gate stack_mid stack_mid sg13_hv_pmos w=12.2u l=3u $ loop unit, own well
xstack_sink stack_gate vbn vss vss sg13_hv_nmos w=10u l=2u ng=2 $ two vbn units, 20 uA, no cascode because stack_gate falls to 0.7 V at ss_cold

* squarer a
xdiode_a1 sqa sqa vdd vdd sg13_hv_pmos w=12.2u l=3u $ loop unit, carries i2
xdiode_a2 sqa sqa vdd vdd sg13_hv_pmos w=12.2u l=3u $ loop unit
xstack_a1 sum_a stack_gate sqa sqa sg13_hv_pmos w=12.2u l=3u $ loop unit, carries i1, own well
xstack_a2 sum_a stack_gate sqa sqa sg13_hv_pmos w=12.2u l=3u $ loop unit, own well
xcopy_a1 copy_a sqa vdd vdd sg13_hv_pmos w=12.2u l=3u $ i2 copy, its common part with squarer b sets the random intercept
xcopy_a2 copy_a sqa vdd vdd sg13_hv_pmos w=12.2u l=3u $ loop unit
xcopy_cas_a sum_a stack_gate copy_a copy_a sg13_hv_pmos w=48.8u l=3u ng=4 $ four loop units, so the copy drain tracks sqa to first order

* squarer b
xdiode_b1 sqb sqb vdd vdd sg13_hv_pmos w=12.2u l=3u $ loop unit, carries i2
xdiode_b2 sqb sqb vdd vdd sg13_hv_pmos w=12.2u l=3u $ loop unit
xstack_b1 sum_b stack_gate sqb sqb sg13_hv_pmos w=12.2u l=3u $ loop unit, carries i1, own well
xstack_b2 sum_b stack_gate sqb sqb sg13_hv_pmos w=12.2u l=3u $ loop unit, own well
xcopy_b1 copy_b sqb vdd vdd sg13_hv_pmos w=12.2u l=3u $ i2 copy
xcopy_b2 copy_b sqb vdd vdd sg13_hv_pmos w=12.2u l=3u $ loop unit
xcopy_cas_b sum_b stack_gate copy_b copy_b sg13_hv_pmos w=48.8u l=3u ng=4 $ four loop units, so the copy drain tracks sqb to first order

* pedestal replica
xrep_source rep_top vbp vdd vdd sg13_hv_pmos w=10u l=2u $ one vbp unit, 10 uA
xrep_cascode rep_gate vcp rep_top vdd sg13_hv_pmos w=10u l=1u $ vcp cascode of the unit
xrep_diode rep_gate rep_gate rep_source vss sg13_hv_nmos w=60u l=6u ng=4 $ two sink fingers at 5 uA each, drawn as four halves
xrep_res rep_source vss vss rppd w=2u l=115u b=0 $ two resistor units, 0.15 V of degeneration

* pedestal cascode gate
* the sink drains are set by this replica and not by vcn, which left the cascode 59 mV of margin at ss_hot
xcas_source cas_top vbp vdd vdd sg13_hv_pmos w=10u l=2u $ one vbp unit, 10 uA
xcas_cascode cas_gate vcp cas_top vdd sg13_hv_pmos w=10u l=1u $ vcp cascode of the unit
xcas_diode cas_gate cas_gate cas_res vss sg13_hv_nmos w=10u l=1u $ one pedestal cascode finger
xcas_res cas_res vss vss rppd w=0.5u l=88u b=0 $ puts the sink drains near 0.5 V, which splits the margin between sink and cascode at ss_hot

* pedestal sinks, 35 uA each
xped_a ped_a rep_gate ped_source_a vss sg13_hv_nmos w=210u l=6u ng=14 $ seven replica fingers drawn as fourteen halves, long for vt match off the signal path
xped_res_a ped_source_a vss vss rppd w=7u l=115u b=0 $ seven resistor units
xped_cas_a sum_a cas_gate ped_a vss sg13_hv_nmos w=40u l=1u ng=4 $ four gate replica fingers
xped_b ped_b rep_gate ped_source_b vss sg13_hv_nmos w=210u l=6u ng=14 $ seven replica fingers drawn as fourteen halves
xped_res_b ped_source_b vss vss rppd w=7u l=115u b=0 $ seven resistor units
xped_cas_b sum_b cas_gate ped_b vss sg13_hv_nmos w=40u l=1u ng=4 $ four gate replica fingers

* output mirror a
xsum_diode_a sum_a sum_a vss vss sg13_hv_nmos w=7u l=3.5u ng=2 $ carries 5 to 29 uA, overdrive sized for headroom at ss_hot
xdirect_a outn sum_a vss vss sg13_hv_nmos w=14u l=3.5u ng=4 $ 1:2 copy, sinks from outn
xcross_a cross_a sum_a vss vss sg13_hv_nmos w=7u l=3.5u ng=2 $ 1:1 copy into the cross path
xcross_diode_a cross_a cross_a vdd vdd sg13_hv_pmos w=6u l=1.5u ng=2 $ high overdrive for match, the pole stays near 90 MHz at ss_hot
xcross_copy_a outp cross_a vdd vdd sg13_hv_pmos w=12u l=1.5u ng=4 $ 1:2 copy, sources outp

* output mirror b
xsum_diode_b sum_b sum_b vss vss sg13_hv_nmos w=7u l=3.5u ng=2 $ carries 5 to 29 uA, overdrive sized for headroom at ss_hot
xdirect_b outp sum_b vss vss sg13_hv_nmos w=14u l=3.5u ng=4 $ 1:2 copy, sinks from outp
xcross_b cross_b sum_b vss vss sg13_hv_nmos w=7u l=3.5u ng=2 $ 1:1 copy into the cross path
xcross_diode_b cross_b cross_b vdd vdd sg13_hv_pmos w=6u l=1.5u ng=2 $ high overdrive for match
xcross_copy_b outn cross_b vdd vdd sg13_hv_pmos w=12u l=1.5u ng=4 $ 1:2 copy, sources outn

* off-state clamps
* the pedestal bias wakes with en, the squarers and mirrors with enc once the dac carries current, so that the
* sinks are biased before any signal current reaches them

* pedestal bias, on en
xoff_rep rep_top en vdd vdd sg13_hv_pmos w=2u l=0.5u $ switch, rated length
xoff_cas cas_top en vdd vdd sg13_hv_pmos w=2u l=0.5u $ switch, rated length
xoff_cas_gate cas_gate enb vss vss sg13_hv_nmos w=2u l=0.6u $ switch, rated length
xoff_rep_gate rep_gate enb vss vss sg13_hv_nmos w=2u l=0.6u $ switch, rated length

* squarers and mirrors, on enc
* stack_gate goes to vdd so that both loops and their copies are held off
xoff_stack stack_gate enc vdd vdd sg13_hv_pmos w=2u l=0.5u $ switch, rated length
xoff_copy_a copy_a enc vdd vdd sg13_hv_pmos w=2u l=0.5u $ switch, rated length
xoff_copy_b copy_b enc vdd vdd sg13_hv_pmos w=2u l=0.5u $ switch, rated length
xoff_ped_a ped_a encb vss vss sg13_hv_nmos w=2u l=0.6u $ switch, rated length
xoff_ped_b ped_b encb vss vss sg13_hv_nmos w=2u l=0.6u $ switch, rated length

* mirror nodes, which otherwise sit on diodes at zero current and leave the disabled operating point to leakage
xoff_sqa sqa enc vdd vdd sg13_hv_pmos w=2u l=0.5u $ switch, rated length
xoff_sqb sqb enc vdd vdd sg13_hv_pmos w=2u l=0.5u $ switch, rated length
xoff_mid stack_mid enc vdd vdd sg13_hv_pmos w=2u l=0.5u $ switch, rated length
xoff_cross_a cross_a enc vdd vdd sg13_hv_pmos w=2u l=0.5u $ switch, rated length
xoff_cross_b cross_b enc vdd vdd sg13_hv_pmos w=2u l=0.5u $ switch, rated length
xoff_sum_a sum_a encb vss vss sg13_hv_nmos w=2u l=0.6u $ switch, rated length
xoff_sum_b sum_b encb vss vss sg13_hv_nmos w=2u l=0.6u $ switch, rated length

.ends
