* On-resistance of each integrator switch over its signal range
* Each switch sits between a signal level and that level plus 10 mV; the bench
* prints the worst resistance of each type over its range once the bootstrap
* capacitors have charged. Plain switches repeat the sizes in int_sc and int_ota.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/int_sc.sp
.param vdd=1.2
.options method=gear reltol=1e-4 num_threads=1

vdd vdd 0 {vdd}
vss vss 0 0
vgate gate_src 0 pulse(0 {vdd} 2n 0.2n 0.2n 20n 40n)
rgate gate_src on 50
vgateb gateb_src 0 pulse({vdd} 0 2n 0.2n 0.2n 20n 40n)
rgateb gateb_src off 50

* buf, v_refi, the input-plate short and the precharge of Cs_n
* Their bottom plates charge from v_boot, which sits at the bottom of the range.
vboot boot 0 0.55
vboot_sample_0_a boot_sample_0_a 0 0.5
vboot_sample_0_b boot_sample_0_b 0 0.510
xboot_sample_0 boot_sample_0_a boot_sample_0_b boot on off vdd vss int_sc_switch wsw=6u cbw=12u
vboot_sample_1_a boot_sample_1_a 0 0.55
vboot_sample_1_b boot_sample_1_b 0 0.560
xboot_sample_1 boot_sample_1_a boot_sample_1_b boot on off vdd vss int_sc_switch wsw=6u cbw=12u
vboot_sample_2_a boot_sample_2_a 0 0.6
vboot_sample_2_b boot_sample_2_b 0 0.610
xboot_sample_2 boot_sample_2_a boot_sample_2_b boot on off vdd vss int_sc_switch wsw=6u cbw=12u
vboot_sample_3_a boot_sample_3_a 0 0.65
vboot_sample_3_b boot_sample_3_b 0 0.660
xboot_sample_3 boot_sample_3_a boot_sample_3_b boot on off vdd vss int_sc_switch wsw=6u cbw=12u
vboot_sample_4_a boot_sample_4_a 0 0.7
vboot_sample_4_b boot_sample_4_b 0 0.710
xboot_sample_4 boot_sample_4_a boot_sample_4_b boot on off vdd vss int_sc_switch wsw=6u cbw=12u
vboot_sample_5_a boot_sample_5_a 0 0.77
vboot_sample_5_b boot_sample_5_b 0 0.780
xboot_sample_5 boot_sample_5_a boot_sample_5_b boot on off vdd vss int_sc_switch wsw=6u cbw=12u
vboot_sample_6_a boot_sample_6_a 0 0.8
vboot_sample_6_b boot_sample_6_b 0 0.810
xboot_sample_6 boot_sample_6_a boot_sample_6_b boot on off vdd vss int_sc_switch wsw=6u cbw=12u

* Cf to the OTA outputs
vboot_feedback_0_a boot_feedback_0_a 0 0.3
vboot_feedback_0_b boot_feedback_0_b 0 0.310
xboot_feedback_0 boot_feedback_0_a boot_feedback_0_b boot_feedback_0_a on off vdd vss int_sc_switch wsw=16u cbw=18u
vboot_feedback_1_a boot_feedback_1_a 0 0.35
vboot_feedback_1_b boot_feedback_1_b 0 0.360
xboot_feedback_1 boot_feedback_1_a boot_feedback_1_b boot_feedback_1_a on off vdd vss int_sc_switch wsw=16u cbw=18u
vboot_feedback_2_a boot_feedback_2_a 0 0.4
vboot_feedback_2_b boot_feedback_2_b 0 0.410
xboot_feedback_2 boot_feedback_2_a boot_feedback_2_b boot_feedback_2_a on off vdd vss int_sc_switch wsw=16u cbw=18u
vboot_feedback_3_a boot_feedback_3_a 0 0.45
vboot_feedback_3_b boot_feedback_3_b 0 0.460
xboot_feedback_3 boot_feedback_3_a boot_feedback_3_b boot_feedback_3_a on off vdd vss int_sc_switch wsw=16u cbw=18u
vboot_feedback_4_a boot_feedback_4_a 0 0.5
vboot_feedback_4_b boot_feedback_4_b 0 0.510
xboot_feedback_4 boot_feedback_4_a boot_feedback_4_b boot_feedback_4_a on off vdd vss int_sc_switch wsw=16u cbw=18u
vboot_feedback_5_a boot_feedback_5_a 0 0.55
vboot_feedback_5_b boot_feedback_5_b 0 0.560
xboot_feedback_5 boot_feedback_5_a boot_feedback_5_b boot_feedback_5_a on off vdd vss int_sc_switch wsw=16u cbw=18u
vboot_feedback_6_a boot_feedback_6_a 0 0.6
vboot_feedback_6_b boot_feedback_6_b 0 0.610
xboot_feedback_6 boot_feedback_6_a boot_feedback_6_b boot_feedback_6_a on off vdd vss int_sc_switch wsw=16u cbw=18u
vboot_feedback_7_a boot_feedback_7_a 0 0.65
vboot_feedback_7_b boot_feedback_7_b 0 0.660
xboot_feedback_7 boot_feedback_7_a boot_feedback_7_b boot_feedback_7_a on off vdd vss int_sc_switch wsw=16u cbw=18u
vboot_feedback_8_a boot_feedback_8_a 0 0.7
vboot_feedback_8_b boot_feedback_8_b 0 0.710
xboot_feedback_8 boot_feedback_8_a boot_feedback_8_b boot_feedback_8_a on off vdd vss int_sc_switch wsw=16u cbw=18u
vboot_feedback_9_a boot_feedback_9_a 0 0.74
vboot_feedback_9_b boot_feedback_9_b 0 0.750
xboot_feedback_9 boot_feedback_9_a boot_feedback_9_b boot_feedback_9_a on off vdd vss int_sc_switch wsw=16u cbw=18u

* Cs OTA side and OTA inputs to v_icm
vnmos_sample_0_a nmos_sample_0_a 0 0.3
vnmos_sample_0_b nmos_sample_0_b 0 0.310
xnmos_sample_0 nmos_sample_0_b on nmos_sample_0_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vnmos_sample_1_a nmos_sample_1_a 0 0.35
vnmos_sample_1_b nmos_sample_1_b 0 0.360
xnmos_sample_1 nmos_sample_1_b on nmos_sample_1_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vnmos_sample_2_a nmos_sample_2_a 0 0.4
vnmos_sample_2_b nmos_sample_2_b 0 0.410
xnmos_sample_2 nmos_sample_2_b on nmos_sample_2_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Cs OTA side to the OTA inputs
vnmos_transfer_0_a nmos_transfer_0_a 0 0.3
vnmos_transfer_0_b nmos_transfer_0_b 0 0.310
xnmos_transfer_0 nmos_transfer_0_b on nmos_transfer_0_a vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vnmos_transfer_1_a nmos_transfer_1_a 0 0.35
vnmos_transfer_1_b nmos_transfer_1_b 0 0.360
xnmos_transfer_1 nmos_transfer_1_b on nmos_transfer_1_a vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vnmos_transfer_2_a nmos_transfer_2_a 0 0.4
vnmos_transfer_2_b nmos_transfer_2_b 0 0.410
xnmos_transfer_2 nmos_transfer_2_b on nmos_transfer_2_a vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* Cf output plates to v_cm
vnmos_cm_0_a nmos_cm_0_a 0 0.48
vnmos_cm_0_b nmos_cm_0_b 0 0.490
xnmos_cm_0 nmos_cm_0_b on nmos_cm_0_a vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vnmos_cm_1_a nmos_cm_1_a 0 0.52
vnmos_cm_1_b nmos_cm_1_b 0 0.530
xnmos_cm_1 nmos_cm_1_b on nmos_cm_1_a vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vnmos_cm_2_a nmos_cm_2_a 0 0.56
vnmos_cm_2_b nmos_cm_2_b 0 0.570
xnmos_cm_2 nmos_cm_2_b on nmos_cm_2_a vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* first-stage CMFB
vcmfb1_0_a cmfb1_0_a 0 0.3
vcmfb1_0_b cmfb1_0_b 0 0.310
xcmfb1_0 cmfb1_0_b on cmfb1_0_a vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb1_1_a cmfb1_1_a 0 0.35
vcmfb1_1_b cmfb1_1_b 0 0.360
xcmfb1_1 cmfb1_1_b on cmfb1_1_a vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb1_2_a cmfb1_2_a 0 0.4
vcmfb1_2_b cmfb1_2_b 0 0.410
xcmfb1_2 cmfb1_2_b on cmfb1_2_a vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb1_3_a cmfb1_3_a 0 0.45
vcmfb1_3_b cmfb1_3_b 0 0.460
xcmfb1_3 cmfb1_3_b on cmfb1_3_a vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb1_4_a cmfb1_4_a 0 0.5
vcmfb1_4_b cmfb1_4_b 0 0.510
xcmfb1_4 cmfb1_4_b on cmfb1_4_a vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb1_5_a cmfb1_5_a 0 0.55
vcmfb1_5_b cmfb1_5_b 0 0.560
xcmfb1_5 cmfb1_5_b on cmfb1_5_a vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second-stage CMFB, long NMOS beside PMOS
vcmfb2_0_a cmfb2_0_a 0 0.3
vcmfb2_0_b cmfb2_0_b 0 0.310
xcmfb2_0n cmfb2_0_b on cmfb2_0_a vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmfb2_0p cmfb2_0_b off cmfb2_0_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb2_1_a cmfb2_1_a 0 0.4
vcmfb2_1_b cmfb2_1_b 0 0.410
xcmfb2_1n cmfb2_1_b on cmfb2_1_a vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmfb2_1p cmfb2_1_b off cmfb2_1_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb2_2_a cmfb2_2_a 0 0.5
vcmfb2_2_b cmfb2_2_b 0 0.510
xcmfb2_2n cmfb2_2_b on cmfb2_2_a vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmfb2_2p cmfb2_2_b off cmfb2_2_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb2_3_a cmfb2_3_a 0 0.55
vcmfb2_3_b cmfb2_3_b 0 0.560
xcmfb2_3n cmfb2_3_b on cmfb2_3_a vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmfb2_3p cmfb2_3_b off cmfb2_3_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb2_4_a cmfb2_4_a 0 0.6
vcmfb2_4_b cmfb2_4_b 0 0.610
xcmfb2_4n cmfb2_4_b on cmfb2_4_a vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmfb2_4p cmfb2_4_b off cmfb2_4_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb2_5_a cmfb2_5_a 0 0.65
vcmfb2_5_b cmfb2_5_b 0 0.660
xcmfb2_5n cmfb2_5_b on cmfb2_5_a vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmfb2_5p cmfb2_5_b off cmfb2_5_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb2_6_a cmfb2_6_a 0 0.7
vcmfb2_6_b cmfb2_6_b 0 0.710
xcmfb2_6n cmfb2_6_b on cmfb2_6_a vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmfb2_6p cmfb2_6_b off cmfb2_6_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb2_7_a cmfb2_7_a 0 0.75
vcmfb2_7_b cmfb2_7_b 0 0.760
xcmfb2_7n cmfb2_7_b on cmfb2_7_a vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmfb2_7p cmfb2_7_b off cmfb2_7_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcmfb2_8_a cmfb2_8_a 0 0.85
vcmfb2_8_b cmfb2_8_b 0 0.860
xcmfb2_8n cmfb2_8_b on cmfb2_8_a vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmfb2_8p cmfb2_8_b off cmfb2_8_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
tran 10p 12n
set worst = 0
meas tran i_boot_sample_0 avg i(vboot_sample_0_b) from=10n to=11n
let r_boot_sample_0 = 0.01/abs(i_boot_sample_0)
echo "boot_sample_0 at 0.5 V = $&r_boot_sample_0"
if r_boot_sample_0 > $worst
  set worst = $&r_boot_sample_0
end
meas tran i_boot_sample_1 avg i(vboot_sample_1_b) from=10n to=11n
let r_boot_sample_1 = 0.01/abs(i_boot_sample_1)
echo "boot_sample_1 at 0.55 V = $&r_boot_sample_1"
if r_boot_sample_1 > $worst
  set worst = $&r_boot_sample_1
end
meas tran i_boot_sample_2 avg i(vboot_sample_2_b) from=10n to=11n
let r_boot_sample_2 = 0.01/abs(i_boot_sample_2)
echo "boot_sample_2 at 0.6 V = $&r_boot_sample_2"
if r_boot_sample_2 > $worst
  set worst = $&r_boot_sample_2
end
meas tran i_boot_sample_3 avg i(vboot_sample_3_b) from=10n to=11n
let r_boot_sample_3 = 0.01/abs(i_boot_sample_3)
echo "boot_sample_3 at 0.65 V = $&r_boot_sample_3"
if r_boot_sample_3 > $worst
  set worst = $&r_boot_sample_3
end
meas tran i_boot_sample_4 avg i(vboot_sample_4_b) from=10n to=11n
let r_boot_sample_4 = 0.01/abs(i_boot_sample_4)
echo "boot_sample_4 at 0.7 V = $&r_boot_sample_4"
if r_boot_sample_4 > $worst
  set worst = $&r_boot_sample_4
end
meas tran i_boot_sample_5 avg i(vboot_sample_5_b) from=10n to=11n
let r_boot_sample_5 = 0.01/abs(i_boot_sample_5)
echo "boot_sample_5 at 0.77 V = $&r_boot_sample_5"
if r_boot_sample_5 > $worst
  set worst = $&r_boot_sample_5
end
meas tran i_boot_sample_6 avg i(vboot_sample_6_b) from=10n to=11n
let r_boot_sample_6 = 0.01/abs(i_boot_sample_6)
echo "boot_sample_6 at 0.8 V = $&r_boot_sample_6"
if r_boot_sample_6 > $worst
  set worst = $&r_boot_sample_6
end
echo "boot_sample_ohm = $worst"
set worst = 0
meas tran i_boot_feedback_0 avg i(vboot_feedback_0_b) from=10n to=11n
let r_boot_feedback_0 = 0.01/abs(i_boot_feedback_0)
echo "boot_feedback_0 at 0.3 V = $&r_boot_feedback_0"
if r_boot_feedback_0 > $worst
  set worst = $&r_boot_feedback_0
end
meas tran i_boot_feedback_1 avg i(vboot_feedback_1_b) from=10n to=11n
let r_boot_feedback_1 = 0.01/abs(i_boot_feedback_1)
echo "boot_feedback_1 at 0.35 V = $&r_boot_feedback_1"
if r_boot_feedback_1 > $worst
  set worst = $&r_boot_feedback_1
end
meas tran i_boot_feedback_2 avg i(vboot_feedback_2_b) from=10n to=11n
let r_boot_feedback_2 = 0.01/abs(i_boot_feedback_2)
echo "boot_feedback_2 at 0.4 V = $&r_boot_feedback_2"
if r_boot_feedback_2 > $worst
  set worst = $&r_boot_feedback_2
end
meas tran i_boot_feedback_3 avg i(vboot_feedback_3_b) from=10n to=11n
let r_boot_feedback_3 = 0.01/abs(i_boot_feedback_3)
echo "boot_feedback_3 at 0.45 V = $&r_boot_feedback_3"
if r_boot_feedback_3 > $worst
  set worst = $&r_boot_feedback_3
end
meas tran i_boot_feedback_4 avg i(vboot_feedback_4_b) from=10n to=11n
let r_boot_feedback_4 = 0.01/abs(i_boot_feedback_4)
echo "boot_feedback_4 at 0.5 V = $&r_boot_feedback_4"
if r_boot_feedback_4 > $worst
  set worst = $&r_boot_feedback_4
end
meas tran i_boot_feedback_5 avg i(vboot_feedback_5_b) from=10n to=11n
let r_boot_feedback_5 = 0.01/abs(i_boot_feedback_5)
echo "boot_feedback_5 at 0.55 V = $&r_boot_feedback_5"
if r_boot_feedback_5 > $worst
  set worst = $&r_boot_feedback_5
end
meas tran i_boot_feedback_6 avg i(vboot_feedback_6_b) from=10n to=11n
let r_boot_feedback_6 = 0.01/abs(i_boot_feedback_6)
echo "boot_feedback_6 at 0.6 V = $&r_boot_feedback_6"
if r_boot_feedback_6 > $worst
  set worst = $&r_boot_feedback_6
end
meas tran i_boot_feedback_7 avg i(vboot_feedback_7_b) from=10n to=11n
let r_boot_feedback_7 = 0.01/abs(i_boot_feedback_7)
echo "boot_feedback_7 at 0.65 V = $&r_boot_feedback_7"
if r_boot_feedback_7 > $worst
  set worst = $&r_boot_feedback_7
end
meas tran i_boot_feedback_8 avg i(vboot_feedback_8_b) from=10n to=11n
let r_boot_feedback_8 = 0.01/abs(i_boot_feedback_8)
echo "boot_feedback_8 at 0.7 V = $&r_boot_feedback_8"
if r_boot_feedback_8 > $worst
  set worst = $&r_boot_feedback_8
end
meas tran i_boot_feedback_9 avg i(vboot_feedback_9_b) from=10n to=11n
let r_boot_feedback_9 = 0.01/abs(i_boot_feedback_9)
echo "boot_feedback_9 at 0.74 V = $&r_boot_feedback_9"
if r_boot_feedback_9 > $worst
  set worst = $&r_boot_feedback_9
end
echo "boot_feedback_ohm = $worst"
set worst = 0
meas tran i_nmos_sample_0 avg i(vnmos_sample_0_b) from=10n to=11n
let r_nmos_sample_0 = 0.01/abs(i_nmos_sample_0)
echo "nmos_sample_0 at 0.3 V = $&r_nmos_sample_0"
if r_nmos_sample_0 > $worst
  set worst = $&r_nmos_sample_0
end
meas tran i_nmos_sample_1 avg i(vnmos_sample_1_b) from=10n to=11n
let r_nmos_sample_1 = 0.01/abs(i_nmos_sample_1)
echo "nmos_sample_1 at 0.35 V = $&r_nmos_sample_1"
if r_nmos_sample_1 > $worst
  set worst = $&r_nmos_sample_1
end
meas tran i_nmos_sample_2 avg i(vnmos_sample_2_b) from=10n to=11n
let r_nmos_sample_2 = 0.01/abs(i_nmos_sample_2)
echo "nmos_sample_2 at 0.4 V = $&r_nmos_sample_2"
if r_nmos_sample_2 > $worst
  set worst = $&r_nmos_sample_2
end
echo "nmos_sample_ohm = $worst"
set worst = 0
meas tran i_nmos_transfer_0 avg i(vnmos_transfer_0_b) from=10n to=11n
let r_nmos_transfer_0 = 0.01/abs(i_nmos_transfer_0)
echo "nmos_transfer_0 at 0.3 V = $&r_nmos_transfer_0"
if r_nmos_transfer_0 > $worst
  set worst = $&r_nmos_transfer_0
end
meas tran i_nmos_transfer_1 avg i(vnmos_transfer_1_b) from=10n to=11n
let r_nmos_transfer_1 = 0.01/abs(i_nmos_transfer_1)
echo "nmos_transfer_1 at 0.35 V = $&r_nmos_transfer_1"
if r_nmos_transfer_1 > $worst
  set worst = $&r_nmos_transfer_1
end
meas tran i_nmos_transfer_2 avg i(vnmos_transfer_2_b) from=10n to=11n
let r_nmos_transfer_2 = 0.01/abs(i_nmos_transfer_2)
echo "nmos_transfer_2 at 0.4 V = $&r_nmos_transfer_2"
if r_nmos_transfer_2 > $worst
  set worst = $&r_nmos_transfer_2
end
echo "nmos_transfer_ohm = $worst"
set worst = 0
meas tran i_nmos_cm_0 avg i(vnmos_cm_0_b) from=10n to=11n
let r_nmos_cm_0 = 0.01/abs(i_nmos_cm_0)
echo "nmos_cm_0 at 0.48 V = $&r_nmos_cm_0"
if r_nmos_cm_0 > $worst
  set worst = $&r_nmos_cm_0
end
meas tran i_nmos_cm_1 avg i(vnmos_cm_1_b) from=10n to=11n
let r_nmos_cm_1 = 0.01/abs(i_nmos_cm_1)
echo "nmos_cm_1 at 0.52 V = $&r_nmos_cm_1"
if r_nmos_cm_1 > $worst
  set worst = $&r_nmos_cm_1
end
meas tran i_nmos_cm_2 avg i(vnmos_cm_2_b) from=10n to=11n
let r_nmos_cm_2 = 0.01/abs(i_nmos_cm_2)
echo "nmos_cm_2 at 0.56 V = $&r_nmos_cm_2"
if r_nmos_cm_2 > $worst
  set worst = $&r_nmos_cm_2
end
echo "nmos_cm_ohm = $worst"
set worst = 0
meas tran i_cmfb1_0 avg i(vcmfb1_0_b) from=10n to=11n
let r_cmfb1_0 = 0.01/abs(i_cmfb1_0)
echo "cmfb1_0 at 0.3 V = $&r_cmfb1_0"
if r_cmfb1_0 > $worst
  set worst = $&r_cmfb1_0
end
meas tran i_cmfb1_1 avg i(vcmfb1_1_b) from=10n to=11n
let r_cmfb1_1 = 0.01/abs(i_cmfb1_1)
echo "cmfb1_1 at 0.35 V = $&r_cmfb1_1"
if r_cmfb1_1 > $worst
  set worst = $&r_cmfb1_1
end
meas tran i_cmfb1_2 avg i(vcmfb1_2_b) from=10n to=11n
let r_cmfb1_2 = 0.01/abs(i_cmfb1_2)
echo "cmfb1_2 at 0.4 V = $&r_cmfb1_2"
if r_cmfb1_2 > $worst
  set worst = $&r_cmfb1_2
end
meas tran i_cmfb1_3 avg i(vcmfb1_3_b) from=10n to=11n
let r_cmfb1_3 = 0.01/abs(i_cmfb1_3)
echo "cmfb1_3 at 0.45 V = $&r_cmfb1_3"
if r_cmfb1_3 > $worst
  set worst = $&r_cmfb1_3
end
meas tran i_cmfb1_4 avg i(vcmfb1_4_b) from=10n to=11n
let r_cmfb1_4 = 0.01/abs(i_cmfb1_4)
echo "cmfb1_4 at 0.5 V = $&r_cmfb1_4"
if r_cmfb1_4 > $worst
  set worst = $&r_cmfb1_4
end
meas tran i_cmfb1_5 avg i(vcmfb1_5_b) from=10n to=11n
let r_cmfb1_5 = 0.01/abs(i_cmfb1_5)
echo "cmfb1_5 at 0.55 V = $&r_cmfb1_5"
if r_cmfb1_5 > $worst
  set worst = $&r_cmfb1_5
end
echo "cmfb1_ohm = $worst"
set worst = 0
meas tran i_cmfb2_0 avg i(vcmfb2_0_b) from=10n to=11n
let r_cmfb2_0 = 0.01/abs(i_cmfb2_0)
echo "cmfb2_0 at 0.3 V = $&r_cmfb2_0"
if r_cmfb2_0 > $worst
  set worst = $&r_cmfb2_0
end
meas tran i_cmfb2_1 avg i(vcmfb2_1_b) from=10n to=11n
let r_cmfb2_1 = 0.01/abs(i_cmfb2_1)
echo "cmfb2_1 at 0.4 V = $&r_cmfb2_1"
if r_cmfb2_1 > $worst
  set worst = $&r_cmfb2_1
end
meas tran i_cmfb2_2 avg i(vcmfb2_2_b) from=10n to=11n
let r_cmfb2_2 = 0.01/abs(i_cmfb2_2)
echo "cmfb2_2 at 0.5 V = $&r_cmfb2_2"
if r_cmfb2_2 > $worst
  set worst = $&r_cmfb2_2
end
meas tran i_cmfb2_3 avg i(vcmfb2_3_b) from=10n to=11n
let r_cmfb2_3 = 0.01/abs(i_cmfb2_3)
echo "cmfb2_3 at 0.55 V = $&r_cmfb2_3"
if r_cmfb2_3 > $worst
  set worst = $&r_cmfb2_3
end
meas tran i_cmfb2_4 avg i(vcmfb2_4_b) from=10n to=11n
let r_cmfb2_4 = 0.01/abs(i_cmfb2_4)
echo "cmfb2_4 at 0.6 V = $&r_cmfb2_4"
if r_cmfb2_4 > $worst
  set worst = $&r_cmfb2_4
end
meas tran i_cmfb2_5 avg i(vcmfb2_5_b) from=10n to=11n
let r_cmfb2_5 = 0.01/abs(i_cmfb2_5)
echo "cmfb2_5 at 0.65 V = $&r_cmfb2_5"
if r_cmfb2_5 > $worst
  set worst = $&r_cmfb2_5
end
meas tran i_cmfb2_6 avg i(vcmfb2_6_b) from=10n to=11n
let r_cmfb2_6 = 0.01/abs(i_cmfb2_6)
echo "cmfb2_6 at 0.7 V = $&r_cmfb2_6"
if r_cmfb2_6 > $worst
  set worst = $&r_cmfb2_6
end
meas tran i_cmfb2_7 avg i(vcmfb2_7_b) from=10n to=11n
let r_cmfb2_7 = 0.01/abs(i_cmfb2_7)
echo "cmfb2_7 at 0.75 V = $&r_cmfb2_7"
if r_cmfb2_7 > $worst
  set worst = $&r_cmfb2_7
end
meas tran i_cmfb2_8 avg i(vcmfb2_8_b) from=10n to=11n
let r_cmfb2_8 = 0.01/abs(i_cmfb2_8)
echo "cmfb2_8 at 0.85 V = $&r_cmfb2_8"
if r_cmfb2_8 > $worst
  set worst = $&r_cmfb2_8
end
echo "cmfb2_ohm = $worst"
.endc
.end
