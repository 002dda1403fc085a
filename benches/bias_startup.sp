* Bias start-up: references from a supply ramp, through the bypass and after it
* The supply ramps from 0 in 1 us; the sequencer holds the bypass closed from
* the start until two crossings after period 0, which begins about three clock
* periods after rst_n rises at 90 %. The bench prints each reference's error
* against its settled value (the operating point at a steady supply) when the
* bypass opens and 3.0 us after the supply's 90 % point, and the block's
* supply current.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/bias.sp
.param vdd=1.2
.param ramp=1
.param topen={0.9u+3.5*19.27n+2*16*19.27n}
.options method=gear reltol=1e-4 num_threads=1 rshunt=1e12

* supply through its bond wire resistance
vsupply vdd_s 0 {vdd}
vramp vdd_r vdd_s pwl(0 {-ramp*vdd} 1u 0)
rsupply vdd_r vdd 0.2
vss vss 0 0

* bias current with its source's output resistance
ibias vdd ibias 10u
rbias vdd ibias 10meg

* the sequencer's bypass output follows the supply until it opens
bbypass bypass_src 0 v={v(vdd)*(time<topen ? 1 : 0)}
rbypass bypass_src bypass 50
cbypass bypass 0 10f

* the blocks' bias diodes on their lines, and the level shift's C1 on v_ls
xbias ibias bypass v_rst v_ls v_refi v_boot v_pre v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd vss bias
xdcsa ib_csa ib_csa vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdbuf ib_buf ib_buf vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=17.4u pd=17.4u
xdota ib_ota ib_ota vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdrep ib_rep ib_rep vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xc1 v_ls vss cap_cmim w=73u l=73u

.control
save v(v_rst) v(v_ls) v(v_cm) v(v_icm) v(v_refi) i(vsupply) i(vramp)
* settled values at a steady supply, bypass open
alterparam ramp=0
alterparam topen=0
reset
op
let rst_set = v(v_rst)
let ls_set = v(v_ls)
let cm_set = v(v_cm)
let icm_set = v(v_icm)
* all of it: the block, its 10 uA input and the 50 uA of block lines
let bias_ua = -1e6*i(vsupply)
echo "supply_current_ua = $&bias_ua"
echo "v_rst_settled_v = $&rst_set"
* kept as variables, since the vectors stay in the operating point's plot
set rst_s = $&rst_set
set ls_s = $&ls_set
set cm_s = $&cm_set
set icm_s = $&icm_set

alterparam ramp=1
alterparam topen=1.584085e-6
reset
tran 2n 3.95u
let to = 0.9e-6+3.5*19.27e-9+2*16*19.27e-9
let te = 3.9e-6
meas tran rst_o find v(v_rst) at=$&to
meas tran rst_e find v(v_rst) at=$&te
meas tran ls_o find v(v_ls) at=$&to
meas tran ls_e find v(v_ls) at=$&te
meas tran cm_e find v(v_cm) at=$&te
meas tran icm_e find v(v_icm) at=$&te
let rst_open_mv = 1e3*(rst_o-$rst_s)
let rst_error_mv = 1e3*(rst_e-$rst_s)
let ls_open_mv = 1e3*(ls_o-$ls_s)
let ls_error_mv = 1e3*(ls_e-$ls_s)
let cm_error_mv = 1e3*(cm_e-$cm_s)
let icm_error_mv = 1e3*(icm_e-$icm_s)
echo "rst_open_mv = $&rst_open_mv"
echo "rst_error_mv = $&rst_error_mv"
echo "ls_open_mv = $&ls_open_mv"
echo "ls_error_mv = $&ls_error_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "icm_error_mv = $&icm_error_mv"
.endc
.end
