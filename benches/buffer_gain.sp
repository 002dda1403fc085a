* Buffer gain: level shift and follower from the charge amplifier's output to buf
* The level shift samples csa_out at 0.35 V against v_ls, then csa_out climbs
* in 2.5 mV steps at 0 % and at 100 % of the 0.25 V full scale. The bench prints
* the incremental gain error at both ends, the large-signal gain and the follower
* current source's drain-source voltage.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/bias.sp
.include ../design/buffer.sp
.param vdd=1.2
.param step=50n
.options method=gear reltol=1e-4 num_threads=1 rshunt=1e12

* supply and bias current as in the channel benches
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg
vbypass bypass 0 {vdd}

* charge amplifier's output through its closed-loop output resistance
vcsa csa_src 0 pwl(0 0.35 {2*step} 0.35 {2*step+1n} 0.3525 {3*step} 0.3525 {3*step+5n} 0.5975
+ {4*step} 0.5975 {4*step+1n} 0.60)
rcsa csa_src csa_out 200
xsci csa_out vss cap_cmim w=25.6u l=25.6u $ the SAR's 1 pF on out_sci

* level shift samples in the first step
vls ls_src 0 pwl(0 {vdd} {step} {vdd} {step+0.2n} 0)
rls ls_src ls 50

xbias ibias bypass v_rst v_ls v_refi v_boot v_pre v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd vss bias
xbuf csa_out buf ls v_ls ib_buf vdd vss buffer
* the integrator's two sampling capacitors' worth on buf, idle
xload buf vss cap_cmim w=20u l=20u
xdcsa ib_csa ib_csa vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdota ib_ota ib_ota vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdrep ib_rep ib_rep vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

.control
save v(buf) v(csa_out) v(xbuf.gn) v(v_ls) i(vdd)
tran 50p 250n
let s = 50e-9
let t1 = 2*s-1n
let t2 = 3*s-1n
let t3 = 4*s-1n
let t4 = 5*s-1n
meas tran b1 find v(buf) at=$&t1
meas tran b2 find v(buf) at=$&t2
meas tran b3 find v(buf) at=$&t3
meas tran b4 find v(buf) at=$&t4
meas tran c1 find v(csa_out) at=$&t1
meas tran c2 find v(csa_out) at=$&t2
meas tran c3 find v(csa_out) at=$&t3
meas tran c4 find v(csa_out) at=$&t4
let gain_0 = (b2-b1)/(c2-c1)
let gain_100 = (b4-b3)/(c4-c3)
let gain_fs = (b4-b1)/(c4-c1)
let gain_error_0_pct = 100*(1-gain_0)
let gain_error_100_pct = 100*(1-gain_100)
let gain_error_fs_pct = 100*(1-gain_fs)
let buf_reset_v = b1
let buf_fs_v = b4
let source_vds_fs_v = @vdd[dc]-b4
echo "gain_error_0_pct = $&gain_error_0_pct"
echo "gain_error_100_pct = $&gain_error_100_pct"
echo "gain_error_fs_pct = $&gain_error_fs_pct"
echo "buf_reset_v = $&buf_reset_v"
echo "buf_fs_v = $&buf_fs_v"
meas tran idd avg i(vdd) from=$&t1 to=$&t2
.endc
.end
