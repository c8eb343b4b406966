* static settings of the logic: tail code 0 and trim mid-scale
.param tail_code1=0 tail_code0=0 trim_bit3=1 trim_bit2=0 trim_bit1=0 trim_bit0=0

vkrum1 krum1_drive 0 {tail_code1*vdd}
rkrum1 krum1_drive krum1 1k
vkrum0 krum0_drive 0 {tail_code0*vdd}
rkrum0 krum0_drive krum0 1k
vtrim3 trim3_drive 0 {trim_bit3*vdd}
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 {trim_bit2*vdd}
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 {trim_bit1*vdd}
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 {trim_bit0*vdd}
rtrim0 trim0_drive trim0 1k
