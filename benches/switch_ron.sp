Charge amplifier, buffer and bias switches: worst on-resistance over each signal range

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.options num_threads=1

vdd vdd 0 {vdd}
vsig sig 0 0.35

* each switch as drawn in its block, gate at vdd, 1 mV across it
* slow reset switch in RST
vreset_hard t_reset_hard sig 1m
xreset_hard t_reset_hard vdd sig 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
* science reset switch
vsci_reset t_sci_reset sig 1m
xsci_reset t_sci_reset vdd sig 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=8.2p ad=8.2p ps=56u pd=56u
* science feedback mode switch
vsci_mode t_sci_mode sig 1m
xsci_mode t_sci_mode vdd sig 0 sg13_lv_nmos w=160u l=0.13u ng=16 as=54p ad=54p ps=331u pd=331u
* level-shift sample to v_ls
vlevel_shift t_level_shift sig 1m
xlevel_shift t_level_shift vdd sig 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reference filter bypass
vbypass t_bypass sig 1m
xbypass t_bypass vdd sig 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the bench's SAR sampling switch
vsar t_sar sig 1m
xsar t_sar vdd sig 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u
* science capacitor park switch
vpark t_park sig 1m
xpark t_park vdd sig 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
* virtual ground
dc vsig 0.30 0.40 0.01
let r_reset_hard = 1m/abs(i(vreset_hard))
meas dc reset_hard_ohm max r_reset_hard
let r_sci_reset = 1m/abs(i(vsci_reset))
meas dc sci_reset_ohm max r_sci_reset
let r_sci_mode = 1m/abs(i(vsci_mode))
meas dc sci_mode_ohm max r_sci_mode

* v_ls and v_rst
dc vsig 0.0 0.40 0.01
let r_level_shift = 1m/abs(i(vlevel_shift))
meas dc level_shift_ohm max r_level_shift
let r_bypass = 1m/abs(i(vbypass))
meas dc bypass_ohm max r_bypass

* out_sci
dc vsig 0.30 0.65 0.01
let r_sar = 1m/abs(i(vsar))
meas dc sar_ohm max r_sar
let r_park = 1m/abs(i(vpark))
meas dc park_ohm max r_park
.endc
.end
