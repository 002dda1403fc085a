Slow reset release: switch resistance at the end of each period

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/slow_reset.sp
.include ../design/bias.sp
.param vdd=1.2
.options method=gear reltol=1e-4 num_threads=1

vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
vbypass bypass 0 0
xbias ibias bypass v_rst v_ls v_refi v_boot v_pre v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd 0 bias

* The switch sits at v_rst with 1 mV across it. The copies keep the 2 MOhm
* filter of v_rst unloaded; the replica's own offset from v_rst then shows.
eout out 0 v_rst 0 1
einp inp_x 0 v_rst 0 1
vinp inp_s inp_x 1m
rsense inp_s inp 1

* phases through 50 Ohm with 0.2 ns edges
vrst rst_s 0 pwl(0 {vdd} 38.34n {vdd} 38.54n 0)
vrel rel_s 0 pwl(0 0 48.17n 0 48.38n 1.2 57.51n 1.2 57.71n 0 67.44n 0 67.64n 1.2 76.78n 1.2 76.98n 0 86.72n 0 86.92n 1.2 96.05n 1.2 96.25n 0 105.98n 0 106.19n 1.2 115.32n 1.2 115.52n 0 125.25n 0 125.45n 1.2 134.59n 1.2 134.79n 0)
vho ho_s 0 pwl(0 0 134.89n 0 135.09n {vdd})
rrst rst_s rst 50
rrel rel_s release 50
rho ho_s hold_off 50
vmode mode 0 0

xdut inp out rst release hold_off mode ib_rep vdd 0 slow_reset

.tran 0.1n 160n
.control
run
let ron = 1m/i(vinp)*(-1)
meas tran r_p1 find ron at=27.94n
meas tran g_p1 find v(xdut.g) at=27.94n
meas tran r_p2 find ron at=47.21n
meas tran g_p2 find v(xdut.g) at=47.21n
meas tran r_p3 find ron at=66.48n
meas tran g_p3 find v(xdut.g) at=66.48n
meas tran r_p4 find ron at=85.75n
meas tran g_p4 find v(xdut.g) at=85.75n
meas tran r_p5 find ron at=105.02n
meas tran g_p5 find v(xdut.g) at=105.02n
meas tran r_p6 find ron at=124.29n
meas tran g_p6 find v(xdut.g) at=124.29n
meas tran r_p6_late find ron at=131.0n
meas tran g_p6_late find v(xdut.g) at=131.0n
meas tran r_p7 find ron at=143.56n
meas tran g_p7 find v(xdut.g) at=143.56n
.endc
.end
