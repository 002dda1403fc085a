* Integrator block transient over one crossing
* buf steps 0.22 V before period 8; eight transfers follow. A second run puts
* 2 mV in series with one OTA input and reads the output after the reset.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/int_ota.sp
.include ../design/int_sc.sp
.include ../design/integrator.sp
.param vdd=1.2
.param period=19.27n
.param vos=0
.options method=gear reltol=1e-4 num_threads=1 rshunt=1e12 itl1=1000 itl6=1000

* supplies, separate for the OTA to read its current
vdd_ota vdd_ota 0 {vdd}
vdd_sc vdd_sc 0 {vdd}
vss vss 0 0

* bias block: 10 uA sink, v_icm and v_cm as 5 uA into a resistor with 10 pF
iib ib vss 10u
rib ib vss 10meg
vicm icm_src 0 0.35
ricm icm_src v_icm 70k
cicm v_icm 0 10p
vcm cm_src 0 0.52
rcm cm_src v_cm 104k
ccm v_cm 0 10p
vrefi refi_src 0 0.55
rrefi refi_src v_refi 1k
vboot boot_src 0 0.55
rboot boot_src v_boot 1k
vpre pre_src 0 0.55
rpre pre_src v_pre 1k

* buf: baseline 0.55 V, 0.77 V from period 7.5 until the next crossing's reset
vbuf buf_src 0 pwl(0 0.55 {7.5*period} 0.55 {7.5*period+1n} 0.77 {16.2*period} 0.77 {16.2*period+1n} 0.55)
rbuf buf_src buf 1k

* phases through 50 Ohm, 0.2 ns edges, 0.5 ns gaps
vphi1 phi1_src 0 pulse(0 {vdd} {8*period+0.25n} 0.2n 0.2n {period/2-0.9n} {period} 8)
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} {8.5*period+0.25n} 0.2n 0.2n {period/2-0.9n} {period} 8)
rphi2 phi2_src phi2 50
* The run starts inside irst (middle of period 0), where the DC state is defined.
virst irst_src 0 pwl(0 {vdd} {2*period-0.2n} {vdd} {2*period} 0 {16.5*period} 0 {16.5*period+0.2n} {vdd})
rirst irst_src irst 50

* integrator, children placed here to reach the OTA input and supply
xsc buf v_refi v_boot v_pre v_icm v_cm phi1 phi2 irst out_p out_n ip in vdd_sc vss int_sc
vos ip ip_ota {vos}
xota ip_ota in out_p out_n phi1 phi2 irst vss v_cm ib vdd_ota vss int_ota

* SAR sampling arrays
cload_p out_p 0 1p
cload_n out_n 0 1p

* The switched-capacitor CMFB has no DC operating point. At time zero these
* keepers set the state its refresh reaches, then carry no current.
bkeep1 0 xota.ctrl1 i={(0.5*(v(xota.x_p)+v(xota.x_n))-v(xota.vx)+v(xota.vbn1)-v(xota.ctrl1))/1e6*(time<1e-12 ? 1 : 0)}
bkeep2p 0 xota.g_p i={(0.5*(v(out_p)+v(out_n))-v(v_cm)+v(ib)-v(xota.g_p))/1e6*(time<1e-12 ? 1 : 0)}
bkeep2n 0 xota.g_n i={(0.5*(v(out_p)+v(out_n))-v(v_cm)+v(ib)-v(xota.g_n))/1e6*(time<1e-12 ? 1 : 0)}
.nodeset v(out_p)=0.52 v(out_n)=0.52 v(xota.x_p)=0.43 v(xota.x_n)=0.43 v(xota.tail)=0.81 v(xota.g_p)=0.55 v(xota.g_n)=0.55

.control
save v(out_p) v(out_n) v(ip) v(in) i(vdd_ota) i(vdd_sc) v(v_cm)
tran 20p 319.882n
let diff=v(out_p)-v(out_n)
let cm=0.5*(v(out_p)+v(out_n))
meas tran out_reset_v find diff at=152.233n
meas tran out_diff_v find diff at=316.028n
meas tran out_cm_v find cm at=316.028n
meas tran out_cm_reset_v find cm at=152.233n
let icm=0.5*(v(ip)+v(in))
meas tran in_cm_v find icm at=316.028n
meas tran in_cm_reset_v find icm at=152.233n
meas tran i_ota avg i(vdd_ota) from=154.160n to=308.320n
meas tran i_sc avg i(vdd_sc) from=154.160n to=308.320n
let i_ota_ma=-i_ota*1e3
let i_switch_ma=-i_sc*1e3
echo "out_reset_v = $&out_reset_v"
echo "out_diff_v = $&out_diff_v"
echo "out_cm_v = $&out_cm_v"
echo "out_cm_reset_v = $&out_cm_reset_v"
echo "in_cm_v = $&in_cm_v"
echo "in_cm_reset_v = $&in_cm_reset_v"
* output common mode against v_cm through the integrating periods
meas tran cm_hi max cm from=154.16n to=308.32n
meas tran cm_lo min cm from=154.16n to=308.32n
meas tran vcm_level avg v(v_cm) from=154.16n to=308.32n
let cm_dev_mv = 1e3*max(abs(cm_hi-vcm_level), abs(cm_lo-vcm_level))
echo "cm_dev_mv = $&cm_dev_mv"
echo "i_ota_ma = $&i_ota_ma"
echo "i_switch_ma = $&i_switch_ma"
alterparam vos=2m
reset
tran 20p 154.160n
let diff=v(out_p)-v(out_n)
meas tran out_reset_vos_v find diff at=152.233n
echo "out_reset_vos_v = $&out_reset_vos_v"
.endc
.end
