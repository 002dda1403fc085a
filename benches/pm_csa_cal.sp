Charge amplifier phase margin, calibration feedback

.include pm_csa_common.sp
vmode mode 0 0
.end
