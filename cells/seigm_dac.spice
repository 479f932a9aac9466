* written by cells/seigm_dac.py
.subckt seigm_dac_unit out vbu vcu enb vss
xsource mid vbu vss vss sg13_hv_nmos w=2.5u l=20u    $ 0.667 uA, 50 um2 for about 0.55 % current sigma
xcascode out vcu mid vss sg13_hv_nmos w=2u l=1u    $ low vdsat, so the unit drain can sit near 0.55 V
xoffmid mid enb vss vss sg13_hv_nmos w=0.5u l=0.6u    $ clamp, rated length
.ends

.subckt seigm_dac vdd vss en enb gm5 gm4 gm3 gm2 gm1 gm0 ixa ixb vbu vcu vcout

* bit 0 drivers
xnorp0a nor0 enb vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorp0b shunt0 gm0 nor0 vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorn0a shunt0 gm0 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xnorn0b shunt0 enb vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xoffnor0 nor0 enb vss vss sg13_hv_nmos w=0.5u l=0.6u    $ clamp, rated length
xinvp0 steer0 shunt0 vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xinvn0 steer0 shunt0 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length

* bit 1 drivers
xnorp1a nor1 enb vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorp1b shunt1 gm1 nor1 vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorn1a shunt1 gm1 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xnorn1b shunt1 enb vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xoffnor1 nor1 enb vss vss sg13_hv_nmos w=0.5u l=0.6u    $ clamp, rated length
xinvp1 steer1 shunt1 vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xinvn1 steer1 shunt1 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length

* bit 2 drivers
xnorp2a nor2 enb vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorp2b shunt2 gm2 nor2 vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorn2a shunt2 gm2 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xnorn2b shunt2 enb vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xoffnor2 nor2 enb vss vss sg13_hv_nmos w=0.5u l=0.6u    $ clamp, rated length
xinvp2 steer2 shunt2 vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xinvn2 steer2 shunt2 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length

* bit 3 drivers
xnorp3a nor3 enb vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorp3b shunt3 gm3 nor3 vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorn3a shunt3 gm3 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xnorn3b shunt3 enb vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xoffnor3 nor3 enb vss vss sg13_hv_nmos w=0.5u l=0.6u    $ clamp, rated length
xinvp3 steer3 shunt3 vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xinvn3 steer3 shunt3 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length

* bit 4 drivers
xnorp4a nor4 enb vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorp4b shunt4 gm4 nor4 vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorn4a shunt4 gm4 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xnorn4b shunt4 enb vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xoffnor4 nor4 enb vss vss sg13_hv_nmos w=0.5u l=0.6u    $ clamp, rated length
xinvp4 steer4 shunt4 vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xinvn4 steer4 shunt4 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length

* bit 5 drivers
xnorp5a nor5 enb vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorp5b shunt5 gm5 nor5 vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xnorn5a shunt5 gm5 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xnorn5b shunt5 enb vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length
xoffnor5 nor5 enb vss vss sg13_hv_nmos w=0.5u l=0.6u    $ clamp, rated length
xinvp5 steer5 shunt5 vdd vdd sg13_hv_pmos w=1u l=0.5u    $ logic, rated length
xinvn5 steer5 shunt5 vss vss sg13_hv_nmos w=1u l=0.6u    $ logic, rated length

* side a bit 0, 1 unit
xsteera0 casa steer0 groupa0 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xshunta0 dump shunt0 groupa0 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xunita0_0 groupa0 vbu vcu enb vss seigm_dac_unit

* side a bit 1, 2 units
xsteera1 casa steer1 groupa1 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xshunta1 dump shunt1 groupa1 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xunita1_0 groupa1 vbu vcu enb vss seigm_dac_unit
xunita1_1 groupa1 vbu vcu enb vss seigm_dac_unit

* side a bit 2, 4 units
xsteera2 casa steer2 groupa2 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xshunta2 dump shunt2 groupa2 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xunita2_0 groupa2 vbu vcu enb vss seigm_dac_unit
xunita2_1 groupa2 vbu vcu enb vss seigm_dac_unit
xunita2_2 groupa2 vbu vcu enb vss seigm_dac_unit
xunita2_3 groupa2 vbu vcu enb vss seigm_dac_unit

* side a bit 3, 8 units
xsteera3 casa steer3 groupa3 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xshunta3 dump shunt3 groupa3 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xunita3_0 groupa3 vbu vcu enb vss seigm_dac_unit
xunita3_1 groupa3 vbu vcu enb vss seigm_dac_unit
xunita3_2 groupa3 vbu vcu enb vss seigm_dac_unit
xunita3_3 groupa3 vbu vcu enb vss seigm_dac_unit
xunita3_4 groupa3 vbu vcu enb vss seigm_dac_unit
xunita3_5 groupa3 vbu vcu enb vss seigm_dac_unit
xunita3_6 groupa3 vbu vcu enb vss seigm_dac_unit
xunita3_7 groupa3 vbu vcu enb vss seigm_dac_unit

* side a bit 4, 16 units
xsteera4 casa steer4 groupa4 vss sg13_hv_nmos w=4u l=0.6u    $ switch, rated length
xshunta4 dump shunt4 groupa4 vss sg13_hv_nmos w=4u l=0.6u    $ switch, rated length
xunita4_0 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_1 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_2 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_3 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_4 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_5 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_6 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_7 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_8 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_9 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_10 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_11 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_12 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_13 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_14 groupa4 vbu vcu enb vss seigm_dac_unit
xunita4_15 groupa4 vbu vcu enb vss seigm_dac_unit

* side a bit 5, 32 units
xsteera5 casa steer5 groupa5 vss sg13_hv_nmos w=8u l=0.6u    $ switch, rated length
xshunta5 dump shunt5 groupa5 vss sg13_hv_nmos w=8u l=0.6u    $ switch, rated length
xunita5_0 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_1 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_2 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_3 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_4 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_5 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_6 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_7 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_8 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_9 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_10 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_11 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_12 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_13 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_14 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_15 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_16 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_17 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_18 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_19 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_20 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_21 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_22 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_23 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_24 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_25 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_26 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_27 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_28 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_29 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_30 groupa5 vbu vcu enb vss seigm_dac_unit
xunita5_31 groupa5 vbu vcu enb vss seigm_dac_unit

* side b bit 0, 1 unit
xsteerb0 casb steer0 groupb0 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xshuntb0 dump shunt0 groupb0 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xunitb0_0 groupb0 vbu vcu enb vss seigm_dac_unit

* side b bit 1, 2 units
xsteerb1 casb steer1 groupb1 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xshuntb1 dump shunt1 groupb1 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xunitb1_0 groupb1 vbu vcu enb vss seigm_dac_unit
xunitb1_1 groupb1 vbu vcu enb vss seigm_dac_unit

* side b bit 2, 4 units
xsteerb2 casb steer2 groupb2 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xshuntb2 dump shunt2 groupb2 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xunitb2_0 groupb2 vbu vcu enb vss seigm_dac_unit
xunitb2_1 groupb2 vbu vcu enb vss seigm_dac_unit
xunitb2_2 groupb2 vbu vcu enb vss seigm_dac_unit
xunitb2_3 groupb2 vbu vcu enb vss seigm_dac_unit

* side b bit 3, 8 units
xsteerb3 casb steer3 groupb3 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xshuntb3 dump shunt3 groupb3 vss sg13_hv_nmos w=2u l=0.6u    $ switch, rated length
xunitb3_0 groupb3 vbu vcu enb vss seigm_dac_unit
xunitb3_1 groupb3 vbu vcu enb vss seigm_dac_unit
xunitb3_2 groupb3 vbu vcu enb vss seigm_dac_unit
xunitb3_3 groupb3 vbu vcu enb vss seigm_dac_unit
xunitb3_4 groupb3 vbu vcu enb vss seigm_dac_unit
xunitb3_5 groupb3 vbu vcu enb vss seigm_dac_unit
xunitb3_6 groupb3 vbu vcu enb vss seigm_dac_unit
xunitb3_7 groupb3 vbu vcu enb vss seigm_dac_unit

* side b bit 4, 16 units
xsteerb4 casb steer4 groupb4 vss sg13_hv_nmos w=4u l=0.6u    $ switch, rated length
xshuntb4 dump shunt4 groupb4 vss sg13_hv_nmos w=4u l=0.6u    $ switch, rated length
xunitb4_0 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_1 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_2 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_3 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_4 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_5 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_6 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_7 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_8 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_9 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_10 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_11 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_12 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_13 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_14 groupb4 vbu vcu enb vss seigm_dac_unit
xunitb4_15 groupb4 vbu vcu enb vss seigm_dac_unit

* side b bit 5, 32 units
xsteerb5 casb steer5 groupb5 vss sg13_hv_nmos w=8u l=0.6u    $ switch, rated length
xshuntb5 dump shunt5 groupb5 vss sg13_hv_nmos w=8u l=0.6u    $ switch, rated length
xunitb5_0 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_1 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_2 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_3 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_4 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_5 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_6 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_7 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_8 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_9 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_10 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_11 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_12 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_13 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_14 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_15 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_16 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_17 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_18 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_19 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_20 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_21 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_22 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_23 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_24 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_25 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_26 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_27 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_28 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_29 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_30 groupb5 vbu vcu enb vss seigm_dac_unit
xunitb5_31 groupb5 vbu vcu enb vss seigm_dac_unit

* output cascodes
xouta ixa vcout casa vss sg13_hv_nmos w=25u l=1u    $ about 0.25 V vdsat at 42 uA, ss hot
xoutb ixb vcout casb vss sg13_hv_nmos w=25u l=1u    $ about 0.25 V vdsat at 42 uA, ss hot
xoffcasa casa enb vss vss sg13_hv_nmos w=1u l=0.6u    $ clamp, rated length
xoffcasb casb enb vss vss sg13_hv_nmos w=1u l=0.6u    $ clamp, rated length

* dump
* the dump diode holds the dump node near the output level and a spare unit keeps it biased at code 63, so that no off switch sees the whole supply
xdump dump dump vdd vdd sg13_hv_pmos w=20u l=1u    $ 0.7 to 85 uA at about 1 V
xkeep dump vbu vcu enb vss seigm_dac_unit
xoffdump dump en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ clamp, rated length

* tracking source, 0.8 unit into each output
xicunit0 icgate vbu vcu enb vss seigm_dac_unit
xicunit1 icgate vbu vcu enb vss seigm_dac_unit
xicunit2 icgate vbu vcu enb vss seigm_dac_unit
xicunit3 icgate vbu vcu enb vss seigm_dac_unit
xicdiode icgate icgate vdd vdd sg13_hv_pmos w=2u l=4u m=5    $ five fingers at 0.53 uA, long for low lambda
xica ixa icgate vdd vdd sg13_hv_pmos w=2u l=4u    $ one finger, 8 um2 for about 1 % current sigma
xicb ixb icgate vdd vdd sg13_hv_pmos w=2u l=4u    $ one finger
xofficgate icgate en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ clamp, rated length

.ends
