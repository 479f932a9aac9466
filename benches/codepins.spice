* static code pins and enable, from .param code

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
vgm0 gm0_src 0 {vdd*bit0}
vgm1 gm1_src 0 {vdd*bit1}
vgm2 gm2_src 0 {vdd*bit2}
vgm3 gm3_src 0 {vdd*bit3}
vgm4 gm4_src 0 {vdd*bit4}
vgm5 gm5_src 0 {vdd*bit5}
ven en_src 0 {vdd}
