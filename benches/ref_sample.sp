* Sampled references: errors on buf and v_refi at the end of each PHI1
* Three crossings: a warm-up with the reference bypass closed, an empty one and
* a full-scale one. The error of a node is its level at the end of PHI1 less its
* level just before the first PHI1 of that crossing; the bench prints the worst
* change of that error between the empty and the full-scale crossing over the
* eight samples, in mV and in % of the full-scale step on buf.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/bias.sp
.include ../design/buffer.sp
.include ../design/int_ota.sp
.include ../design/int_sc.sp
.param vdd=1.2
.param period=19.27n
.param crossing={16*period}
.options method=gear reltol=1e-4 num_threads=1 rshunt=1e12 itl1=1000 itl6=1000

* supply and bias current as in the channel benches
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg

* the charge amplifier's output: 0.25 V in 5 ns early in period 7 of crossing 2,
* reset at the start of crossing 3, through its closed-loop output resistance
vcsa csa_src 0 pwl(0 0.35 {2*crossing+7.2*period} 0.35 {2*crossing+7.2*period+5n} 0.60 {3*crossing} 0.60 {3*crossing+10n} 0.35)
rcsa csa_src csa_out 200
xsci csa_out vss cap_cmim w=25.6u l=25.6u $ the SAR's 1 pF on out_sci

* phases through 50 Ohm with 0.2 ns edges, repeated every crossing
* The run starts inside LS and IRST, so that the operating point puts the
* follower's gate on v_ls and the integrator in its reset. IRST starts with
* the crossing here, half a period early, which the references do not see.
vls ls_src 0 pwl(0 {vdd} {1.5*period} {vdd} {1.5*period+0.2n} 0 {crossing-0.2n} 0 {crossing} {vdd}) r=0
rls ls_src ls 50
virst irst_src 0 pwl(0 {vdd} {2*period-0.2n} {vdd} {2*period} 0 {crossing-0.2n} 0 {crossing} {vdd}) r=0
rirst irst_src irst 50
vphi1 phi1_src 0 pwl(0 0 {8*period} 0 {8*period+0.25n} 0 {8*period+0.45n} {vdd} {8.5*period-0.65n} {vdd} {8.5*period-0.45n} 0
+ {9*period+0.25n} 0 {9*period+0.45n} {vdd} {9.5*period-0.65n} {vdd} {9.5*period-0.45n} 0
+ {10*period+0.25n} 0 {10*period+0.45n} {vdd} {10.5*period-0.65n} {vdd} {10.5*period-0.45n} 0
+ {11*period+0.25n} 0 {11*period+0.45n} {vdd} {11.5*period-0.65n} {vdd} {11.5*period-0.45n} 0
+ {12*period+0.25n} 0 {12*period+0.45n} {vdd} {12.5*period-0.65n} {vdd} {12.5*period-0.45n} 0
+ {13*period+0.25n} 0 {13*period+0.45n} {vdd} {13.5*period-0.65n} {vdd} {13.5*period-0.45n} 0
+ {14*period+0.25n} 0 {14*period+0.45n} {vdd} {14.5*period-0.65n} {vdd} {14.5*period-0.45n} 0
+ {15*period+0.25n} 0 {15*period+0.45n} {vdd} {15.5*period-0.65n} {vdd} {15.5*period-0.45n} 0 {crossing} 0) r=0
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pwl(0 0 {8.5*period} 0 {8.5*period+0.25n} 0 {8.5*period+0.45n} {vdd} {9*period-0.65n} {vdd} {9*period-0.45n} 0
+ {9.5*period+0.25n} 0 {9.5*period+0.45n} {vdd} {10*period-0.65n} {vdd} {10*period-0.45n} 0
+ {10.5*period+0.25n} 0 {10.5*period+0.45n} {vdd} {11*period-0.65n} {vdd} {11*period-0.45n} 0
+ {11.5*period+0.25n} 0 {11.5*period+0.45n} {vdd} {12*period-0.65n} {vdd} {12*period-0.45n} 0
+ {12.5*period+0.25n} 0 {12.5*period+0.45n} {vdd} {13*period-0.65n} {vdd} {13*period-0.45n} 0
+ {13.5*period+0.25n} 0 {13.5*period+0.45n} {vdd} {14*period-0.65n} {vdd} {14*period-0.45n} 0
+ {14.5*period+0.25n} 0 {14.5*period+0.45n} {vdd} {15*period-0.65n} {vdd} {15*period-0.45n} 0
+ {15.5*period+0.25n} 0 {15.5*period+0.45n} {vdd} {16*period-0.65n} {vdd} {16*period-0.45n} 0 {crossing} 0) r=0
rphi2 phi2_src phi2 50
* bypass closed for the warm-up crossing only
vbypass bypass_src 0 pwl(0 {vdd} {crossing} {vdd} {crossing+0.2n} 0)
rbypass bypass_src bypass 50

* the blocks, loaded as in the channel
xbias ibias bypass v_rst v_ls v_refi v_boot v_pre v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd vss bias
xbuf csa_out buf ls v_ls ib_buf vdd vss buffer
xsc buf v_refi v_boot v_pre v_icm v_cm phi1 phi2 irst out_p out_n ip in vdd vss int_sc
xota ip in out_p out_n phi1 phi2 irst vss v_cm ib_ota vdd vss int_ota
xcp out_p vss cap_cmim w=25.6u l=25.6u $ SAR sampling arrays
xcn out_n vss cap_cmim w=25.6u l=25.6u
* the other blocks' bias lines, as their diodes
xdcsa ib_csa ib_csa vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdrep ib_rep ib_rep vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* The switched-capacitor CMFB has no DC operating point. At time zero these
* keepers set the state its refresh reaches, then carry no current.
bkeep1 0 xota.ctrl1 i={(0.5*(v(xota.x_p)+v(xota.x_n))-v(xota.vx)+v(xota.vbn1)-v(xota.ctrl1))/1e6*(time<1e-12 ? 1 : 0)}
bkeep2p 0 xota.g_p i={(0.5*(v(out_p)+v(out_n))-v(v_cm)+v(ib_ota)-v(xota.g_p))/1e6*(time<1e-12 ? 1 : 0)}
bkeep2n 0 xota.g_n i={(0.5*(v(out_p)+v(out_n))-v(v_cm)+v(ib_ota)-v(xota.g_n))/1e6*(time<1e-12 ? 1 : 0)}
.nodeset v(xbias.vg1)=0.8 v(xbias.vr1)=0.35 v(xbias.vr0)=0.35 v(v_rst)=0.35 v(v_ls)=0.05 v(v_refi)=0.55 v(v_pre)=0.55 v(v_boot)=0.55 v(buf)=0.55 v(ibias)=0.45
+ v(ib_csa)=0.55 v(ib_rep)=0.55 v(ib_buf)=0.55 v(ib_ota)=0.55
+ v(out_p)=0.52 v(out_n)=0.52 v(xota.x_p)=0.4 v(xota.x_n)=0.4 v(ip)=0.33 v(in)=0.33 v(xota.tail)=0.78
+ v(xota.g_p)=0.6 v(xota.g_n)=0.6 v(xota.ctrl1)=0.42 v(xota.zc_p)=0.4 v(xota.zc_n)=0.4

.control
save v(buf) v(v_refi) v(v_boot) v(v_pre) v(out_p) v(out_n)
tran 20p 925n
let T = 19.27e-9
let X = 16*T
let t0e = X+7.95*T
let t0f = 2*X+7.95*T
meas tran buf_e0 find v(buf) at=$&t0e
meas tran buf_f0 find v(buf) at=$&t0f
meas tran refi_e0 find v(v_refi) at=$&t0e
meas tran refi_f0 find v(v_refi) at=$&t0f
let step_v = buf_f0-buf_e0
echo "buf_step_v = $&step_v"
let worst_buf = 0
let worst_refi = 0
let off_buf = 0
let off_refi = 0
let ok = 1
let k = 0
while k < 8
  let te = X+(8.5+k)*T-0.65e-9
  let tf = 2*X+(8.5+k)*T-0.65e-9
  meas tran be find v(buf) at=$&te
  meas tran bf find v(buf) at=$&tf
  meas tran re find v(v_refi) at=$&te
  meas tran rf find v(v_refi) at=$&tf
  if length(be) < 1 or length(bf) < 1 or length(re) < 1 or length(rf) < 1
    let ok = 0
  end
  let cb = abs((bf-buf_f0)-(be-buf_e0))
  let cr = abs((rf-refi_f0)-(re-refi_e0))
  let worst_buf = max(worst_buf, cb)
  let worst_refi = max(worst_refi, cr)
  let off_buf = max(off_buf, abs(bf-buf_f0))
  let off_refi = max(off_refi, abs(rf-refi_f0))
  let k = k+1
end
let buf_change_mv = 1e3*worst_buf
let refi_change_mv = 1e3*worst_refi
let buf_change_pct = 100*worst_buf/step_v
let refi_change_pct = 100*worst_refi/step_v
let buf_error_mv = 1e3*off_buf
let refi_error_mv = 1e3*off_refi
echo "buf_error_mv = $&buf_error_mv"
echo "refi_error_mv = $&refi_error_mv"
echo "buf_change_mv = $&buf_change_mv"
echo "refi_change_mv = $&refi_change_mv"
echo "buf_change_pct = $&buf_change_pct"
echo "refi_change_pct = $&refi_change_pct"
meas tran boot_min_v min v(v_boot) from=$&t0e to=$&t0f
meas tran boot_max_v max v(v_boot) from=$&t0e to=$&t0f
write ref_sample.raw
.endc
.end
