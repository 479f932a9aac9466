seigm whole channel from enable low, code stepped 63, 32, 8 at 100 mV peak, 10 kHz

.param hi={vdd}
.include benches/fixture.spice
vip inp_src cmi dc 0 sin(0 0.05 10k)

* the pwl gives the transient, the dc value the operating points after it (code 63, enabled)
ven en_src 0 dc {hi} pwl(0 0 5u 0 5.01u {hi})
vgm5 gm5_src 0 dc {hi} pwl(0 {hi} 240u {hi} 240.01u 0)
vgm4 gm4_src 0 dc {hi} pwl(0 {hi} 120u {hi} 120.01u 0)
vgm3 gm3_src 0 dc {hi} pwl(0 {hi} 120u {hi} 120.01u 0 240u 0 240.01u {hi})
vgm2 gm2_src 0 dc {hi} pwl(0 {hi} 120u {hi} 120.01u 0)
vgm1 gm1_src 0 dc {hi} pwl(0 {hi} 120u {hi} 120.01u 0)
vgm0 gm0_src 0 dc {hi} pwl(0 {hi} 120u {hi} 120.01u 0)
.options method=gear reltol=3e-5 abstol=1e-13 klu

.control
save i(vloadp) i(vloadn)
tran 100n 360u 0 100n
let id = (i(vloadp) - i(vloadn))/2
linearize id
set wr_singlescale
set wr_vecnames
wrdata channel.dat id
echo "code start" > windows.dat
echo "63 20e-6" >> windows.dat
echo "32 140e-6" >> windows.dat
echo "8 260e-6" >> windows.dat
destroy all

* device voltages at the 150 mV peaks and with enable low
* the operating points use the default solver, because KLU lost the disabled one at the cold corners once
* every block was drawn, where gmin stepping with the default solver converges
option sparse
alter vip dc = 0.075
op
show all : vds vdss vgs l > devices_pos.txt
destroy all
alter vip dc = -0.075
op
show all : vds vdss vgs l > devices_neg.txt
destroy all
alter vip dc = 0
alter ven dc = 0
echo "off-state operating point"
op
show all : vds vdss vgs vsb l > devices_off.txt
.endc

.end
