* Calibration feedback capacitor: 16 units of 100 fF, bottom plates on the output

.subckt cal_cap a b
xu1 a b cap_cmim w=8.1u l=8.1u
xu2 a b cap_cmim w=8.1u l=8.1u
xu3 a b cap_cmim w=8.1u l=8.1u
xu4 a b cap_cmim w=8.1u l=8.1u
xu5 a b cap_cmim w=8.1u l=8.1u
xu6 a b cap_cmim w=8.1u l=8.1u
xu7 a b cap_cmim w=8.1u l=8.1u
xu8 a b cap_cmim w=8.1u l=8.1u
xu9 a b cap_cmim w=8.1u l=8.1u
xu10 a b cap_cmim w=8.1u l=8.1u
xu11 a b cap_cmim w=8.1u l=8.1u
xu12 a b cap_cmim w=8.1u l=8.1u
xu13 a b cap_cmim w=8.1u l=8.1u
xu14 a b cap_cmim w=8.1u l=8.1u
xu15 a b cap_cmim w=8.1u l=8.1u
xu16 a b cap_cmim w=8.1u l=8.1u
.ends cal_cap
