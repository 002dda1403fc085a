Charge amplifier phase margin, science feedback

.include pm_csa_common.sp
vmode mode 0 {vdd}
.end
